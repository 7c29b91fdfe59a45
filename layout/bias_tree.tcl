load bias_tree -force
drc off

source [file join [file dirname [info script]] paint.tcl]

# the kit draws at the origin, so each device is drawn once in its own cell
# and placed by the middle of its diffusion
proc unit {kind width length x y} {
    global middle
    set cell bias_tree_${kind}_[string map {. p} $width]_[string map {. p} $length]
    if {![info exists middle($cell)]} {
        load $cell -force
        box values 0 0 0 0
        sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
            [list w $width l $length nf 1 guard 0 botc 0]]
        # select bbox answers in internal units of 5 nm
        box values -1000000 -1000000 1000000 1000000
        select area pdiff,ndiff
        lassign [select bbox] x1 y1 x2 y2
        set middle($cell) [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
        select clear
        load bias_tree
    }
    lassign $middle($cell) dx dy
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum [expr {$x - $dx}]] [format %.3fum [expr {$y - $dy}]]
}

# one row of single-finger units, the tops of their diffusions at top
# A strip is {kind width length nets}, whose units share the stripes between them,
# and strips are split by a gap in the diffusion. The first and last units are
# dummies with the gate on their outer stripe, which must be on supply.
proc unit_row {x top strips levels supply tap gate} {
    set gap 0.8
    set stripes {}
    set units {}
    foreach strip $strips {
        lassign $strip kind width length nets
        set pitch [expr {$length + 0.29}]
        if {[llength $stripes]} {
            set x [expr {$x + $gap - $pitch}]
        } else {
            set x [expr {$x - $pitch}]
        }
        set bottom [expr {$top - $width}]
        set k 0
        foreach net $nets {
            set x [expr {$x + $pitch}]
            lappend stripes [list $x $net $bottom]
            if {$k > 0} {
                set center [expr {$x - $pitch / 2.0}]
                unit $kind $width $length $center [expr {$top - $width / 2.0}]
                lappend units [list $center [expr {($length - 0.04) / 2.0}]]
            }
            incr k
        }
    }
    set type [expr {[string match p* $kind] ? "n" : "p"}]
    set pad [expr {$top + ($type eq "n" ? 0.32 : 0.275)}]

    # gate bar and dummies
    lassign [lindex $units 1] first half
    set left [expr {$first - $half}]
    lassign [lindex $units end-1] last half
    paint_box metal1 $left [expr {$pad - 0.115}] [expr {$last + $half}] [expr {$pad + 0.115}]
    via via1 $last [expr {$pad + 0.06}]
    attach $gate [expr {$pad + 0.06}] $last
    foreach dummy [list [lindex $units 0] [lindex $units end]] outer [list [lindex $stripes 0 0] [lindex $stripes end 0]] {
        set center [lindex $dummy 0]
        paint_box metal1 [expr {$outer - 0.115}] [expr {$top - 0.1}] [expr {$outer + 0.115}] [expr {$pad + 0.115}]
        paint_box metal1 [expr {min($outer, $center) - 0.115}] [expr {$pad - 0.115}] [expr {max($outer, $center) + 0.115}] [expr {$pad + 0.115}]
    }

    # stripes to their buses or the tap
    foreach stripe $stripes {
        lassign $stripe x net bottom
        if {$net eq $supply} {
            paint_box metal1 [expr {$x - 0.115}] $tap [expr {$x + 0.115}] [expr {$bottom + 0.1}]
        } elseif {[dict exists $levels $net]} {
            set level [dict get $levels $net]
            if {$level < $bottom + 0.26} {
                paint_box metal1 [expr {$x - 0.115}] $level [expr {$x + 0.115}] [expr {$bottom + 0.1}]
            }
            via via1 $x $level
            attach $net $level $x
        } else {
            error "stripe on $net has no bus"
        }
    }
    tap_to_bus $type [expr {[lindex $stripes 0 0] - 0.3}] [expr {[lindex $stripes end 0] + 1.0}] $tap $supply
    return [list [expr {[lindex $stripes 0 0] - 0.3}] [expr {[lindex $stripes end 0] + 1.0}]]
}

set x 0.5

