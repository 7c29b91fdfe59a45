load ota -force
drc off

source [file join [file dirname [info script]] paint.tcl]

proc draw_device {kind x y parameters} {
    global drawn
    set cell ota_${kind}_[join [lmap {key value} $parameters {string map {. p} $value}] _]
    if {![info exists drawn($cell)]} {
        draw_cell $cell $kind $parameters
        set drawn($cell) 1
    }
    place $cell $x $y
}

proc draw_ring {name x y width height tap} {
    if {$tap eq "n"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    load ota_ring_$name -force
    box values 0 0 0 0
    sky130::guard_ring $width $height [dict merge $sky130::ruleset $types {viagr 100}]
    load ota
    place ota_ring_$name $x $y
}

# tap across a ring, between two rows of devices
proc tap_strip {tap y} {
    paint_box ${tap}subdiff 1.0 [expr {$y - 0.25}] 59.0 [expr {$y + 0.25}]
    paint_box locali 1.3 [expr {$y - 0.085}] 58.7 [expr {$y + 0.085}]
    paint_box ${tap}subdiffcont 1.4 [expr {$y - 0.085}] 58.6 [expr {$y + 0.085}]
}

# routing channel, one metal3 track for each net
set nets {vdd vss ibias tail inp inn d1 d2 g1 g2 s3 s4 s5 s6 e3 e4 e5 e6 out c7 g7 s7 s8 e7 e8}
set bottom -8
set top 181
foreach net $nets {
    set track($net) [expr {63.0 + [lsearch $nets $net]}]
    paint_box metal3 [expr {$track($net) - 0.2}] $bottom [expr {$track($net) + 0.2}] $top
}

proc bus {net y x1} {
    global track
    paint_box metal2 [expr {$x1 - 0.16}] [expr {$y - 0.16}] [expr {$track($net) + 0.2}] [expr {$y + 0.16}]
    via via2 $track($net) $y
}

# stripes are x and net pairs, buses are net and offset pairs, and the gates run from first to last.
# Gate contacts sit the kit's gate_to_polycont beyond the diffusion, 0.275 on nfets and 0.32 on pfets.
proc wire_row {y width gate_offset stripes buses first last length gate_net} {
    foreach {net offset} $buses {
        set xs {}
        foreach {x stripe_net} $stripes {
            if {$stripe_net eq $net} {
                via via1 $x [expr {$y + $offset}]
                lappend xs $x
            }
        }
        bus $net [expr {$y + $offset}] [lindex [lsort -real $xs] 0]
    }
    set pad [expr {$y + $width / 2.0 + $gate_offset}]
    set half [expr {($length - 0.04) / 2.0}]
    paint_box metal1 [expr {$first - $half}] [expr {$pad - 0.115}] [expr {$last + $half}] [expr {$pad + 0.115}]
    via via1 $last [expr {$pad + 0.06}]
    bus $gate_net [expr {$pad + 0.06}] $last
}

# multi-finger device with sources on the even stripes
proc finger_row {kind x y width length fingers source drain} {
    draw_device $kind $x $y [list w $width l $length nf $fingers guard 0]
    set pitch [expr {$length + 0.29}]
    set stripes {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend stripes [expr {$x + ($k - $fingers / 2.0) * $pitch}] [expr {$k % 2 ? $drain : $source}]
    }
    return $stripes
}

# single-finger islands in the given order, drain left and source right
proc island_row {kind x y width length pitch order devices} {
    set stripes {}
    set count [llength $order]
    for {set i 0} {$i < $count} {incr i} {
        set center [expr {$x + ($i - ($count - 1) / 2.0) * $pitch}]
        draw_device $kind $center $y [list w $width l $length nf 1 guard 0]
        lassign [dict get $devices [lindex $order $i]] drain source
        set half [expr {($length + 0.29) / 2.0}]
        lappend stripes [expr {$center - $half}] $drain [expr {$center + $half}] $source
    }
    return $stripes
}

set center 30.0

# nfet mirrors, checkerboard of single fingers
set mirror_pitch 11.0
set left [expr {$center - 2 * $mirror_pitch}]
set right [expr {$center + 2 * $mirror_pitch}]
set devices {A {s3 e3} B {s5 e5} C {s4 e4} D {s6 e6}}
foreach {y order gate_net buses} {
    0 {A B A B A} g1 {s3 3.6 s5 1.2 e3 -1.2 e5 -3.6}
    13 {B A B A B} g1 {s3 3.6 s5 1.2 e3 -1.2 e5 -3.6}
    26 {C D C D C} g2 {s4 3.6 s6 1.2 e4 -1.2 e6 -3.6}
    39 {D C D C D} g2 {s4 3.6 s6 1.2 e4 -1.2 e6 -3.6}
} {
    set stripes [island_row nfet_01v8 $center $y 10 10 $mirror_pitch $order $devices]
    wire_row $y 10 0.275 $stripes $buses $left $right 10 $gate_net
}

# nfet cascodes
foreach {y first second gate_net} {52 {g1 s3} {out s5} d1 65 {g2 s4} {c7 s6} d2} {
    set stripes [concat \
        [finger_row nfet_01v8 [expr {$center - 11}] $y 10 3 6 [lindex $first 1] [lindex $first 0]] \
        [finger_row nfet_01v8 [expr {$center + 11}] $y 10 3 6 [lindex $second 1] [lindex $second 0]]]
    set buses [list [lindex $first 0] 3.6 [lindex $second 0] 1.2 [lindex $first 1] -1.2 [lindex $second 1] -3.6]
    set pitch [expr {3 + 0.29}]
    wire_row $y 10 0.275 $stripes $buses [expr {$center - 11 - 2.5 * $pitch}] [expr {$center + 11 + 2.5 * $pitch}] 3 $gate_net
}

# substrate ring around the nfets, tied to vss between the first two rows
draw_ring substrate $center 32.5 58 79 p
foreach y {6.5 19.5 32.5 45.5 58.5} {tap_strip p $y}
via via1 59 6.5
bus vss 6.5 59

# input pair in two rows of ABBA and BAAB pairs sharing the tail stripes, a dummy finger at each end
set pair_y 104.0
set pair_pitch 1.29
set pad [expr {12.5 + 0.32}]
set x0 [expr {$center - 21 * $pair_pitch}]
foreach {y swap} [list [expr {$pair_y + 14}] 0 [expr {$pair_y - 14}] 1] {
    draw_device pfet_01v8 $center $y {w 25 l 1 nf 42 guard 0}
    set stripes {}
    for {set k 0} {$k <= 42} {incr k} {
        set x [expr {$x0 + $k * $pair_pitch}]
        if {$k % 2 || $k == 0 || $k == 42} {
            set net tail
        } elseif {((($k - 2) / 2) % 4 in {0 3}) != $swap} {
            set net d1
        } else {
            set net d2
        }
        lappend stripes $x $net
    }
    foreach {net offset} {tail 8 d1 0 d2 -8} {
        foreach {x stripe_net} $stripes {
            if {$stripe_net eq $net} {via via1 $x [expr {$y + $offset}]}
        }
        bus $net [expr {$y + $offset}] $x0
    }

    # inp on the top gate contacts and inn on the bottom ones
    set gate_top [expr {$y + $pad + 0.06}]
    set gate_bottom [expr {$y - $pad - 0.06}]
    for {set j 1} {$j <= 40} {incr j} {
        set x [expr {$x0 + ($j + 0.5) * $pair_pitch}]
        if {((($j - 1) / 2) % 4 in {0 3}) != $swap} {
            via via1 $x $gate_top
        } else {
            via via1 $x $gate_bottom
        }
    }
    bus inp $gate_top [expr {$x0 + 1.5 * $pair_pitch}]
    bus inn $gate_bottom [expr {$x0 + 1.5 * $pair_pitch}]

    # dummy gates to their outer stripe, so that every terminal is on tail
    foreach {stripe side} [list $x0 1 [expr {$x0 + 42 * $pair_pitch}] -1] {
        set gate [expr {$stripe + $side * $pair_pitch / 2}]
        paint_box metal1 [expr {$stripe - 0.115}] [expr {$y + 12.4}] [expr {$stripe + 0.115}] [expr {$y + $pad + 0.115}]
        paint_box metal1 [expr {min($stripe, $gate) - 0.115}] [expr {$y + $pad - 0.115}] [expr {max($stripe, $gate) + 0.115}] [expr {$y + $pad + 0.115}]
    }
}

# pair well and its ring with a tap between the rows, tied to tail
draw_ring pair $center $pair_y 58 55.5 n
tap_strip n $pair_y
paint_box nwell -0.5 75.5 60.5 132.5
via via1 59 [expr {$pair_y + 22}]

# bias diode in the middle of the ten tail units
set y 143
set stripes {}
set bias_pitch 2.29
draw_device pfet_01v8 $center $y {w 10 l 2 nf 22 guard 0}
for {set k 0} {$k <= 22} {incr k} {
    set net [expr {$k % 2 ? ($k == 11 ? "ibias" : "tail") : "vdd"}]
    lappend stripes [expr {$center + ($k - 11) * $bias_pitch}] $net
}
wire_row $y 10 0.32 $stripes {vdd 3.6 tail 0 ibias -3.6} [expr {$center - 10.5 * $bias_pitch}] [expr {$center + 10.5 * $bias_pitch}] 2 ibias

# lvt mirror, single fingers in ABBAAB order
set y 157
set stripes [island_row pfet_01v8_lvt $center $y 10 4 5.1 {A B B A A B} {A {s7 e7} B {s8 e8}}]
wire_row $y 10 0.32 $stripes {s7 3.6 s8 1.2 e7 -1.2 e8 -3.6} [expr {$center - 12.75}] [expr {$center + 12.75}] 4 g7

# lvt cascodes
set y 171
set stripes [concat \
    [finger_row pfet_01v8_lvt [expr {$center - 10}] $y 10 2 8 s7 g7] \
    [finger_row pfet_01v8_lvt [expr {$center + 10}] $y 10 2 8 s8 out]]
wire_row $y 10 0.32 $stripes {s7 3.6 s8 1.2 g7 -1.2 out -3.6} [expr {$center - 10 - 3.5 * $bias_pitch}] [expr {$center + 10 + 3.5 * $bias_pitch}] 2 c7

# supply well and its ring, tied to vdd
draw_ring supply $center 157 58 42 n
foreach y {150 164} {tap_strip n $y}
paint_box nwell -0.5 135 60.5 179
via via1 59 146.6

# resistors, staggered so that no two contacts share a height
set index 0
foreach {length low high} {50 d1 g1 50 d2 g2 53 vss e3 53 vss e5 53 vss e4 53 vss e6 63 c7 g7 85 vdd e7 85 vdd e8} {
    set x [expr {90.0 + 2 * $index}]
    set y [expr {10.0 + 1.2 * $index}]
    draw_device res_high_po_0p35 $x [expr {$y + $length / 2.0 + 1.0}] [list l $length guard 0]
    foreach {end net} [list $y $low [expr {$y + $length + 2.0}] $high] {
        via via1 $x $end
        via via2 $x $end
        via via3 $x $end
        paint_box metal4 [expr {$track($net) - 0.2}] [expr {$end - 0.15}] [expr {$x + 0.2}] [expr {$end + 0.15}]
        via via3 $track($net) $end
    }
    incr index
}

# ports
foreach net {vdd vss inp inn out ibias} {
    box [expr {$track($net) - 0.2}]um [expr {$top - 1}]um [expr {$track($net) + 0.2}]um ${top}um
    label $net c metal3
    port make
}

select top cell
gds write build/layout/ota.gds
quit -noprompt
