gds readonly true
foreach cell {input_network ota pseudo_resistor replica_bias reference_filter bias_tree midrail_buffer settle_switch} {
    gds read build/layout/$cell.gds
}
load saitrak -force
drc off

source [file join [file dirname [info script]] paint.tcl]

# placements: orientation and origin of each instance
set placements {
    input     {input_network {} 5.93 7.375}
    ota       {ota 270 405.8 -31.625}
    chain1    {pseudo_resistor {} 138.0 116.2}
    chain2    {pseudo_resistor {} 211.0 116.2}
    replica   {replica_bias v 0.0 291.35}
    filter    {reference_filter v 202.0 192.9}
    settle    {settle_switch v 125.0 -3.0}
    bias      {bias_tree {} 235.0 196.0}
    buffer    {midrail_buffer {} 202.0 239.5}
}
dict for {name placement} $placements {
    lassign $placement cell orientation x y
    place $cell $x $y $orientation
}

# a point of an instance's own drawing in the top cell's um
proc at {name x y} {
    global placements
    lassign [dict get $placements $name] cell orientation ox oy
    switch -- $orientation {
        {} {list [expr {$ox + $x}] [expr {$oy + $y}]}
        v {list [expr {$ox + $x}] [expr {$oy - $y}]}
        270 {list [expr {$ox - $y}] [expr {$oy + $x}]}
    }
}

# the centre of an instance's port label, in the top cell's um
proc terminal {name net} {
    global placements
    set cell [lindex [dict get $placements $name] 0]
    load $cell
    box 0um 0um 1um 1um
    set scale [lindex [box values] 2]
    findlabel $net
    lassign [box values] x1 y1 x2 y2
    load saitrak
    at $name [expr {($x1 + $x2) / 2.0 / $scale}] [expr {($y1 + $y2) / 2.0 / $scale}]
}

# manhattan path of one metal through the given points
proc path {layer half points} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# vias from one metal up to another at x y
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 4} {
            paint_box metal4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
            paint_box metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
            paint_box via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
        } else {
            via via$level $x $y
        }
    }
}

# x: from the array's three exits to the OTA, the chain and the settle switch; the
# exits on the bottom and top edges are fixed by input_network.tcl's geometry
lassign [terminal ota inn] inn_x inn_y
path metal4 0.25 [list 220.7 $inn_y [expr {$inn_x - 0.25}] $inn_y]
via via3 [expr {$inn_x - 0.25}] $inn_y
paint_box metal4 195.08 -1.25 195.895 -0.2
via via3 195.5 -1.0
paint_box metal3 195.25 -3.25 195.75 -0.75
paint_box metal4 116.72 106.9 117.535 108.75
via via3 117.13 108.5
paint_box metal3 116.88 108.25 117.38 110.3

# out: the array and the OTA joined across the gap between them, then down to the
# settle switch (crossing x once) and up to the chain's far end
lassign [terminal ota out] out_x out_y
paint_box metal3 220.5 48.6 224.0 49.6
path metal3 0.2 [list 224.0 $out_y $out_x $out_y]
path metal3 0.25 {222.8 -2.0 222.8 104.0}
path metal3 0.25 {222.8 -2.0 197.5 -2.0 197.5 -3.25}
path metal3 0.25 {222.8 104.0 231.65 104.0 231.65 110.3}

# the settle switch's vss track carried on up between x and out
paint_box metal3 196.25 -3.25 196.75 -0.3

# n between the two pairs, on their midpoint MIMs' bottom plates
paint_box metal3 161.0 110.5 188.0 113.5

# replica tracks carried on down out of the replica bias's bottom edge
foreach {net level} {vss 121.0 vmid 119.0 well0 127.65 gate0 127.0 well1 125.0 mid1 120.0 gate1 122.5
        well2 125.0 mid2 120.0 gate2 122.5 replica_gate 127.0} {
    lassign [terminal replica $net] x y
    path metal3 0.25 [list $x $y $x $level]
    if {$net ne "vmid"} {
        via via2 $x $level
    }
}
foreach x {183 186 190 194} {
    path metal3 0.25 [list $x 129.9 $x 121.0]
}

