load input_network -force
drc off

source [file join [file dirname [info script]] paint.tcl]

draw_cell input_network_unit cap_mim_m3_1 {w 10 l 10 ccov 20}

# 17 x 9 units at the kit's array pitch: the outer ring and the four corners of the
# active 15 x 7 are dummies, C2 sits at the centre and the other 100 are C1
set pitch_x 13.06
set pitch_y 11.6
set columns 17
set rows 9
set centre {8 4}

proc role {i j} {
    global columns rows centre
    if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
        return dummy
    }
    if {$i in {1 15} && $j in {1 7}} {
        return dummy
    }
    if {[list $i $j] eq $centre} {
        return c2
    }
    return c1
}

# unit geometry about its centre: bottom plate (metal3) -5.93 .. 5.93 by -5.2 .. 5.2,
# top-plate strip (metal4) -1.695 .. 0.235 by -4.805 .. 4.805, bottom-plate contact
# (via3 up to a metal4 island) 5.43 .. 5.91 by -5.14 .. 5.14.
# The top plate is contacted over a fifth of the MIM (ccov 20) because Magic's deck
# counts metal4 over metal3 as 0.12 fF/um2 even where the MIM's own plate lies
# between them, which with full coverage added 11 fF (5.5 %) to every unit.
# the row gap below C2 is widened to 2.8 um for out, which must keep 1.34 um from
# the C1 units' MIMs on either side (capm.11)
set out_gap [expr {[lindex $centre 1] - 1}]
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        set x($i) [expr {$i * $pitch_x}]
        set y($j) [expr {$j * $pitch_y + ($j > $out_gap ? 1.6 : 0.0)}]
        place input_network_unit $x($i) $y($j)
    }
}

# dummies: top plate tied to the island, so both plates sit on in
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        if {[role $i $j] eq "dummy"} {
            paint_box metal4 [expr {$x($i) - 0.5}] [expr {$y($j) - 1.0}] [expr {$x($i) + 5.6}] [expr {$y($j) + 1.0}]
        }
    }
}

# in: the bottom plates of each row joined across the column gaps, and the
# outer columns joined across the row gaps, except where out leaves on the right
for {set j 0} {$j < $rows} {incr j} {
    for {set i 0} {$i < $columns - 1} {incr i} {
        if {[role $i $j] ne "c2" && [role [expr {$i + 1}] $j] ne "c2"} {
            paint_box metal3 [expr {$x($i) + 5.9}] [expr {$y($j) - 5.2}] [expr {$x($i) + $pitch_x - 5.9}] [expr {$y($j) + 5.2}]
        }
    }
}
foreach i [list 0 [expr {$columns - 1}]] {
    for {set j 0} {$j < $rows - 1} {incr j} {
        if {$i > 0 && $j == $out_gap} continue
        paint_box metal3 [expr {$x($i) - 5.93}] [expr {$y($j) + 5.1}] [expr {$x($i) + 5.93}] [expr {$y([expr {$j + 1}]) - 5.1}]
    }
}

# x: the top plates joined on metal4 down each column, and the columns joined
# along two row gaps 0.4 um from the bottom-plate islands. Nothing of x crosses
# the gap below C2 right of its column, where out runs.
set centre_column [lindex $centre 0]
for {set j 1} {$j < $rows - 2} {incr j} {
    for {set i 1} {$i < $columns - 1} {incr i} {
        if {[role $i $j] eq "dummy" || [role $i [expr {$j + 1}]] eq "dummy"} continue
        if {$j == $out_gap && $i >= $centre_column} continue
        paint_box metal4 [expr {$x($i) - 1.695}] [expr {$y($j) + 4.8}] [expr {$x($i) + 0.235}] [expr {$y([expr {$j + 1}]) - 4.8}]
    }
}
set right [expr {$x([expr {$columns - 1}]) + 5.93}]
paint_box metal4 [expr {$x(1) - 1.695}] [expr {$y(5) + 5.54}] [expr {$x([expr {$columns - 2}]) + 0.235}] [expr {$y(6) - 5.54}]

