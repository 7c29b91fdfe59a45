# splits the supply current of the last sign-off run between the blocks
#   tclsh flow/supply_split.tcl build/signoff/saitrak/spec/supply OUTDIR
# Each corner's supply deck is copied with a 0 V ammeter in the vdd pin of
# every block of saitrak_core and run again, so the figures are those of the
# same netlist, corner and temperature as the supply row.

source [file join [file dirname [file normalize [info script]]] .. benches measure.tcl]

lassign $argv runs out
if {$runs eq "" || $out eq ""} {
    puts stderr "usage: supply_split.tcl SUPPLY_RUNS OUTDIR"
    exit 2
}
set blocks {ota buffer replica bias settle}

proc metered {deck} {
    global blocks
    set lines {}
    set found {}
    foreach line [split $deck \n] {
        if {[regexp {^(x(ota|buffer|replica|bias|settle)) (.*)$} $line -> instance block rest]} {
            set pins [split $rest " "]
            set position [lsearch -exact $pins vdd]
            if {$position < 0} {
                error "no vdd pin on $instance"
            }
            set line "$instance [join [lreplace $pins $position $position vdd_$block] { }]"
            lappend found $block
        }
        if {$line eq ".ends saitrak_core"} {
            foreach block $blocks {
                lappend lines "vammeter_$block vdd vdd_$block 0"
            }
        }
        if {$line eq ".control"} {
            break
        }
        lappend lines $line
    }
    if {[lsort $found] ne [lsort $blocks]} {
        error "blocks found: $found"
    }
    lappend lines .control "set num_threads=1" "tran 10u 10m"
    foreach block $blocks {
        lappend lines "meas tran i_${block} avg i(v.xdut.xcore.vammeter_$block) from=5m to=10m"
    }
    lappend lines "meas tran i_total avg i(vsupply) from=5m to=10m" .endc .end
    return [join $lines \n]
}

file mkdir $out
set table {}
foreach folder [lsort [glob -type d -directory $runs *]] {
    set corner [file tail $folder]
    set work [file join $out $corner]
    file mkdir $work
    file copy -force [file join $folder cells.spice] $work
    set deck [measure::read_text [file join $folder run.sp]]
    set handle [open [file join $work run.sp] w]
    puts $handle [metered $deck]
    close $handle
    # ngspice writes bsim4v5.out where it runs, and exits non-zero on warnings
    # too, so it runs in the work folder and the figures decide
    set here [pwd]
    cd $work
    catch {exec ngspice -b run.sp > run.log 2>@1}
    cd $here
    set log [measure::read_text [file join $work run.log]]
    set row [list $corner]
    foreach name [concat $blocks total] {
        if {![regexp -line "^i_$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            puts stderr "$corner: no figure i_$name, see [file join $work run.log]"
            exit 1
        }
        lappend row [format %.3f [expr {abs($value) * 1e6}]]
    }
    lappend table $row
}

puts [format "%-28s %8s %8s %8s %8s %8s %8s" corner ota buffer replica bias settle total]
foreach row $table {
    puts [format "%-28s %8s %8s %8s %8s %8s %8s" {*}$row]
}