# chain nets fanned out between vss shields
foreach y {121.25 123.75 126.25} {
    path metal2 0.25 [list 124.0 $y 226.0 $y]
    foreach x {181 183 186 190 194} {
        via via2 $x $y
    }
}
foreach {pair level from to} {chain1 120.0 188 138 chain2 120.0 192 211} {
    path metal2 0.16 [list $from $level $to $level]
    lassign [terminal $pair mid] x y
    path metal2 0.16 [list $to $level $to $y]
}
foreach {pair net level from to} {chain1 gate 122.5 189 148 chain2 gate 122.5 193 221
        chain1 well 125.0 187 128 chain2 well 125.0 191 201} {
    path metal2 0.16 [list $from $level $to $level]
    via via2 $to $level
    lassign [terminal $pair $net] x y
    path metal3 0.25 [list $to $level $to $y]
    via via2 $to $y
    via via1 $to $y
}
foreach pair {chain1 chain2} {
    lassign [terminal $pair vss] x y
    path metal3 0.25 [list $x $y $x 121.25]
    via via2 $x 121.25
}

# reference filter: gate, well and vmid from the replica's tracks
lassign [terminal filter well] well_x well_y
lassign [terminal filter gate] gate_x gate_y
path metal2 0.16 [list 184.0 127.65 $well_x 127.65 $well_x $well_y]
path metal2 0.16 [list 185.0 127.0 $gate_x 127.0 $gate_x $gate_y]
via via1 $gate_x $gate_y
lassign [terminal filter vmid] x y
path metal4 0.25 {182.0 119.0 199.0 119.0}
via via3 182.0 119.0
via via3 199.0 119.0
path metal3 0.25 [list 199.0 119.0 199.0 $y]
via via2 199.0 $y
path metal2 0.16 [list 199.0 $y $x $y]

# vfilt down the OTA's far end to its non-inverting input
lassign [terminal filter vfilt] x y
lassign [terminal ota inp] inp_x inp_y
set far [expr {$inp_x + 188.5}]
path metal4 0.25 [list [expr {$x + 1.0}] $y 416.5 $y 416.5 $inp_y [expr {$far - 0.25}] $inp_y]
via via3 [expr {$far - 0.25}] $inp_y

# rings, vss outside vdd, both on metal4; connections to the outer one pass under the inner on metal3
proc frame {x1 y1 x2 y2} {
    paint_box metal4 $x1 $y1 [expr {$x1 + 3.0}] $y2
    paint_box metal4 [expr {$x2 - 3.0}] $y1 $x2 $y2
    paint_box metal4 $x1 $y1 $x2 [expr {$y1 + 3.0}]
    paint_box metal4 $x1 [expr {$y2 - 3.0}] $x2 $y2
}
frame -8.0 -78.0 430.0 307.0
frame -12.5 -82.5 434.5 311.5

# metal3 from a cell's port to the middle of a ring's side
proc to_ring {net x y side} {
    set end [dict get {top {vdd 305.5 vss 310.0} bottom {vdd -76.5 vss -81.0}
        right {vdd 428.5 vss 433.0} left {vdd -6.5 vss -11.0}} $side $net]
    if {$side in {top bottom}} {
        path metal3 0.25 [list $x $y $x $end]
        via via3 $x $end
    } else {
        path metal3 0.2 [list $x $y $end $y]
        via via3 $end $y
    }
}

# OTA's far end: supplies, bias and out
lassign [terminal ota vdd] x y
to_ring vdd [expr {$x + 188.5}] $y right
lassign [terminal ota vss] x y
to_ring vss [expr {$x + 188.5}] $y right
lassign [terminal ota ibias] x ibias_y
set ibias_x [expr {$x + 188.5}]
lassign [terminal bias ota] x y
path metal3 0.25 [list $x $y $x 238.5]
via via3 $x 238.5
path metal4 0.25 [list $x 238.5 415.0 238.5]
via via3 415.0 238.5
path metal3 0.25 [list 415.0 238.5 415.0 $ibias_y]
path metal3 0.2 [list 415.0 $ibias_y [expr {$ibias_x - 0.2}] $ibias_y]
set out_far [expr {$out_x + 188.5}]
via via2 [expr {$out_far - 0.25}] $out_y
port_label out metal2 [expr {$out_far - 0.25}] [expr {$out_y - 0.16}] 434.5 [expr {$out_y + 0.16}]

