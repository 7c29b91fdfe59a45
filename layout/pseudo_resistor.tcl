load pseudo_resistor -force
drc off

source [file join [file dirname [info script]] paint.tcl]

draw_cell pseudo_resistor_cap cap_mim_m3_1 {w 3.5 l 3.5}

# stripes a, inner_a, mid, inner_b, b
chain_row pseudo_resistor 0 0
set end [expr {2 * (11.25 + 0.29)}]
port_label gate metal1 -5 1.15 5 1.38
port_label well metal1 -5 -1.835 5 -1.605
port_label a metal1 [expr {-$end - 0.115}] -1.1 [expr {-$end + 0.115}] 0.8
port_label b metal1 [expr {$end - 0.115}] -1.1 [expr {$end + 0.115}] 0.8

# two mims under the row, each from mid (top plate) to one end (bottom plate), so
# that at high frequency the midpoint is held at the mean of its ends rather than
# at vss; their bottom plates sit under the end stripes and their top plates are
# joined on metal4 to a strap straight down from the mid stripe
set cap_y -4.25
set cap_x [expr {$end - 2.68 + 0.25}]
place pseudo_resistor_cap $cap_x $cap_y
place pseudo_resistor_cap [expr {-$cap_x}] $cap_y h
via via1 0 -0.18
via via2 0 -0.18
via via3 0 -0.18
paint_box metal4 -0.25 [expr {$cap_y + 1.25}] 0.25 0.07
paint_box metal4 [expr {-$cap_x + 2.0}] [expr {$cap_y + 1.25}] [expr {$cap_x - 2.0}] [expr {$cap_y + 1.75}]
foreach x [list [expr {-$end}] $end] {
    via via1 $x -0.9
    via via2 $x -0.9
    paint_box metal3 [expr {$x - 0.25}] $cap_y [expr {$x + 0.25}] -0.9
}
port_label mid metal1 -0.115 -1.1 0.115 0.8

# substrate tap between the mims
set substrate 4.3
paint_box psubdiff [expr {$substrate - 0.145}] [expr {$cap_y - 0.9}] [expr {$substrate + 0.145}] [expr {$cap_y + 0.9}]
paint_box psubdiffcont [expr {$substrate - 0.085}] [expr {$cap_y - 0.78}] [expr {$substrate + 0.085}] [expr {$cap_y + 0.78}]
paint_box locali [expr {$substrate - 0.085}] [expr {$cap_y - 0.86}] [expr {$substrate + 0.085}] [expr {$cap_y + 0.86}]
paint_box viali [expr {$substrate - 0.085}] [expr {$cap_y - 0.6}] [expr {$substrate + 0.085}] [expr {$cap_y + 0.6}]
paint_box metal1 [expr {$substrate - 0.115}] [expr {$cap_y - 0.66}] [expr {$substrate + 0.115}] [expr {$cap_y + 0.66}]
via via1 $substrate $cap_y
via via2 $substrate $cap_y
port_label vss metal3 [expr {$substrate - 0.25}] [expr {$cap_y - 0.25}] [expr {$substrate + 0.25}] [expr {$cap_y + 0.25}]

select top cell
gds write build/layout/pseudo_resistor.gds
quit -noprompt
