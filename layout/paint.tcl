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

# the kit draws at the origin, so each device is drawn once in its own cell and placed,
# with an optional orientation of getcell (h mirrors it left to right)
proc place {cell x y {orientation {}}} {
    box values 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent ${x}um ${y}um
}

# chain row: four pfet_01v8_lvt units W 2.25 L 11.25 at a pitch of L + 0.29, so that
# neighbours share the stripes at x + (-2 .. 2) pitch, with a dummy unit at each end,
# the gate bar along the top and the well tap along the bottom.
# With botc 0 the kit shifts the unit down, so its diffusion runs from y - 1.305 to y + 0.945.
proc chain_row {parent x y} {
    set unit ${parent}_chain_unit
    load $unit -force
    box values 0 0 0 0
    sky130::sky130_fd_pr__pfet_01v8_lvt_draw [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 2.25 l 11.25 nf 1 guard 0 botc 0}]
    load $parent

    set pitch [expr {11.25 + 0.29}]
    foreach k {-2.5 -1.5 -0.5 0.5 1.5 2.5} {
        place $unit [expr {$x + $k * $pitch}] $y
    }

    # gates joined on the top contacts
    set gate_end [expr {1.5 * $pitch + 5.605}]
    paint_box metal1 [expr {$x - $gate_end}] [expr {$y + 1.15}] [expr {$x + $gate_end}] [expr {$y + 1.38}]

    # tap along the whole bottom edge
    # A tap at one end leaves the middle stripes beyond the 15 um latch-up distance (LU.3),
    # so the units drop their bottom gate contacts and the tap runs the whole row.
    set tap_end [expr {3 * $pitch + 0.145}]
    paint_box nwell [expr {$x - $tap_end - 0.18}] [expr {$y - 2.045}] [expr {$x + $tap_end + 0.18}] [expr {$y + 1.445}]
    paint_box nsubdiff [expr {$x - $tap_end}] [expr {$y - 1.865}] [expr {$x + $tap_end}] [expr {$y - 1.575}]
    paint_box nsubdiffcont [expr {$x - $tap_end + 0.12}] [expr {$y - 1.805}] [expr {$x + $tap_end - 0.12}] [expr {$y - 1.635}]
    paint_box locali [expr {$x - $tap_end + 0.04}] [expr {$y - 1.805}] [expr {$x + $tap_end - 0.04}] [expr {$y - 1.635}]
    paint_box viali [expr {$x - $tap_end + 0.12}] [expr {$y - 1.805}] [expr {$x + $tap_end - 0.12}] [expr {$y - 1.635}]
    paint_box metal1 [expr {$x - $tap_end + 0.06}] [expr {$y - 1.835}] [expr {$x + $tap_end - 0.06}] [expr {$y - 1.605}]

    # dummies with both diffusions on the stripe they share and the gate on the well
    # A dummy beside a picoamp stripe must carry no current, so neither diffusion may
    # leave that stripe. Its gate goes to the well, not to the stripe: a gate on the
    # stripe hangs the unit's whole gate capacitance, nonlinear in weak inversion,
    # between the stripe and the well, which more than doubled the channel's THD.
    # The gate bar passes over the outer stripe to a strap just outside it that drops
    # to the tap.
    foreach sign {-1 1} {
        set shared [expr {$x + $sign * 2 * $pitch}]
        set outer [expr {$x + $sign * 3 * $pitch}]
        set gate [expr {$x + $sign * 2.5 * $pitch}]
        set strap [expr {$outer + $sign * 0.415}]
        paint_box metal1 [expr {min($shared, $outer) - 0.115}] [expr {$y - 0.3}] [expr {max($shared, $outer) + 0.115}] [expr {$y - 0.07}]
        paint_box metal1 [expr {min($gate, $strap + 0.115)}] [expr {$y + 1.15}] [expr {max($gate, $strap - 0.115)}] [expr {$y + 1.38}]
        paint_box metal1 [expr {$strap - 0.115}] [expr {$y - 1.835}] [expr {$strap + 0.115}] [expr {$y + 1.38}]
        paint_box metal1 [expr {min($outer, $strap)}] [expr {$y - 1.835}] [expr {max($outer, $strap)}] [expr {$y - 1.605}]
    }
}

# each kit device drawn once in its own cell, to be placed by the script
proc draw_cell {cell kind parameters} {
    set parent [cellname list self]
    load $cell -force
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $parameters]
    load $parent
}

proc port_label {net layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

# tap strip along y from x1 to x2, up to metal1
proc tap {type x1 x2 y} {
    paint_box ${type}subdiff $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    paint_box ${type}subdiffcont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    paint_box locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    paint_box viali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    paint_box metal1 [expr {$x1 + 0.06}] [expr {$y - 0.115}] [expr {$x2 - 0.06}] [expr {$y + 0.115}]
}

# every via onto a metal2 bus, by net and height; a cell draws its buses to its tracks at the end
set buses {}
proc attach {net y x} {
    global buses
    dict lappend buses [list $net [format %.3f $y]] $x
}

# tap strip taken to its net's bus at the right end
proc tap_to_bus {type x1 x2 y net} {
    tap $type $x1 $x2 $y
    via via1 [expr {$x2 - 0.4}] $y
    attach $net $y [expr {$x2 - 0.4}]
}