# bias tree and midrail buffer: supplies up to the rings and their inputs to pins
foreach {name net pin_net} {bias iref iref buffer inp vref} {
    foreach supply {vdd vss} {
        lassign [terminal $name $supply] x y
        to_ring $supply $x $y top
    }
    lassign [terminal $name $net] x y
    port_label $pin_net metal3 [expr {$x - 0.25}] $y [expr {$x + 0.25}] 311.5
}

# the buffer's bias across on metal4 and the replica's over the top on metal5
lassign [terminal bias buffer] x y
lassign [terminal buffer ibias] bx by
path metal3 0.25 [list $x $y $x 296.0]
via via3 $x 296.0
path metal4 0.25 [list $x 296.0 $bx 296.0]
via via3 $bx 296.0
path metal3 0.25 [list $bx 296.0 $bx $by]
lassign [terminal bias replica] x y
lassign [terminal replica ibias] rx ry
path metal3 0.25 [list $x $y $x 297.9]
stack $x 297.9 3 5
path metal5 0.8 [list $x 297.9 $rx 297.9]
stack $rx 297.9 3 5

# vmid joined from the buffer's out and inn to the replica's vmid track
lassign [terminal buffer out] x y
set junction [expr {$x + 0.5}]
paint_box metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 1.25}] [expr {$y + 0.6}]
via via3 $junction [expr {$y + 0.6}]
path metal4 0.25 [list $junction [expr {$y + 0.6}] $junction 295.5 182.0 295.5]
via via3 182.0 295.5

# replica bias: its tracks carried on from their far ends up out of the top edge
foreach {net y} {vdd 305.5 ibias 297.9 vss 310.0 vmid 295.5} {
    lassign [terminal replica $net] x -
    set bottom [dict get {vdd 244.3 ibias 239.7 vss 291.0 vmid 258.2} $net]
    path metal3 0.25 [list $x $bottom $x $y]
}
via via3 167.0 305.5
via via3 181.0 310.0
foreach net {trim\[0\] trim\[1\] trim\[2\]} {
    lassign [terminal replica $net] x y
    port_label $net metal3 [expr {$x - 0.25}] $y [expr {$x + 0.25}] 311.5
}

# reference filter's vss to the bias tree's vss track above it
path metal3 0.25 {398.5 192.6 398.5 194.3 408.72 194.3 408.72 195.8}

# settle from its pin down the gap beside the reference filter, and round the
# far side to the settle switch
lassign [terminal filter settle] fx fy
path metal3 0.2 [list 200.0 313.5 200.0 $fy]
via via2 200.0 $fy
via via1 200.0 $fy
path metal1 0.115 [list 200.0 $fy $fx $fy]
stack 200.0 313.5 3 5
lassign [terminal settle settle] sx sy
path metal5 0.8 [list 200.0 313.5 424.2 313.5 424.2 -69.5 $sx -69.5]
stack $sx -69.5 3 5
path metal3 0.25 [list $sx -69.5 $sx $sy]
port_label settle metal5 199.2 312.7 201.0 314.3

# vmid from the buffer round the far side to the settle switch
lassign [terminal settle vmid] sx sy
path metal4 0.25 [list $junction 295.5 $junction 301.1]
stack $junction 301.1 4 5
path metal5 0.8 [list $junction 301.1 421.0 301.1 421.0 -66.0 $sx -66.0]
stack $sx -66.0 3 5
path metal3 0.25 [list $sx -66.0 $sx $sy]

# settle switch, array and chain supplies
lassign [terminal settle vdd] x y
to_ring vdd $x $y bottom
lassign [terminal settle vss] x y
to_ring vss $x $y bottom
lassign [terminal input vss] x y
via via1 1.0 $y
via via2 1.0 $y
to_ring vss 1.0 $y left

# in
lassign [terminal input in] x y
port_label in metal3 -12.5 [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]

# supply pins on the rings
port_label vdd metal4 -8.0 100.0 -5.0 103.0
port_label vss metal4 -12.5 100.0 -9.5 103.0

box 0um 0um 1um 1um
set scale [lindex [box values] 2]
select top cell
puts "cell: [lmap value [box values] {expr {$value / $scale}}]"
gds write build/layout/saitrak.gds
quit -noprompt
