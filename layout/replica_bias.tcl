load replica_bias -force
drc off

source [file join [file dirname [info script]] paint.tcl]

# the kit draws at the origin, so each device is drawn once in its own cell
# and placed by the center of its diffusion
proc device {kind x y parameters {layer pdiff,ndiff}} {
    global outline wells
    set cell replica_bias_${kind}_[join [lmap {key value} $parameters {string map {. p} $value}] _]
    if {![info exists outline($cell)]} {
        load $cell -force
        box values 0 0 0 0
        sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $parameters]
        # select bbox answers in internal units of 5 nm
        box values -1000000 -1000000 1000000 1000000
        set outline($cell) {}
        foreach type [list $layer nwell] {
            select area $type
            lappend outline($cell) [lmap value [select bbox] {expr {$value / 200.0}}]
        }
        select clear
        load replica_bias
    }
    lassign $outline($cell) diffusion well
    lassign $diffusion x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $dx] [format %.3fum $dy]
    lassign $well x1 y1 x2 y2
    if {[string match pfet* $kind]} {
        lappend wells [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
}

# one device of count fingers; stripe nets from the left, each taken down to its bus,
# and the gate contacts along the top joined into one bar. A dummy end finger has its
# gate tied to the outer stripe instead, and a diode {diode left} takes its left end
# stripe up into the bar.
proc fingers {kind x y width length nets buses gate {dummies {}}} {
    device $kind $x $y [list w $width l $length nf [expr {[llength $nets] - 1}] guard 0 botc 0]
    set count [expr {[llength $nets] - 1}]
    set pitch [expr {$length + 0.29}]
    set bottom [expr {$y - $width / 2.0}]
    set k 0
    foreach net $nets {
        set stripe [expr {$x + ($k - $count / 2.0) * $pitch}]
        if {[dict exists $buses $net]} {
            set level [dict get $buses $net]
            paint_box metal1 [expr {$stripe - 0.115}] $level [expr {$stripe + 0.115}] [expr {$bottom + 0.1}]
            via via1 $stripe $level
            attach $net $level $stripe
        }
        incr k
    }

    set pad [expr {$y + $width / 2.0 + ([string match n* $kind] ? 0.275 : 0.32)}]
    set half [expr {($length - 0.04) / 2.0}]
    set first [expr {$x - ($count - 1) / 2.0 * $pitch}]
    set last [expr {$x + ($count - 1) / 2.0 * $pitch}]
    foreach side $dummies {
        set sign [expr {$side eq "left" ? -1 : 1}]
        set stripe [expr {$x + $sign * $count / 2.0 * $pitch}]
        set dummy [expr {$stripe - $sign * $pitch / 2.0}]
        paint_box metal1 [expr {$stripe - 0.115}] [expr {$y + $width / 2.0 - 0.1}] [expr {$stripe + 0.115}] [expr {$pad + 0.115}]
        set reach [expr {$dummy - $sign * $half}]
        paint_box metal1 [expr {min($stripe, $reach) - 0.115}] [expr {$pad - 0.115}] [expr {max($stripe, $reach) + 0.115}] [expr {$pad + 0.115}]
        if {$side eq "left"} {
            set first [expr {$first + $pitch}]
        } else {
            set last [expr {$last - $pitch}]
        }
    }
    paint_box metal1 [expr {$first - $half}] [expr {$pad - 0.115}] [expr {$last + $half}] [expr {$pad + 0.115}]
    if {[lindex $gate 0] eq "diode"} {
        set sign [expr {[lindex $gate 1] eq "left" ? -1 : 1}]
        set stripe [expr {$x + $sign * $count / 2.0 * $pitch}]
        set reach [expr {$stripe - $sign * $pitch / 2.0}]
        paint_box metal1 [expr {$stripe - 0.115}] [expr {$y + $width / 2.0 - 0.1}] [expr {$stripe + 0.115}] [expr {$pad + 0.115}]
        paint_box metal1 [expr {min($stripe, $reach) - 0.115}] [expr {$pad - 0.115}] [expr {max($stripe, $reach) + 0.115}] [expr {$pad + 0.115}]
    } else {
        via via1 $last [expr {$pad + 0.06}]
        attach $gate [expr {$pad + 0.06}] $last
    }
}

# a "-" in nets is a vss shield from x left to the channel
proc bus_levels {base nets {left 0}} {
    set levels {}
    foreach net $nets {
        if {$net eq "-"} {
            attach vss $base $left
        } else {
            dict set levels $net $base
        }
        set base [expr {$base + 0.6}]
    }
    return $levels
}

# vertical tap beside the devices of a well, taken down to its bus
proc tap_column {x y1 y2 net level} {
    global wells
    paint_box nsubdiff [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
    paint_box nsubdiffcont [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    paint_box locali [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    paint_box viali [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    paint_box metal1 [expr {$x - 0.115}] $level [expr {$x + 0.115}] [expr {$y2 - 0.06}]
    via via1 $x $level
    attach $net $level $x
    lappend wells [list [expr {$x - 0.325}] [expr {$y1 - 0.18}] [expr {$x + 0.325}] [expr {$y2 + 0.18}]]
}

# one n-well over everything drawn since the last call
proc well {} {
    global wells
    set x1 [tcl::mathfunc::min {*}[lmap box $wells {lindex $box 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap box $wells {lindex $box 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap box $wells {lindex $box 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap box $wells {lindex $box 3}]]
    paint_box nwell $x1 $y1 $x2 $y2
    set wells {}
    return [list $x1 $y1 $x2 $y2]
}
set wells {}

set left 0.5
set right 165.5
set center 83.0

# tap switches and the control diode, in two rows on the control gate
# Both are split into W 2 fingers. Each row holds two fingers of every tap, A B C below
# and C B A above at the same places, so that the three taps share one centroid. The
# control diode takes the right ends.
set y $left
tap_to_bus p $left $right $y vss
foreach nets {
    {vss vss gate0 vss gate1 vss gate2 vss control vss vss}
    {vss vss gate2 vss gate1 vss gate0 vss control control}
} x [list $center [expr {$center - 16.29 / 2}]] {
    set levels [bus_levels [expr {$y + 0.6}] {vss gate0 - gate1 - gate2 control} $left]
    set bottom [expr {$y + 0.6 * 7 + 0.45}]
    fingers nfet_01v8 $x [expr {$bottom + 1}] 2 16 $nets $levels control {left right}
    set y [expr {$bottom + 2 + 0.275 + 0.66}]
    tap_to_bus p $left $right $y vss
}

# divider diodes
# Eleven units end on a sum stripe, so the right dummy sits on sum.
set levels [bus_levels [expr {$y + 0.6}] {vss sum} $left]
set bottom [expr {$y + 0.6 * 2 + 0.45}]
set nets {vss}
for {set k 0} {$k < 6} {incr k} {lappend nets vss sum}
lappend nets sum
fingers nfet_01v8 $center [expr {$bottom + 1.5}] 3 12 $nets $levels sum {left right}
set y [expr {$bottom + 3 + 0.275 + 0.66}]
tap_to_bus p $left $right $y vss

# series sink ending on drain, and the trim switches
set levels [bus_levels [expr {$y + 0.6}] {vss - drain - sum trim_drain0 trim_drain1 trim_drain2} $left]
set bottom [expr {$y + 0.6 * 8 + 0.45}]
fingers nfet_01v8 60 [expr {$bottom + 1.5}] 3 12 {vss vss sink0 sink1 sink2 sink3 sink4 sink5 drain drain} $levels sum {left right}
foreach k {0 1 2} {
    fingers nfet_01v8 [expr {130.0 + 2 * $k}] [expr {$bottom + 0.6 * $k + 0.21}] 0.42 0.5 \
        [list trim_drain$k sum] $levels trim$k
}
set y [expr {$bottom + 3 + 0.275 + 0.66}]
tap_to_bus p $left $right $y vss
set substrate $y

# loop amplifier input pair well, tied to tail
set levels [bus_levels [expr {$y + 0.6}] {vss tail control - vmid - drain} $left]
set bottom [expr {$y + 0.6 * 7 + 0.45}]
tap_column 1.0 $bottom [expr {$bottom + 10}] tail [dict get $levels tail]
fingers pfet_01v8_lvt 10.285 [expr {$bottom + 5}] 10 4 {tail vss tail vss tail} $levels vmid
fingers pfet_01v8_lvt 21.945 [expr {$bottom + 0.25}] 0.5 4 {control tail} $levels drain
tap_column 24.65 $bottom [expr {$bottom + 10}] tail [dict get $levels tail]
well

# replica: the chain row with its midpoint on vmid and both ends on drain
# Each stripe leaves on a metal2 jumper over the well tap, then runs down to its bus.
set replica_x 61.5
set replica_y [expr {$bottom + 3.9}]
set pitch [expr {11.25 + 0.29}]
chain_row replica_bias $replica_x $replica_y
foreach net {drain vmid drain} k {-2 0 2} {
    set stripe [expr {$replica_x + $k * $pitch}]
    set low [expr {$replica_y - 2.45}]
    set level [dict get $levels $net]
    via via1 $stripe [expr {$replica_y - 0.6}]
    paint_box metal2 [expr {$stripe - 0.16}] $low [expr {$stripe + 0.16}] [expr {$replica_y - 0.6}]
    via via1 $stripe $low
    paint_box metal1 [expr {$stripe - 0.115}] $level [expr {$stripe + 0.115}] $low
    via via1 $stripe $level
    attach $net $level $stripe
}
set tap_x [expr {$replica_x + 3 * $pitch - 0.2}]
via via1 $tap_x [expr {$replica_y - 1.72}]
attach well0 [expr {$replica_y - 1.72}] $tap_x
set gate_x [expr {$replica_x + 1.5 * $pitch}]
via via1 $gate_x [expr {$replica_y + 1.325}]
attach replica_gate [expr {$replica_y + 1.325}] $gate_x

# loop capacitor, bottom plate dropped onto the substrate tap bus below
set cap_x 105.5
set cap_y [expr {$bottom + 4.08}]
device cap_mim_m3_1 $cap_x $cap_y {w 15 l 15} metal3
paint_box metal3 [expr {$cap_x - 0.3}] [expr {$substrate - 0.25}] [expr {$cap_x + 0.3}] [expr {$cap_y - 7.5}]
via via2 $cap_x $substrate
attach vss $substrate $cap_x
set cap_top [expr {$cap_y + 8.3}]
paint_box metal4 [expr {$cap_x - 0.3}] [expr {$cap_y + 7.0}] [expr {$cap_x + 0.3}] [expr {$cap_top + 0.3}]

# current mirror from ibias in one well tied to vdd: W 2 L 4 fingers with the trim
# pairs spread through the input diodes, then the shifter sources, W 4 L 4
# The sources run in six rows of 15 two-finger units, shifter (unit + row) mod 3,
# so every column holds two units of each and the three share one centroid.
proc pairs {first pattern} {
    set nets [concat $first vdd]
    foreach unit [split $pattern ""] {
        lappend nets [dict get {I ibias 3 sum 2 trim_drain2 1 trim_drain1} $unit] vdd
    }
    return $nets
}
set trims {vdd ibias sum trim_drain2 trim_drain1 trim_drain0}
set rows [list \
    tap \
    [list {vdd tail vdd tail vdd tail vdd tail vdd control vdd control vdd} {vdd tail control} {} 2 4] \
    [list [concat [pairs trim_drain0 III3IIIIIII2III] vdd] $trims right 2 4] \
    tap \
    [list [concat vdd [pairs {} III1IIIIIIII3III] vdd] $trims {left right} 2 4] \
    [list [concat vdd [pairs {} III2IIIIIII3III] vdd] $trims {left right} 2 4] \
    tap]
foreach row {0 1 2 3 4 5} {
    set nets {vdd vdd}
    for {set unit 0} {$unit < 15} {incr unit} {
        lappend nets up[expr {($unit + $row) % 3}] vdd
    }
    lappend nets vdd
    lappend rows [list $nets {vdd up0 up1 up2} {left right} 4 4]
    if {$row % 2} {
        lappend rows tap
    }
}
set y [expr {$bottom + 12.18}]
foreach row $rows {
    if {$row eq "tap"} {
        tap_to_bus n $left $right $y vdd
        lappend wells [list [expr {$left - 0.3}] [expr {$y - 0.325}] [expr {$right + 0.3}] [expr {$y + 0.325}]]
        set y [expr {$y + 0.6}]
        continue
    }
    lassign $row nets order dummies width length
    set levels [bus_levels $y $order]
    set middle [expr {$y + 0.6 * [llength $order] - 0.15 + $width / 2.0}]
    fingers pfet_01v8 $center $middle $width $length $nets $levels ibias $dummies
    set y [expr {$middle + $width / 2.0 + 0.32 + 0.06 + 0.6}]
}
set y [expr {[lindex [well] 3] + 1.5}]

# level shifters: three rows of four wells, each shifter's up well (MUP, MDOWN) with its
# output well (MOUT) outside it
# The rows run A B, C C, B A, so that the three shifters share one centroid, and the
# right half of a row is the mirror image of the left. Each well has its tap strip along
# the bottom, reached by one of its own stripes. The left MUP sits 1.2 higher so that
# its gate bus passes the right one's with a vss shield between, except in the middle
# row, where both are mid2. Without the shield mid1 put 7.5 fF onto vmid, which the
# replica loop carries to every gate, and THD rose by 0.03 % at ss_cold.
set follower_gates {vmid mid1 mid2}
foreach pair {{0 1} {2 2} {1 0}} {
    lassign $pair first second
    set tap [expr {$y + 0.5}]
    set levels [bus_levels [expr {$tap + 0.6}] [list gate$first well$first up$first vss up$second well$second gate$second] $left]
    set bottom [expr {$tap + 0.6 * 7 + 0.45}]
    set top 0
    foreach k $pair side {-1 1} {
        set outer [expr {$side < 0 ? "left" : "right"}]
        set lift [expr {$side < 0 ? 1.2 : 0}]
        set follower [expr {$center + $side * 14.57}]
        set diode [expr {$center + $side * 5.39}]
        set output [expr {$center + $side * 25.35}]
        set follower_nets [list vss up$k]
        set diode_nets [list well$k up$k]
        set output_nets [list gate$k well$k]
        if {$side > 0} {
            set follower_nets [lreverse $follower_nets]
            set diode_nets [lreverse $diode_nets]
            set output_nets [lreverse $output_nets]
        }

        # up well
        set x1 [expr {$center + $side * 0.7}]
        set x2 [expr {$center + $side * 19.26}]
        tap n [expr {min($x1, $x2) + 0.3}] [expr {max($x1, $x2) - 0.3}] $tap
        lappend wells [list [expr {min($x1, $x2)}] [expr {$tap - 0.325}] [expr {max($x1, $x2)}] [expr {$tap + 0.325}]]
        fingers pfet_01v8_lvt $follower [expr {$bottom + $lift + 2.4}] 4.8 8 $follower_nets $levels [lindex $follower_gates $k]
        fingers pfet_01v8_lvt $diode [expr {$bottom + 4}] 8 8 $diode_nets $levels [list diode $outer]
        set stripe [expr {$follower - $side * 4.145}]
        paint_box metal1 [expr {$stripe - 0.115}] [expr {$tap - 0.115}] [expr {$stripe + 0.115}] [dict get $levels up$k]
        set top [expr {max($top, [lindex [well] 3])}]
        if {$side > 0 && $first != $second} {
            attach vss [expr {$bottom + 5.78}] [expr {$follower - 1}]
        }

        # output well
        set x1 [expr {$center + $side * 20.66}]
        set x2 [expr {$center + $side * 30.04}]
        tap n [expr {min($x1, $x2) + 0.3}] [expr {max($x1, $x2) - 0.3}] $tap
        lappend wells [list [expr {min($x1, $x2)}] [expr {$tap - 0.325}] [expr {max($x1, $x2)}] [expr {$tap + 0.325}]]
        fingers pfet_01v8_lvt $output [expr {$bottom + 4}] 8 8 $output_nets $levels [list diode $outer]
        set stripe [expr {$output - $side * 4.145}]
        paint_box metal1 [expr {$stripe - 0.115}] [expr {$tap - 0.115}] [expr {$stripe + 0.115}] [dict get $levels well$k]
        set top [expr {max($top, [lindex [well] 3])}]
    }
    set y [expr {$top + 1.5}]
}

# metal3 channel, one track for each net, each as long as its buses need, with
# vss shields between the picoamp tracks that run from the bottom tap bus to the top.
# A shifter's own mid, well and gate run side by side with no shield: well and gate
# follow mid, so their coupling does not load it, where a shield on each side of a
# midpoint track put about a third of its capacitance to vss (midpoint capacitance
# sets the chain's rectification; see the failures note "Midpoint capacitance")
set channel [expr {$right + 1.5}]
set order {vdd ibias sum trim_drain0 trim_drain1 trim_drain2 trim0 trim1 trim2 control tail up0 up1 up2 vss
    vmid - well0 gate0 - well1 mid1 gate1 - well2 mid2 gate2 - replica_gate - drain -}
set shields {}
set index 0
foreach net $order {
    if {$net eq "-"} {
        lappend shields [expr {$channel + $index}]
    } else {
        set track($net) [expr {$channel + $index}]
    }
    incr index
}
set order [lsearch -all -inline -not -exact $order -]
foreach x $shields {
    via via2 $x $left
    attach vss $left $x
}

# top plate of the capacitor to the drain track on metal4
paint_box metal4 [expr {$cap_x - 0.3}] [expr {$cap_top - 0.3}] [expr {$track(drain) + 0.25}] [expr {$cap_top + 0.3}]
via via3 $track(drain) $cap_top
set reach(drain) [list $cap_top]

set pads {}
dict for {key xs} $buses {
    lassign $key net y
    foreach x $xs {lappend pads [list $net $x $y 0.16]}
    lappend pads [list $net $track($net) $y 0.25]
    lappend reach($net) $y
}
dict for {key xs} $buses {
    lassign $key net y
    set x1 [tcl::mathfunc::min $track($net) {*}$xs]
    set x2 [tcl::mathfunc::max $track($net) {*}$xs]
    paint_box metal2 [expr {$x1 - 0.16}] [expr {$y - 0.16}] [expr {$x2 + 0.16}] [expr {$y + 0.16}]
    via via2 $track($net) $y
    foreach pad $pads {
        lassign $pad other x height half
        if {$other ne $net && $x > $x1 - 0.6 && $x < $x2 + 0.6 && abs($height - $y) < 0.3 + $half} {
            puts "bus clash: $net at $y with $other at $x $height"
        }
    }
}

# ports on the top end of their tracks
set names {trim0 trim\[0\] trim1 trim\[1\] trim2 trim\[2\]}
foreach net $order {
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    paint_box metal3 [expr {$track($net) - 0.25}] [expr {$low - 0.25}] [expr {$track($net) + 0.25}] [expr {$high + 0.25}]

    # buses of one net closer than a via apart share their metal2 at the track
    set levels [lsort -real $reach($net)]
    foreach below [lrange $levels 0 end-1] above [lrange $levels 1 end] {
        if {$above - $below < 1.0} {
            paint_box metal2 [expr {$track($net) - 0.25}] $below [expr {$track($net) + 0.25}] $above
        }
    }

    box [expr {$track($net) - 0.25}]um [expr {$high - 0.25}]um [expr {$track($net) + 0.25}]um [expr {$high + 0.25}]um
    if {$net in {vdd vss ibias vmid trim0 trim1 trim2 mid1 mid2 gate0 gate1 gate2 replica_gate well0 well1 well2}} {
        label [expr {[dict exists $names $net] ? [dict get $names $net] : $net}] c metal3
        port make
    } elseif {$net eq "drain"} {
        label drain c metal3
    }
}

set summit [tcl::mathfunc::max {*}[concat {*}[lmap net $order {set reach($net)}]]]
foreach x $shields {
    paint_box metal3 [expr {$x - 0.25}] [expr {$left - 0.25}] [expr {$x + 0.25}] [expr {$summit + 0.25}]
}

select top cell
puts "cell: [lmap value [box values] {expr {$value / 200.0}}]"
gds write build/layout/replica_bias.gds
quit -noprompt
