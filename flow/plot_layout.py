import math

import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("ruler-color", "#000000")
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()

cellview = view.active_cellview()
box = cellview.cell.dbbox()
name = cellview.cell.name

# scale bar of a round length near a fifth of the width, below the cell
length = 10 ** math.floor(math.log10(box.width() / 5))
for step in (5, 2, 1):
    if step * length <= box.width() / 4:
        length *= step
        break
gap = 0.05 * max(box.width(), box.height())
bar = pya.Annotation()
bar.p1 = pya.DPoint(box.left, box.bottom - gap)
bar.p2 = pya.DPoint(box.left + length, box.bottom - gap)
bar.style = pya.Annotation.StyleRuler
bar.fmt = f"{length:g} um"
bar.outline = pya.Annotation.OutlineDiag
view.insert_annotation(bar)

# cell name and size above the cell
title = pya.Annotation()
title.p1 = pya.DPoint(box.left, box.top + gap)
title.p2 = pya.DPoint(box.left, box.top + gap)
title.style = pya.Annotation.StyleLine
title.fmt = f"{name}, {box.width():.1f} um x {box.height():.1f} um"
view.insert_annotation(title)

frame = box.enlarged(0.04 * box.width(), 2.5 * gap)
view.zoom_box(frame)

pixels_wide = int(width)
pixels_high = max(120, int(pixels_wide * frame.height() / frame.width()))
view.save_image_with_options(png, pixels_wide, pixels_high, 0, 0, 0, frame, False)
