load settle_switch -force
drc off

source [file join [file dirname [info script]] paint.tcl]

# The kit centers each device on its origin, which with botc 0 leaves the top of the
# diffusion w/2 - 0.155 above it on an nfet and w/2 - 0.18 on a pfet, so devices are
# placed by that top edge.
proc device {kind x top parameters} {
    global drawn
    set cell settle_switch_${kind}_[join [lmap {key value} $parameters {string map {. p} $value}] _]
    if {![info exists drawn($cell)]} {
        draw_cell $cell $kind [dict merge $parameters {guard 0 botc 0}]
        set drawn($cell) 1
    }
    set offset [expr {[string match n* $kind] ? 0.155 : 0.18}]
    place $cell $x [format %.3f [expr {$top - [dict get $parameters w] / 2.0 + $offset}]]
}

# via1 onto a metal2 bus, kept by net and height until the buses are drawn to the tracks
proc bus_via {net y x} {
    global buses
    via via1 $x $y
    dict lappend buses [list $net $y] $x
}

# source or drain stripe from the diffusion bottom down to its bus
proc stripe {x bottom level net} {
    paint_box metal1 [expr {$x - 0.115}] [expr {$level - 0.16}] [expr {$x + 0.115}] [expr {$bottom + 0.1}]
    bus_via $net $level $x
}

# gate pad up to its bus
proc gate {x pad level net} {
    paint_box metal1 [expr {$x - 0.115}] $pad [expr {$x + 0.115}] $level
    bus_via $net $level $x
}

# routing channel at the right, one metal3 track for each net
# x and out leave at the bottom edge with the vss track between them, because any
# coupling from x to out adds to the channel's feedback capacitor.
set nets {x vss out late hold load vmid settle vdd}
foreach net $nets {
    set track($net) [expr {70.5 + [lsearch $nets $net]}]
}
set bottom 0.0
set top 59.5

# nfet row: MHN, MDN, MHR, MHL, MRL and MR, with MR's x stripe next to the x track
# The x bus is the first level under the row and the vss bus runs between it and out.
# Each single-finger device has its own diffusion, because two 0.15 um gates at the
# shared-stripe pitch bring their poly pads 0.11 um apart.
set y 5.0
set bottom_n [expr {$y - 0.42}]
set pad [expr {$y + 0.275}]
set levels {x 4.1 vss 3.5 out 2.9 late 2.3 hold 1.7 vmid 1.1 load 0.5}
set gates {hold 6.0 late 6.6 settle 7.2 vdd 7.8}
set tie {}
foreach {name x length drain source gate_net} {
    MHN 45.6 0.15 hold vss late
    MDN 47.0 0.15 late vss settle
    MHR 56.755 16 vmid tie vdd
    MHL 66.1 0.15 tie load late
    MRL 67.6 0.15 load out hold
    MR 69.08 0.15 out x hold
} {
    device nfet_01v8 $x $y [list w 0.42 l $length nf 1]
    set half [expr {$length / 2.0 + 0.145}]
    foreach net [list $drain $source] side {-1 1} {
        set stripe_x [expr {$x + $side * $half}]
        if {$net eq "tie"} {
            lappend tie $stripe_x
        } else {
            stripe $stripe_x $bottom_n [dict get $levels $net] $net
        }
    }
    gate $x $pad [dict get $gates $gate_net] $gate_net
}

# tie, from MHR to MHL on metal1 under the row
set jumper [expr {$bottom_n - 0.3}]
lassign [lsort -real $tie] left right
foreach x $tie {
    paint_box metal1 [expr {$x - 0.115}] [expr {$jumper - 0.115}] [expr {$x + 0.115}] [expr {$bottom_n + 0.1}]
}
paint_box metal1 [expr {$left - 0.115}] [expr {$jumper - 0.115}] [expr {$right + 0.115}] [expr {$jumper + 0.115}]

# substrate tap above the nfet gate buses
set substrate 8.5
tap p 44.8 69.8 $substrate
bus_via vss $substrate 69.5

# pfet row: the MD chain as one device of eight fingers in series, and MHP
# The kit leaves the stripes unconnected, so with the end stripes wired the inner
# ones are pull[0..6].
set x_chain 34.0
set y 11.8
set pitch [expr {8 + 0.29}]
set pad [expr {$y + 0.32}]
device pfet_01v8 $x_chain $y {w 0.42 l 8 nf 8}
stripe [expr {$x_chain - 4 * $pitch}] [expr {$y - 0.42}] 9.2 vdd
stripe [expr {$x_chain + 4 * $pitch}] [expr {$y - 0.42}] 9.8 late
set bar_end [expr {3.5 * $pitch + 3.98}]
paint_box metal1 [expr {$x_chain - $bar_end}] [expr {$pad - 0.115}] [expr {$x_chain + $bar_end}] [expr {$pad + 0.115}]
bus_via settle [expr {$pad + 0.06}] [expr {$x_chain + $bar_end - 0.5}]