# x leaves through the right ring along the lower row strap, to the OTA beside the array
paint_box metal4 [expr {$x(1) - 1.695}] [expr {$y(2) + 5.54}] $right [expr {$y(3) - 5.54}]

# and through the bottom ring, to the settle switch below it
set exit_column [expr {$columns - 3}]
set bottom [expr {$y(0) - 7.6}]
paint_box metal4 [expr {$x($exit_column) - 1.695}] [expr {$y(0) + 5.54}] [expr {$x($exit_column) + 0.235}] [expr {$y(1) - 4.8}]
paint_box metal4 [expr {$x($exit_column) - 1.695}] [expr {$y(0) + 5.54}] [expr {$x($exit_column) + 7.125}] [expr {$y(1) - 5.54}]
paint_box metal4 [expr {$x($exit_column) + 6.31}] $bottom [expr {$x($exit_column) + 7.125}] [expr {$y(1) - 5.54}]

# and through the top ring to the chain, between a dummy's island and the next dummy's top plate
set top_row [expr {$rows - 2}]
set exit_left [expr {$x($centre_column) + 6.31}]
set exit_right [expr {$x($centre_column) + 7.125}]
set edge [expr {$y([expr {$rows - 1}]) + 5.2}]
paint_box metal4 [expr {$x($centre_column) - 1.695}] [expr {$y($top_row) + 4.8}] [expr {$x($centre_column) + 0.235}] [expr {$y($top_row) + 6.06}]
paint_box metal4 [expr {$x($centre_column) - 1.695}] [expr {$y($top_row) + 5.54}] $exit_right [expr {$y($top_row) + 6.06}]
paint_box metal4 $exit_left [expr {$y($top_row) + 5.54}] $exit_right $edge

# out: from C2's bottom plate down into the row gap and along it to the right edge
set track [expr {$y([lindex $centre 1]) - 6.6}]
paint_box metal3 [expr {$x($centre_column) + 3.0}] [expr {$track - 0.15}] [expr {$x($centre_column) + 5.0}] [expr {$y([lindex $centre 1]) - 5.1}]
paint_box metal3 [expr {$x($centre_column) + 3.0}] [expr {$track - 0.15}] $right [expr {$track + 0.15}]

# substrate tap along the bottom edge
set left [expr {$x(0) - 5.93}]
set tap [expr {$y(0) - 7.0}]
paint_box psubdiff [expr {$left + 0.5}] [expr {$tap - 0.25}] [expr {$right - 0.5}] [expr {$tap + 0.25}]
paint_box psubdiffcont [expr {$left + 0.6}] [expr {$tap - 0.085}] [expr {$right - 0.6}] [expr {$tap + 0.085}]
paint_box locali [expr {$left + 0.56}] [expr {$tap - 0.085}] [expr {$right - 0.56}] [expr {$tap + 0.085}]
paint_box viali [expr {$left + 0.6}] [expr {$tap - 0.085}] [expr {$right - 0.6}] [expr {$tap + 0.085}]
paint_box metal1 [expr {$left + 0.5}] [expr {$tap - 0.2}] [expr {$right - 0.5}] [expr {$tap + 0.2}]

# ports
set middle [expr {$y([lindex $centre 1])}]
port_label in metal3 $left [expr {$middle - 1.0}] [expr {$left + 0.5}] [expr {$middle + 1.0}]
port_label out metal3 [expr {$right - 0.5}] [expr {$track - 0.15}] $right [expr {$track + 0.15}]
port_label x metal4 $exit_left [expr {$edge - 0.5}] $exit_right $edge
port_label vss metal1 [expr {$left + 0.5}] [expr {$tap - 0.2}] [expr {$left + 2.5}] [expr {$tap + 0.2}]

select top cell
puts "cell: [lmap value [box values] {expr {$value / 200.0}}]"
gds write build/layout/input_network.gds
quit -noprompt
