load replica_bias -force
drc off

source [file join [file dirname [info script]] paint.tcl]

# every via onto a metal2 bus, by net and height; the buses are drawn to the channel at the end
set buses {}
proc attach {net y x} {
    global buses
    dict lappend buses [list $net [format %.3f $y]] $x
}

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
# gate tied to the outer stripe instead.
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
    if {$gate eq "diode"} {
        # diode: the middle stripe runs up into the gate bar
        paint_box metal1 [expr {$x - 0.115}] [expr {$y + $width / 2.0 - 0.1}] [expr {$x + 0.115}] $pad
    } else {
        via via1 $last [expr {$pad + 0.06}]
        attach $gate [expr {$pad + 0.06}] $last
    }
}

proc bus_levels {base nets} {
    set levels {}
    foreach net $nets {
        dict set levels $net $base
        set base [expr {$base + 0.6}]
    }
    return $levels
}

# horizontal tap strip with its own bus at its right end
proc tap_strip {type x1 x2 y net} {
    paint_box ${type}subdiff $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    paint_box ${type}subdiffcont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    paint_box locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    paint_box viali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    paint_box metal1 [expr {$x1 + 0.06}] [expr {$y - 0.115}] [expr {$x2 - 0.06}] [expr {$y + 0.115}]
    via via1 [expr {$x2 - 0.4}] $y
    attach $net $y [expr {$x2 - 0.4}]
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

# switches and the control mirror
tap_strip p 0.5 122 0.5 vss
set levels [bus_levels 1.1 {vss gate0 gate1 gate2 control sum trim_drain0 trim_drain1 trim_drain2}]
set bottom 6.35
foreach {x nets width} {8.5 {gate0 vss} 8 26 {gate1 vss} 8 43.5 {control vss} 6 61 {gate2 vss} 8} {
    fingers nfet_01v8 $x [expr {$bottom + $width / 2.0}] $width 16 $nets $levels control
}
foreach k {0 1 2} {
    fingers nfet_01v8 [expr {72.0 + 2 * $k}] [expr {$bottom + 0.6 * $k + 0.21}] 0.42 0.5 \
        [list trim_drain$k sum] $levels trim$k
}

# divider diodes and the series sink, which ends on drain next to the channel
tap_strip p 0.5 122 15.285 vss
set nets {}
for {set k 0} {$k < 10} {incr k} {lappend nets vss sum}
lappend nets vss
for {set k 0} {$k < 7} {incr k} {lappend nets sink$k}
lappend nets drain
fingers nfet_01v8 61 18.035 1 4 $nets [bus_levels 15.885 {vss sum drain}] sum
tap_strip p 0.5 122 19.47 vss

# loop amplifier input pair well, tied to tail
set levels [bus_levels 20.07 {vss tail control vmid drain well0}]
set bottom 23.52
tap_column 1.0 $bottom [expr {$bottom + 10}] tail [dict get $levels tail]
fingers pfet_01v8_lvt 10.285 [expr {$bottom + 5}] 10 4 {tail vss tail vss tail} $levels vmid
fingers pfet_01v8_lvt 21.945 [expr {$bottom + 0.25}] 0.5 4 {control tail} $levels drain
tap_column 24.65 $bottom [expr {$bottom + 10}] tail [dict get $levels tail]
well

# replica unit: two chain units sharing the middle stripe, in a small well of its own
set replica_x 38.7
tap_column 26.6 $bottom [expr {$bottom + 2.25}] well0 [dict get $levels well0]
foreach side {-1 1} {
    device pfet_01v8_lvt [expr {$replica_x + $side * 5.77}] [expr {$bottom + 1.125}] {w 2.25 l 11.25 nf 1 guard 0 botc 0}
}
foreach {net stripe} [list vmid [expr {$replica_x - 11.54}] drain [expr {$replica_x + 11.54}]] {
    set level [dict get $levels $net]
    paint_box metal1 [expr {$stripe - 0.115}] $level [expr {$stripe + 0.115}] [expr {$bottom + 0.1}]
    via via1 $stripe $level
    attach $net $level $stripe
}
set pad [expr {$bottom + 2.25 + 0.32}]
paint_box metal1 [expr {$replica_x - 5.77 - 5.605}] [expr {$pad - 0.115}] [expr {$replica_x + 5.77 + 5.605}] [expr {$pad + 0.115}]
via via1 [expr {$replica_x + 5.77}] [expr {$pad + 0.06}]
attach replica_gate [expr {$pad + 0.06}] [expr {$replica_x + 5.77}]
tap_column 50.8 $bottom [expr {$bottom + 2.25}] well0 [dict get $levels well0]
set replica_well [well]

# loop capacitor, bottom plate dropped onto the substrate tap bus below
set cap_x 60.5
set cap_y 27.6
device cap_mim_m3_1 $cap_x $cap_y {w 15 l 15} metal3
paint_box metal3 [expr {$cap_x - 0.3}] [expr {19.47 - 0.25}] [expr {$cap_x + 0.3}] [expr {$cap_y - 7.5}]
via via2 $cap_x 19.47
attach vss 19.47 $cap_x
set cap_top [expr {$cap_y + 8.3}]
paint_box metal4 [expr {$cap_x - 0.3}] [expr {$cap_y + 7.0}] [expr {$cap_x + 0.3}] [expr {$cap_top + 0.3}]

# current mirror from ibias, all of it W 2 L 4 fingers in one well tied to vdd;
# the trim pairs are spread through the input diodes, with dummies at the row ends
set mirror_x 74.0
set edges {0.5 147.5}
proc pairs {first pattern} {
    set nets [concat $first vdd]
    foreach unit [split $pattern ""] {
        lappend nets [dict get {I ibias 3 sum 2 trim_drain2 1 trim_drain1} $unit] vdd
    }
    return $nets
}
set trims {vdd ibias sum trim_drain2 trim_drain1 trim_drain0}
set y 35.7
foreach {row order dummies} [list \
    tap {} {} \
    {vdd tail vdd tail vdd tail vdd tail vdd control vdd control vdd} {vdd tail control} {} \
    [concat [pairs trim_drain0 III3IIIIIII2III] vdd] $trims right \
    tap {} {} \
    [concat vdd [pairs {} III1IIIIIIII3III] vdd] $trims {left right} \
    [concat vdd [pairs {} III2IIIIIII3III] vdd] $trims {left right} \
    tap {} {} \
    [pairs {} [string repeat I 15]] {vdd up0} {} \
    [pairs {} [string repeat I 15]] {vdd up1} {} \
    tap {} {} \
    [pairs {} [string repeat I 15]] {vdd up2} {} \
    tap {} {} \
] {
    if {$row eq "tap"} {
        tap_strip n {*}$edges $y vdd
        lappend wells [list [expr {[lindex $edges 0] - 0.3}] [expr {$y - 0.325}] [expr {[lindex $edges 1] + 0.3}] [expr {$y + 0.325}]]
        set y [expr {$y + 0.6}]
        continue
    }
    # the shifter sources carry their own output net
    if {[llength $order] == 2} {
        set row [string map [list ibias [lindex $order 1]] $row]
    }
    set levels [bus_levels $y $order]
    set center [expr {$y + 0.6 * [llength $order] - 0.15 + 1.0}]
    fingers pfet_01v8 $mirror_x $center 2 4 $row $levels ibias $dummies
    set y [expr {$center + 1.0 + 0.32 + 0.06 + 0.6}]
}
well

# level shifters, each an up well with MUP and MDOWN beside an output well with MOUT;
# the MUP gates sit 0.6 apart so that their buses pass each other
set base $y
set levels [bus_levels $base {vss up0 well0 gate0 up1 well1 gate1 up2 well2 gate2}]
set bottom [expr {$base + 5.85}]
foreach k {0 1 2} gate {vmid mid1 mid2} {
    set x [expr {48.8 * $k}]
    tap_column [expr {$x + 0.5}] $bottom [expr {$bottom + 8}] up$k [dict get $levels up$k]
    fingers pfet_01v8_lvt [expr {$x + 5.205}] [expr {$bottom + 0.6 * $k + 1.2}] 2.4 8 [list vss up$k] $levels $gate
    fingers pfet_01v8_lvt [expr {$x + 18.475}] [expr {$bottom + 4}] 8 8 [list up$k well$k up$k] $levels diode
    tap_column [expr {$x + 27.47}] $bottom [expr {$bottom + 8}] up$k [dict get $levels up$k]
    well
    tap_column [expr {$x + 29.39}] $bottom [expr {$bottom + 8}] well$k [dict get $levels well$k]
    fingers pfet_01v8_lvt [expr {$x + 38.385}] [expr {$bottom + 4}] 8 8 [list well$k gate$k well$k] $levels diode
    tap_column [expr {$x + 47.38}] $bottom [expr {$bottom + 8}] well$k [dict get $levels well$k]
    well
}

# metal3 channel, one track for each net, each as long as its buses need
set channel 149.5
set order {vss vdd ibias sum trim_drain0 trim_drain1 trim_drain2 trim0 trim1 trim2 control tail vmid
    well0 well1 well2 up0 up1 up2 gate0 gate1 gate2 mid1 mid2 replica_gate drain}
foreach net $order {
    set track($net) [expr {$channel + [lsearch $order $net]}]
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

puts "replica well: $replica_well"
select top cell
puts "cell: [lmap value [box values] {expr {$value / 200.0}}]"
gds write build/layout/replica_bias.gds
quit -noprompt
