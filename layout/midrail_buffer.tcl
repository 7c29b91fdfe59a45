load midrail_buffer -force
drc off

source [file join [file dirname [info script]] paint.tcl]

# the kit draws at the origin, so each device is drawn once in its own cell and
# placed by the center of its diffusion, or by its origin where it has none
proc device {kind x y parameters {orientation {}}} {
    global offset
    set cell midrail_buffer_${kind}_[join [lmap {key value} $parameters {string map {. p} $value}] _]
    if {![info exists offset($cell)]} {
        load $cell -force
        box values 0 0 0 0
        sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $parameters]
        set offset($cell) {0 0}
        if {[string match *fet* $kind]} {
            box values -1000000 -1000000 1000000 1000000
            select area pdiff,ndiff
            lassign [lmap value [select bbox] {expr {$value / 200.0}}] x1 y1 x2 y2
            set offset($cell) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
            select clear
        }
        load midrail_buffer
    }
    lassign $offset($cell) dx dy
    place $cell [format %.3f [expr {$x - $dx}]] [format %.3f [expr {$y - $dy}]] $orientation
}

# stripe from the diffusion down to a bus level, or to a tap strip with no via
proc stripe_down {x bottom level net} {
    paint_box metal1 [expr {$x - 0.115}] [expr {$level - 0.115}] [expr {$x + 0.115}] [expr {$bottom + 0.1}]
    if {$net ne ""} {
        via via1 $x $level
        attach $net $level $x
    }
}

# stripe up into the gate pad of its own finger, for diodes and dummies
proc stripe_up {x top pad reach} {
    paint_box metal1 [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] [expr {$pad + 0.115}]
    paint_box metal1 [expr {min($x, $reach) - 0.115}] [expr {$pad - 0.115}] [expr {max($x, $reach) + 0.115}] [expr {$pad + 0.115}]
}

# single-finger islands, drain on the left stripe and source on the right; each
# unit is {drain source gate}, where a gate of "-" ties a dummy to its outer stripe
# and "diode" takes the drain up to the gate bar. Stripes on the tap's net run
# down to the tap, the others to their bus level.
proc islands {kind x0 pitch tap levels width length units {widths {}}} {
    set gate_offset [expr {[string match n* $kind] ? 0.275 : 0.32}]
    set half [expr {$length / 2.0 + 0.145}]
    set reach [expr {$length / 2.0 - 0.1}]
    set y [expr {[lindex [dict values $levels] end] + 0.45 + $width / 2.0}]
    set count [llength $units]
    set pads {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $units $i] drain source gate
        set x [expr {$x0 + $i * $pitch}]
        set unit_width [expr {[dict exists $widths $i] ? [dict get $widths $i] : $width}]
        device $kind $x $y [list w $unit_width l $length nf 1 guard 0 botc 0]
        set bottom [expr {$y - $unit_width / 2.0}]
        set top [expr {$y + $unit_width / 2.0}]
        set pad [expr {$top + $gate_offset}]
        foreach net [list $drain $source] side {-1 1} {
            set stripe [expr {$x + $side * $half}]
            if {[dict exists $levels $net]} {
                stripe_down $stripe $bottom [dict get $levels $net] $net
            } elseif {$gate ne "diode" || $side > 0} {
                stripe_down $stripe $bottom $tap ""
            }
        }
        switch $gate {
            - {
                set side [expr {$i == 0 ? -1 : 1}]
                stripe_up [expr {$x + $side * $half}] $top $pad [expr {$x + $side * $reach}]
            }
            diode {
                stripe_up [expr {$x - $half}] $top $pad [expr {$x - $reach}]
            }
        }
        lappend pads $x $pad
    }
    return $pads
}

# metal1 gate bar over the pads of units first to last
proc gate_bar {pads first last length} {
    set half [expr {($length - 0.04) / 2.0}]
    set pad [lindex $pads [expr {2 * $first + 1}]]
    paint_box metal1 [expr {[lindex $pads [expr {2 * $first}]] - $half}] [expr {$pad - 0.115}] \
        [expr {[lindex $pads [expr {2 * $last}]] + $half}] [expr {$pad + 0.115}]
    return $pad
}

