# phase margin of the replica loop, broken at the gate of the loop's sense device
source [file join [file dirname [info script]] measure.tcl]

# splits the net of one device pin inside one subcircuit and puts a double
# injection probe across the split; returns the new netlist text
proc split_pin {netlist cell device pin probe} {
    set lines [split $netlist \n]
    set inside 0
    set found 0
    set result {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt" && [lindex $fields 1] eq $cell} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            if {!$found} {
                error "replica_loop: no device $device in $cell"
            }
            lappend result "v$probe ${probe}_load $net dc 0 ac {probe_v}"
            lappend result "i$probe 0 ${probe}_load dc 0 ac {probe_i}"
            set inside 0
        } elseif {$inside && [string equal -nocase $first $device]} {
            set net [lindex $fields $pin]
            set line [join [lreplace $fields $pin $pin ${probe}_load] " "]
            set found 1
        }
        lappend result $line
    }
    if {!$found} {
        error "replica_loop: no subcircuit $cell with device $device"
    }
    join $result \n
}

proc deck {header cells code} {
    set bits [list [expr {$code >> 2 & 1}] [expr {$code >> 1 & 1}] [expr {$code & 1}]]
    return [string map [list @header@ $header @cells@ $cells @b2@ [lindex $bits 0] \
        @b1@ [lindex $bits 1] @b0@ [lindex $bits 2] @code@ $code] {replica loop gain, trim code @code@
.include @header@
.include @cells@
.param probe_v=0 probe_i=0

vsupply vdd 0 {vdd}
ibias_source ibias 0 40n
ribias_shunt ibias 0 1g
vmid_source vmid_drive 0 0.5
rmid vmid_drive vmid 1k
vtrim2 trim2 0 {@b2@*vdd}
vtrim1 trim1 0 {@b1@*vdd}
vtrim0 trim0 0 {@b0@*vdd}
vsettle settle 0 0

* loads as in the channel: the reference filter on gate0, the chain on gate1 and gate2
xreplica vdd 0 ibias vmid trim2 trim1 trim0 settle mid1 mid2 gate0 gate1 gate2 replica_bias
xfilter vmid vfilt gate0 settle 0 reference_filter
xchain1 left n gate1 mid1 pseudo_resistor
xchain2 n right gate2 mid2 pseudo_resistor
vleft left 0 0.5
vright right 0 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam probe_v = 1
reset
ac dec 40 10m 100meg
let x1 = v(xreplica.loop_load)
alterparam probe_v = 0
alterparam probe_i = 1
reset
ac dec 40 10m 100meg
let x1 = ac1.x1
let i2 = -i(v.xreplica.vloop)
wrdata loop_replica_code@code@.txt x1 i2
.endc
.end
}]
}

proc main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "replica_loop: $name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    cd $folder
    set cells [file join $folder cells_probed.spice]
    measure::write_text $cells [split_pin [measure::read_text $::env(SIGNOFF_NETLIST)] replica_bias XMSENSE 2 loop]
    foreach code {4 0 7} {
        set path [file join $folder replica_loop_code$code.sp]
        measure::write_text $path [deck $::env(SIGNOFF_HEADER) $cells $code]
        set log [file join $folder replica_loop_code$code.log]
        if {[catch {exec ngspice -b $path > $log 2>@1}] || [regexp -line {^Error} [measure::read_text $log]]} {
            error "replica_loop: ngspice failed at code $code, see $log"
        }
        set rows [measure::read_table [file join $folder loop_replica_code$code.txt] 5]
        set margin [measure::phase_margin $rows]
        set suffix [expr {$code == 4 ? "" : "_code$code"}]
        puts [format "pm_replica%s_deg = %.4g" $suffix [dict get $margin margin_deg]]
        puts [format "crossing_replica%s_hz = %.4g" $suffix [dict get $margin crossing_hz]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr $message
        exit 1
    }
}