set x 68.6
device pfet_01v8 $x $y {w 0.84 l 0.15 nf 1}
stripe [expr {$x - 0.22}] [expr {$y - 0.84}] 10.4 hold
stripe [expr {$x + 0.22}] [expr {$y - 0.84}] 9.2 vdd
gate $x $pad 12.8 late

# well taps, one above the pfet row and one under each further row of MCL
set mcl_top 23.915
set row_pitch 11.415
set well_taps {13.5}
tap n 0.5 69.2 13.5
bus_via vdd 13.5 68.8
for {set row 1} {$row < 4} {incr row} {
    set y [expr {$mcl_top + ($row - 1) * $row_pitch + 1.0}]
    tap n 2.6 65.4 $y
    bus_via vdd $y 65.0
    lappend well_taps $y
}

# MCL: four rows of six 10 x 10 fingers, every stripe down to its tap, gates on load
set pitch [expr {10 + 0.29}]
set bar_end [expr {2.5 * $pitch + 4.98}]
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$mcl_top + $row * $row_pitch}]
    set pad [expr {$y + 0.32}]
    device pfet_01v8 $x_chain $y {w 10 l 10 nf 6}
    for {set k 0} {$k <= 6} {incr k} {
        set x [expr {$x_chain + ($k - 3) * $pitch}]
        paint_box metal1 [expr {$x - 0.115}] [lindex $well_taps $row] [expr {$x + 0.115}] [expr {$y - 9.9}]
    }
    paint_box metal1 [expr {$x_chain - $bar_end}] [expr {$pad - 0.115}] [expr {$x_chain + $bar_end}] [expr {$pad + 0.115}]
    bus_via load [expr {$pad + 0.06}] [expr {$x_chain + $bar_end - 0.3}]
}
paint_box nwell 0.2 10.4 69.6 59.0

# CD over the MCL block, its top plate on late and its bottom plate on vss
# The bottom plate is reached through the kit's metal4 island at its right edge, so
# the top plate leaves upward and passes over the island's end.
set x_cap 34.0
set y_cap 36.0
draw_cell settle_switch_cap cap_mim_m3_1 {w 20 l 20}
place settle_switch_cap $x_cap $y_cap
set late_bar [expr {$y_cap + 10.85}]
paint_box metal4 [expr {$x_cap + 6.0}] [expr {$y_cap + 9.5}] [expr {$x_cap + 8.0}] [expr {$late_bar + 0.25}]
paint_box metal4 [expr {$x_cap + 6.0}] [expr {$late_bar - 0.25}] $track(late) [expr {$late_bar + 0.25}]
via via3 $track(late) $late_bar
paint_box metal4 [expr {$x_cap + 10.43}] [expr {$y_cap - 0.25}] $track(vss) [expr {$y_cap + 0.25}]
via via3 $track(vss) $y_cap

# buses to the tracks, and the tracks between their ends
set reach {}
dict for {key xs} $buses {
    lassign $key net y
    set first [lindex [lsort -real $xs] 0]
    paint_box metal2 [expr {$first - 0.16}] [expr {$y - 0.16}] [expr {$track($net) + 0.2}] [expr {$y + 0.16}]
    via via2 $track($net) $y
    dict lappend reach $net $y
}
dict lappend reach late $late_bar
dict lappend reach vss $y_cap
foreach net $nets {
    set ys [lsort -real [dict get $reach $net]]
    set low [expr {$net in {x vss out} ? $bottom : [lindex $ys 0] - 0.25}]
    set high [expr {$net in {vdd vss settle vmid} ? $top : [lindex $ys end] + 0.25}]
    paint_box metal3 [expr {$track($net) - 0.2}] $low [expr {$track($net) + 0.2}] $high
}

# ports
foreach net {vdd vss settle vmid} {
    port_label $net metal3 [expr {$track($net) - 0.2}] [expr {$top - 1}] [expr {$track($net) + 0.2}] $top
}
foreach net {x out} {
    port_label $net metal3 [expr {$track($net) - 0.2}] $bottom [expr {$track($net) + 0.2}] [expr {$bottom + 1}]
}

select top cell
puts "cell: [lmap value [box values] {expr {$value / 200.0}}]"
gds write build/layout/settle_switch.gds
quit -noprompt