# Miller capacitor, four MIM units in a row on one metal3 plate (out)
# Units 1 and 3 are mirrored so that the kit's bottom-plate strips on metal4 face
# each other in pairs; the top plates reach a metal4 bar (zero) along the top of the row.
set cap_pitch 32.0
set cap_y 14.95
set plate_right [expr {15.68 + 3 * $cap_pitch + 15.68}]
set zero_bar 30.5
paint_box metal3 0 [expr {$cap_y - 14.95}] $plate_right [expr {$cap_y + 14.95}]
paint_box metal4 0 [expr {$zero_bar - 0.3}] $plate_right [expr {$zero_bar + 0.3}]
foreach k {0 1 2 3} {
    set x [expr {15.68 + $k * $cap_pitch}]
    set orientation [expr {$k % 2 ? "h" : ""}]
    device cap_mim_m3_1 $x $cap_y {w 29.5 l 29.5} $orientation
    set side [expr {$k % 2 ? -1 : 1}]
    set x1 [expr {$x - $side * 15.285}]
    set x2 [expr {$x + $side * 13.825}]
    paint_box metal4 [expr {min($x1, $x2)}] [expr {$cap_y + 14.35}] [expr {max($x1, $x2)}] $zero_bar
}

# substrate tap under the nfets and the nulling resistor
set tap 32.0
tap_to_bus p 32.5 91.0 $tap vss

# nfet mirror and second stage, dummies at both ends
set first_bus [expr {$tap + 1.8}]
set levels [dict create out [expr {$tap + 0.6}] mirror [expr {$tap + 1.2}] first $first_bus]
set pads [islands nfet_01v8 68.5 5.0 $tap $levels 4 4 {
    {vss vss -} {mirror vss diode} {vss first mirror} {out vss first} {vss vss -}
}]
gate_bar $pads 1 2 4
set second [lindex $pads 6]
set pad [expr {[lindex $pads 7] + 0.06}]
via via1 $second $pad
paint_box metal2 [expr {$second - 0.16}] $first_bus [expr {$second + 0.16}] $pad

# nulling resistor, five 26 um segments of res_high_po in series
# The cell is turned on its side so that it lies in the nfet band; its segments sit
# 0.83 apart, symmetric about its center, with their ends at x +- 14.
set resistor_x 49.0
set resistor_y 36.0
device res_high_po_0p35 $resistor_x $resistor_y {l 26 guard 0 nx 5} 90
foreach {side first second} {-1 0 1 -1 2 3 1 1 2 1 3 4} {
    paint_box metal1 [expr {$resistor_x + $side * 15.05}] [expr {$resistor_y + ($first - 2) * 0.83 - 0.125}] \
        [expr {$resistor_x + $side * 12.945}] [expr {$resistor_y + ($second - 2) * 0.83 + 0.125}]
}
set end [expr {$resistor_x + 14.0}]
set low [expr {$resistor_y - 2 * 0.83}]
via via1 $end $low
paint_box metal2 [expr {$end - 0.16}] $first_bus [expr {$end + 0.16}] $low
attach first $first_bus $end
set end [expr {$resistor_x - 14.0}]
set high [expr {$resistor_y + 2 * 0.83}]
via via1 $end $high
via via2 $end $high
via via3 $end $high
paint_box metal4 [expr {$end - 0.3}] $zero_bar [expr {$end + 0.3}] $high

