load pseudo_resistor -force
drc off

source [file join [file dirname [info script]] paint.tcl]

proc draw_cell {cell kind parameters} {
    load $cell -force
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $parameters]
    load pseudo_resistor
}

proc port_label {net layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

draw_cell pseudo_resistor_unit pfet_01v8_lvt {w 2.25 l 11.25 nf 1 guard 0 botc 0}
draw_cell pseudo_resistor_cap cap_mim_m3_1 {w 3 l 3}

# units one pitch apart share their source and drain stripes: a, inner_a, mid, inner_b, b
set pitch [expr {11.25 + 0.29}]
foreach k {-1.5 -0.5 0.5 1.5} {
    place pseudo_resistor_unit [expr {$k * $pitch}] 0
}
set end [expr {2 * $pitch}]

# gates joined on the top contacts
# With botc 0 the kit shifts the unit down, so its diffusion runs from -1.305 to 0.945 um.
set gate_end [expr {1.5 * $pitch + 5.605}]
port_label gate metal1 [expr {-$gate_end}] 1.15 $gate_end 1.38

# well tap along the bottom edge
# A tap at one end leaves the middle stripes beyond the 15 um latch-up distance (LU.3),
# so the units drop their bottom gate contacts and the tap runs the whole row.
set tap_end [expr {$end + 0.145}]
paint_box nwell [expr {-$tap_end - 0.18}] -2.045 [expr {$tap_end + 0.18}] 1.445
paint_box nsubdiff [expr {-$tap_end}] -1.865 $tap_end -1.575
paint_box nsubdiffcont [expr {-$tap_end + 0.12}] -1.805 [expr {$tap_end - 0.12}] -1.635
paint_box locali [expr {-$tap_end + 0.04}] -1.805 [expr {$tap_end - 0.04}] -1.635
paint_box viali [expr {-$tap_end + 0.12}] -1.805 [expr {$tap_end - 0.12}] -1.635
port_label well metal1 [expr {-$tap_end + 0.06}] -1.835 [expr {$tap_end - 0.06}] -1.605

port_label a metal1 [expr {-$end - 0.115}] -1.1 [expr {-$end + 0.115}] 0.8
port_label b metal1 [expr {$end - 0.115}] -1.1 [expr {$end + 0.115}] 0.8

# mim under the mid stripe, top plate reached on metal4 straight down
set cap_y -3.75
place pseudo_resistor_cap 0.73 $cap_y
via via1 0 -0.18
via via2 0 -0.18
via via3 0 -0.18
paint_box metal4 -0.25 -2.8 0.25 0.07
port_label mid metal1 -0.115 -1.1 0.115 0.8

# substrate tap beside the mim, joined to its bottom plate on metal3
set substrate 3.8
paint_box psubdiff [expr {$substrate - 0.145}] [expr {$cap_y - 0.9}] [expr {$substrate + 0.145}] [expr {$cap_y + 0.9}]
paint_box psubdiffcont [expr {$substrate - 0.085}] [expr {$cap_y - 0.78}] [expr {$substrate + 0.085}] [expr {$cap_y + 0.78}]
paint_box locali [expr {$substrate - 0.085}] [expr {$cap_y - 0.86}] [expr {$substrate + 0.085}] [expr {$cap_y + 0.86}]
paint_box viali [expr {$substrate - 0.085}] [expr {$cap_y - 0.6}] [expr {$substrate + 0.085}] [expr {$cap_y + 0.6}]
paint_box metal1 [expr {$substrate - 0.115}] [expr {$cap_y - 0.66}] [expr {$substrate + 0.115}] [expr {$cap_y + 0.66}]
via via1 $substrate $cap_y
via via2 $substrate $cap_y
port_label vss metal3 2.8 [expr {$cap_y - 0.25}] [expr {$substrate + 0.25}] [expr {$cap_y + 0.25}]

select top cell
gds write build/layout/pseudo_resistor.gds
quit -noprompt
