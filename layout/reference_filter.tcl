load reference_filter -force
drc off

source [file join [file dirname [info script]] paint.tcl]

draw_cell reference_filter_unit pfet_01v8_lvt {w 0.42 l 20 nf 1 guard 0 botc 0}
draw_cell reference_filter_short nfet_01v8 {w 0.42 l 8 nf 1 guard 0 botc 0}
draw_cell reference_filter_cap cap_mim_m3_1 {w 30 l 30}

# mim block, six columns of two, with the short in the top left place
# The kit's own array pitch is kept. Each unit's bottom plate comes up to a metal4
# strip at its right edge, so the top plates are joined on metal4 between the rows.
set column_pitch 33.06
set row_pitch 31.6
set right [expr {15.93 + 5 * $column_pitch + 15.93}]
set top_row [expr {15.2 + $row_pitch}]
foreach column {0 1 2 3 4 5} {
    set x [expr {15.93 + $column * $column_pitch}]
    foreach row [expr {$column ? {0 1} : {0}}] {
        place reference_filter_cap $x [expr {15.2 + $row * $row_pitch}]
    }
    paint_box metal4 [expr {$x - 15.535}] 30.0 [expr {$x + 14.075}] [expr {$column ? 32.0 : 31.2}]
}
paint_box metal4 0.4 30.8 [expr {$right - 1.9}] 31.2

# bottom plates joined into one vss plane
paint_box metal3 0 0 $right 30.4
paint_box metal3 $column_pitch 30.4 $right [expr {$top_row + 15.2}]

# resistor row, eight units sharing their stripes from vmid at the left to vfilt at the right
set pitch [expr {20 + 0.29}]
set y 64.0
set vfilt_x 193.5
set vmid_x [expr {$vfilt_x - 8 * $pitch}]
for {set k 0} {$k < 8} {incr k} {
    place reference_filter_unit [expr {$vmid_x + ($k + 0.5) * $pitch}] $y
}
paint_box metal1 [expr {$vmid_x + 0.31}] [expr {$y + 0.235}] [expr {$vfilt_x - 0.31}] [expr {$y + 0.465}]
tap n [expr {$vmid_x - 0.145}] [expr {$vfilt_x + 0.145}] [expr {$y - 0.805}]
paint_box nwell [expr {$vmid_x - 0.325}] [expr {$y - 1.13}] [expr {$vfilt_x + 0.325}] [expr {$y + 0.53}]

# vfilt from the last stripe down onto the top plate below it and out to the right edge
set drop [expr {$vfilt_x + 1.3}]
via via1 $vfilt_x [expr {$y - 0.18}]
paint_box metal2 $vfilt_x [expr {$y - 0.34}] $drop [expr {$y - 0.02}]
via via2 $drop [expr {$y - 0.18}]
via via3 $drop [expr {$y - 0.18}]
paint_box metal4 [expr {$drop - 0.25}] [expr {$top_row + 14.0}] [expr {$drop + 0.25}] [expr {$y + 0.07}]
port_label vfilt metal4 [expr {$drop - 0.25}] [expr {$y - 0.43}] $right [expr {$y + 0.07}]

# settle short, vmid stripe left and vfilt stripe right
set short_x 27.2
set short_y [expr {$y - 4}]
place reference_filter_short $short_x $short_y
set short_vmid [expr {$short_x - 4.145}]
set short_vfilt [expr {$short_x + 4.145}]
via via1 $short_vfilt [expr {$short_y - 0.155}]
via via2 $short_vfilt [expr {$short_y - 0.155}]
via via3 $short_vfilt [expr {$short_y - 0.155}]
paint_box metal4 $short_vfilt [expr {$short_y - 0.405}] [expr {$column_pitch + 1.0}] [expr {$short_y + 0.095}]

# substrate tap under the short, into the vss plane on its right
# The via2 stays 0.1 um clear of the next unit's capm (capm.8) and the tap sits low
# enough that the plane keeps 1.2 um from the vfilt via stack (capm.2b).
set substrate [expr {$short_y - 2.0}]
set plane_via [expr {$column_pitch - 0.21}]
tap p [expr {$short_x - 4.29}] [expr {$short_x + 4.29}] $substrate
paint_box metal1 [expr {$short_x + 4.0}] [expr {$substrate - 0.115}] $plane_via [expr {$substrate + 0.115}]
via via1 $plane_via $substrate
via via2 $plane_via $substrate

# vmid from the first stripe to the left edge, with a branch down to the short
via via1 $vmid_x [expr {$y - 0.18}]
via via1 $short_vmid [expr {$short_y - 0.155}]
paint_box metal2 [expr {$short_vmid - 0.16}] [expr {$short_y - 0.155}] [expr {$short_vmid + 0.16}] [expr {$y - 0.18}]
paint_box metal2 0 [expr {$y - 0.34}] $vmid_x [expr {$y - 0.02}]
port_label vmid metal2 0 [expr {$y - 0.34}] 0.5 [expr {$y - 0.02}]

# settle from the short's gate to the left edge
paint_box metal1 0 [expr {$short_y + 0.215}] [expr {$short_x - 3.9}] [expr {$short_y + 0.445}]
port_label settle metal1 0 [expr {$short_y + 0.215}] 0.5 [expr {$short_y + 0.445}]

# gate and well up to the top edge near the vmid end
set edge [expr {$y + 0.9}]
set well_x [expr {$vmid_x + 3}]
set gate_x [expr {$vmid_x + 6}]
via via1 $well_x [expr {$y - 0.805}]
paint_box metal2 [expr {$well_x - 0.16}] [expr {$y - 0.805}] [expr {$well_x + 0.16}] $edge
port_label well metal2 [expr {$well_x - 0.16}] [expr {$edge - 0.4}] [expr {$well_x + 0.16}] $edge
paint_box metal1 [expr {$gate_x - 0.25}] [expr {$y + 0.3}] [expr {$gate_x + 0.25}] $edge
port_label gate metal1 [expr {$gate_x - 0.25}] [expr {$edge - 0.4}] [expr {$gate_x + 0.25}] $edge

port_label vss metal3 0 14.2 0.5 16.2

select top cell
puts "cell: [lmap value [box values] {expr {$value / 200.0}}]"
gds write build/layout/reference_filter.gds
quit -noprompt