# mirror array, seven rows of six units between two dummies, in pairs sharing a source
# The pattern is point-symmetric about the array's center except for the middle row's
# third and fourth units (A and R), so every group's centroid sits within a tenth of a
# unit of the center.
# A is the ota's sink (25 units), B the buffer's (10), C the replica's (2) and R the
# reference diode (5).
set sinks {A sink_ota B sink_buffer C sink_replica R sink_reference}
set pattern {
    {A B A A R A}
    {A A B C A A}
    {B A R A B A}
    {A B A R B A}
    {A B A R A B}
    {A A C B A A}
    {A R A A B A}
}
# The row pitch is set by the via2 pad of the gate bus against the next row's tap bus.
set mirror {nfet_01v8 2.5 20}
set row_pitch 3.9
set y 0.0
foreach groups $pattern {
    set drains [lmap group $groups {dict get $sinks $group}]
    set strips [list \
        [concat $mirror [list [list vss vss [lindex $drains 0]]]] \
        [concat $mirror [list [list [lindex $drains 1] vss [lindex $drains 2]]]] \
        [concat $mirror [list [list [lindex $drains 3] vss [lindex $drains 4]]]] \
        [concat $mirror [list [list [lindex $drains 5] vss vss]]]]
    set top [expr {$y + 2.945}]
    set center [expr {$top - 1.25}]
    set levels [list sink_reference [expr {$center - 0.9}] sink_ota [expr {$center - 0.3}] \
        sink_buffer [expr {$center + 0.3}] sink_replica [expr {$center + 0.9}]]
    set extent [unit_row $x $top $strips $levels vss $y reference]
    set y [expr {$y + $row_pitch}]
}

# cascodes by group, with the cascode diode MN0 at the right end
# Its diffusion is aligned with the cascodes' tops, so that the gate bar reaches it.
set cascode {nfet_01v8_lvt 1 1}
proc alternate {drain source units} {
    set nets [list $drain]
    for {set k 0} {$k < $units} {incr k} {
        lappend nets [expr {$k % 2 ? $drain : $source}]
    }
    return $nets
}
set strips [list \
    [concat $cascode [list {vss vss}]] \
    [concat $cascode [list [alternate reference sink_reference 5]]] \
    [concat $cascode [list [alternate ota sink_ota 25]]] \
    [concat $cascode [list [alternate buffer sink_buffer 10]]] \
    [concat $cascode [list [alternate replica sink_replica 2]]] \
    {nfet_01v8 0.42 16 {cascode vss}} \
    [concat $cascode [list {vss vss}]]]
set levels {}
set level $y
foreach net {cascode reference sink_reference ota sink_ota buffer sink_buffer replica sink_replica} {
    set level [expr {$level + 0.6}]
    lappend levels $net $level
}
set top [expr {$level + 0.45 + 1}]
unit_row $x $top $strips $levels vss $y cascode

# pfets in one well, MP1 in the middle of the diode's five units and MP2 beside it
# Seven units between two dummies on vdd cannot share every stripe, so the
# diffusion is split twice.
set tap [expr {$top + 0.95}]
set top [expr {$tap + 0.45 + 4}]
set center [expr {$top - 2}]
set pfet {pfet_01v8 4 16}
set strips [list \
    [concat $pfet [list {vdd vdd iref vdd cascode}]] \
    [concat $pfet [list {reference vdd iref}]] \
    [concat $pfet [list {vdd iref vdd vdd}]]]
set levels [list cascode [expr {$center - 0.6}] reference $center iref [expr {$center + 0.6}]]
lassign [unit_row $x $top $strips $levels vdd $tap iref] x1 x2
paint_box nwell [expr {$x1 - 0.18}] [expr {$tap - 0.325}] [expr {$x2 + 0.18}] [expr {$top + 0.5}]
set summit [expr {$top + 0.7}]

# metal3 channel, one track for each net
set channel [expr {[lindex $extent 1] + 1.5}]
set order {reference sink_reference sink_ota sink_buffer sink_replica cascode vss vdd iref ota buffer replica}
foreach net $order {
    set track($net) [expr {$channel + [lsearch $order $net]}]
}
dict for {key xs} $buses {
    lassign $key net y
    paint_box metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.16}] [expr {$track($net) + 0.16}] [expr {$y + 0.16}]
    via via2 $track($net) $y
    lappend reach($net) $y
}

# ports at the top edge
foreach net $order {
    set low [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.25}]
    set high [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.25}]
    if {$net in {vdd vss iref ota buffer replica}} {
        set high $summit
    }
    paint_box metal3 [expr {$track($net) - 0.25}] $low [expr {$track($net) + 0.25}] $high
    if {$high == $summit} {
        port_label $net metal3 [expr {$track($net) - 0.25}] [expr {$high - 0.5}] [expr {$track($net) + 0.25}] $high
    }
}

select top cell
puts "cell: [lmap value [box values] {expr {$value / 200.0}}]"
gds write build/layout/bias_tree.gds
quit -noprompt