# input pair in its own well on tail, two rows of W 2 fingers in AABB and BBAA
# order with a dummy at each end; inp on the top gate contacts and inn on the
# bottom ones
set pair_x 105.0
set pair_pitch 4.29
set tail_tap 34.8
set pair_y [expr {$tail_tap + 2.15}]
foreach {y nets gates} [list \
    $pair_y {tail tail mirror tail first tail tail} {- inn inn inp inp -} \
    [expr {$pair_y + 3.6}] {tail tail first tail mirror tail tail} {- inp inp inn inn -}] {
    device pfet_01v8_lvt $pair_x $y {w 2 l 4 nf 6 guard 0}
    set levels [dict create tail [expr {$y + 0.6}] first $y mirror [expr {$y - 0.6}]]
    for {set k 0} {$k <= 6} {incr k} {
        set x [expr {$pair_x + ($k - 3) * $pair_pitch}]
        set net [lindex $nets $k]
        via via1 $x [dict get $levels $net]
        attach $net [dict get $levels $net] $x
    }
    set top [expr {$y + 1.0}]
    set pad [expr {$top + 0.32}]
    for {set j 0} {$j < 6} {incr j} {
        set x [expr {$pair_x + ($j - 2.5) * $pair_pitch}]
        switch [lindex $gates $j] {
            inp {
                via via1 $x [expr {$pad + 0.06}]
                attach inp [expr {$pad + 0.06}] $x
            }
            inn {
                via via1 $x [expr {$y - 1.38}]
                attach inn [expr {$y - 1.38}] $x
            }
            - {
                set side [expr {$j ? 1 : -1}]
                stripe_up [expr {$x + $side * $pair_pitch / 2}] $top $pad [expr {$x + $side * 1.9}]
            }
        }
    }
}
set well_top [expr {$pair_y + 3.6 + 2.15 + 0.325}]
tap_to_bus n 92.0 118.0 $tail_tap tail
tap_to_bus n 92.0 118.0 [expr {$well_top - 0.325}] tail
paint_box nwell 91.6 [expr {$tail_tap - 0.325}] 118.4 $well_top

# bias units in the vdd well: tail (A), second stage (B), bias diode (C), dummies (D)
set kinds {A {tail vdd ibias} B {out vdd ibias} C {ibias vdd diode} D {vdd vdd -}}
set bias_tap [expr {$well_top + 1.35 + 0.325}]
foreach {tap order} [list $bias_tap {D B A C A B D} [expr {$bias_tap + 4.65}] {D A A B A A D}] {
    tap_to_bus n 1.0 120.0 $tap vdd
    set units [lmap type [split $order " "] {dict get $kinds $type}]
    set pads [islands pfet_01v8_lvt 9.5 17.0 $tap [dict create tail [expr {$tap + 0.6}] out [expr {$tap + 1.2}]] \
        2 16 $units [dict create [lsearch $order C] 2.04]]
    set pad [expr {[gate_bar $pads 1 5 16] + 0.06}]
    via via1 [lindex $pads 10] $pad
    attach ibias $pad [lindex $pads 10]
}
set top [expr {$pad + 1.3}]
paint_box nwell 0.5 [expr {$bias_tap - 0.325}] 120.5 [expr {$top - 0.6}]

# metal3 channel, one track a net; ports on the top ends of their tracks
set order {out inn inp first mirror vss tail ibias vdd}
set ports {out vss inn inp ibias vdd}
foreach net $order {
    set track($net) [expr {121.0 + [lsearch $order $net]}]
    set reach($net) {}
}
set reach(out) [list 29.0]
dict for {key xs} $buses {
    lassign $key net y
    set x1 [tcl::mathfunc::min {*}$xs]
    paint_box metal2 [expr {$x1 - 0.16}] [expr {$y - 0.16}] [expr {$track($net) + 0.25}] [expr {$y + 0.16}]
    via via2 $track($net) $y
    lappend reach($net) $y
}
foreach net $order {
    set low [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.25}]
    set high [expr {$net in $ports ? $top : [tcl::mathfunc::max {*}$reach($net)] + 0.25}]
    paint_box metal3 [expr {$track($net) - 0.25}] $low [expr {$track($net) + 0.25}] $high
}
foreach net $ports {
    port_label $net metal3 [expr {$track($net) - 0.25}] [expr {$top - 0.5}] [expr {$track($net) + 0.25}] $top
}

select top cell
puts "cell: [lmap value [box values] {expr {$value / 200.0}}]"
gds write build/layout/midrail_buffer.gds
quit -noprompt
