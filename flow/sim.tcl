set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow pool.tcl]
source [file join $root benches measure.tcl]

namespace eval sim {
    variable folder build/sim
    variable slots 4
    variable cores 2
}

# benches that a configuration or its include judges with a row
proc sim::judged_benches {path} {
    set text [measure::read_text $path]
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> include]} {
        append text \n [measure::read_text $include]
    }
    set benches {}
    foreach {match bench} [regexp -all -inline -line {^figure\s*=\s*"([^".]+)\.} $text] {
        if {$bench ni $benches} {
            lappend benches $bench
        }
    }
    return $benches
}

# reads what one signoff sim printed; a row line is "row NAME, VERDICT ...",
# a figure line "BENCH CORNER[ where]: name=value, ..."
proc sim::tally {bench corner output status judged} {
    set result [dict create met 0 missed 0 measured 0 figures 0 failure ""]
    foreach line [split $output \n] {
        if {[string match "row *" $line]} {
            if {![regexp {^row \S+, (met|missed|measured)\M} $line -> verdict]} {
                dict set result failure "unread row line: $line"
                return $result
            }
            dict incr result $verdict
        } elseif {[regexp "^$bench $corner\\M\[^:\]*: \\S+=" $line]} {
            dict incr result figures
        }
    }
    set rows [expr {[dict get $result met] + [dict get $result missed] + [dict get $result measured]}]

    # signoff exits with 1 for a missed row as well as for a run that failed
    set first [lindex [lsearch -all -inline -not -exact [split $output \n] ""] 0]
    if {$status > 1 || ($status == 1 && [dict get $result missed] == 0)} {
        dict set result failure "exit $status: $first"
    } elseif {$judged && $rows == 0} {
        dict set result failure "no row printed"
    } elseif {!$judged && [dict get $result figures] == 0} {
        dict set result failure "no figure printed"
    }
    return $result
}

proc sim::report {key output status} {
    variable corner
    variable judged
    variable totals
    variable failed
    variable folder
    set bench $key

    set result [tally $bench $corner $output $status [expr {$bench in $judged}]]
    foreach name {met missed measured} {
        dict incr totals $name [dict get $result $name]
    }
    file mkdir [file join $folder $bench]
    measure::write_text [file join $folder $bench sim.log] $output

    puts "== $bench"
    foreach line [split $output \n] {
        if {[regexp {^(\S+ \S+[^:]*:|row )} $line]} {
            puts "   $line"
        }
    }
    if {[dict get $result failure] ne ""} {
        lappend failed $bench
        puts "   FAILED: [dict get $result failure]"
    }
}

proc sim::main {config at samples benches} {
    variable folder
    variable slots
    variable cores
    variable corner $at
    variable judged [judged_benches $config]
    variable totals [dict create met 0 missed 0 measured 0]
    variable failed {}

    if {![string is integer -strict $samples] || $samples < 0} {
        error "samples must be a whole number, not $samples"
    }
    set jobs {}
    foreach bench $benches {
        set out [file join $folder $bench]
        file delete -force $out
        lappend jobs $bench [list signoff sim -j $cores $config $bench --corner $corner --samples $samples --out $out]
    }
    pool::run $jobs $slots sim::report

    set line "sim at $corner"
    if {$samples > 0} {
        append line " with $samples samples"
    }
    append line ": [dict get $totals met] rows met, [dict get $totals missed] missed"
    if {[dict get $totals measured]} {
        append line ", [dict get $totals measured] recorded with no limit"
    }
    append line ", [llength $failed] of [llength $benches] benches failed"
    if {[llength $failed]} {
        append line " ([join $failed {, }])"
    }
    append line "; logs in $folder/BENCH/"
    puts $line
    return [expr {[dict get $totals missed] == 0 && [llength $failed] == 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv config corner samples
    set benches [lrange $argv 3 end]
    if {$config eq "" || $corner eq "" || [llength $benches] == 0} {
        puts stderr "usage: tclsh flow/sim.tcl CONFIG CORNER SAMPLES BENCH ..."
        exit 2
    }
    cd $root
    if {[catch {sim::main $config $corner $samples $benches} passed]} {
        puts stderr "sim: $passed"
        exit 2
    }
    exit [expr {!$passed}]
}
