import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# height follows the cell's aspect ratio, with a small margin
box = view.active_cellview().cell.dbbox()
pixels_wide = int(width)
pixels_high = max(100, int(pixels_wide * box.height() / box.width() * 1.1))
view.save_image_with_options(png, pixels_wide, pixels_high, 0, 0, 0, pya.DBox(), False)
