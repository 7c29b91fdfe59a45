proc paint_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via with its two metals, centered on x y
proc via {cut x y} {
    set sizes {via1 {metal1 metal2 0.16 0.13} via2 {metal2 metal3 0.25 0.14} via3 {metal3 metal4 0.25 0.16}}
    lassign [dict get $sizes $cut] lower upper metal half
    paint_box $lower [expr {$x - $metal}] [expr {$y - $metal}] [expr {$x + $metal}] [expr {$y + $metal}]
    paint_box $upper [expr {$x - $metal}] [expr {$y - $metal}] [expr {$x + $metal}] [expr {$y + $metal}]
    paint_box $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# the kit draws at the origin, so each device is drawn once in its own cell and placed
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}
