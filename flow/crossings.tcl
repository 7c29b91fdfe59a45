set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow pool.tcl]
cd $root

set config flow/crossings.toml
set folder build/crossings
set slots 2

# benches and corners from the configuration's own entries
set handle [open $config r]
set text [read $handle]
close $handle
set benches {}
foreach {match name} [regexp -all -inline {\[\[bench\]\]\s*\nname\s*=\s*"([^"]+)"} $text] {
    lappend benches $name
}
set corners {}
foreach {match name} [regexp -all -inline {\[\[corner\]\]\s*\nname\s*=\s*"([^"]+)"} $text] {
    lappend corners $name
}
if {[llength $benches] == 0 || [llength $corners] == 0} {
    puts stderr "crossings: no benches or corners in $config"
    exit 1
}

file mkdir $folder
set queue {}
foreach bench $benches {
    foreach corner $corners {
        lappend queue [list $bench $corner]
    }
}

set labels {}
set figures [dict create]
set rows [dict create]
set failures [dict create]

# a figure line reads "BENCH CORNER[ mismatch]: name=value, name=value"
proc record {bench corner output status} {
    global labels figures rows failures
    set figured 0
    set missed 0
    set broken 0
    foreach line [split $output \n] {
        if {[regexp {^row \S+, (met|missed)} $line -> verdict]} {
            dict lappend rows "$bench $corner" $line
            if {$verdict eq "missed"} {
                set missed 1
            }
        } elseif {[regexp "^$bench $corner\\M(\[^:\]*): (.*)$" $line -> suffix body]} {
            set items [regexp -all -inline {[^,\s=]+=(?:[^,(]|\([^)]*\))+} $body]
            set rebuilt [join [lmap item $items {string trim $item}] ", "]
            if {[llength $items] == 0 || $rebuilt ne [string trim $body]} {
                dict lappend failures "$bench $corner" $body
                set broken 1
                continue
            }
            set label $bench$suffix
            if {$label ni $labels} {
                lappend labels $label
            }
            foreach item $items {
                regexp {^([^=]+)=(.*)$} [string trim $item] -> name value
                dict set figures $label $name $corner $value
            }
            set figured 1
        }
    }
    # signoff exits with 1 for a missed row as well as for a failed run
    if {$broken} {
        return
    }
    set first [lindex [lsearch -all -inline -not -exact [split $output \n] ""] 0]
    if {$status > 1 || ($status == 1 && !$missed)} {
        dict lappend failures "$bench $corner" "exit $status: $first"
    } elseif {!$figured} {
        dict lappend failures "$bench $corner" "no figures"
    }
}

proc report {run output status} {
    lassign $run bench corner
    puts "== $bench $corner"
    foreach line [split $output \n] {
        if {[string trim $line] ne ""} {
            puts "   $line"
        }
    }
    record $bench $corner $output $status
}

set jobs {}
foreach run $queue {
    lassign $run bench corner
    lappend jobs $run [list signoff sim -j 1 $config $bench --corner $corner --out [file join $folder ${bench}_$corner]]
}
pool::run $jobs $slots report

# figures by corner, then the row verdicts and the runs that failed
set widths [list [string length figure]]
foreach corner $corners {
    lappend widths [string length $corner]
}
set ordered {}
foreach bench $benches {
    foreach label $labels {
        if {$label eq $bench || [string match "$bench *" $label]} {
            lappend ordered $label
        }
    }
}
set table {}
foreach label $ordered {
    foreach name [dict keys [dict get $figures $label]] {
        set line [list "$label.$name"]
        foreach corner $corners {
            if {[dict exists $figures $label $name $corner]} {
                lappend line [dict get $figures $label $name $corner]
            } else {
                lappend line -
            }
        }
        lappend table $line
        set index 0
        foreach cell $line {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
}

set report [open [file join $folder crossings.txt] w]
set header [list figure {*}$corners]
foreach line [list $header {*}$table] {
    set cells {}
    foreach cell $line width $widths {
        lappend cells [format %-*s $width $cell]
    }
    puts $report [string trimright [join $cells "  "]]
}
puts $report ""
puts $report "rows"
foreach run $queue {
    if {[dict exists $rows $run]} {
        foreach row [dict get $rows $run] {
            puts $report "  $row ([lindex $run 0])"
        }
    }
}
puts $report ""
puts $report "failed runs"
foreach run $queue {
    if {[dict exists $failures $run]} {
        foreach failure [dict get $failures $run] {
            puts $report "  $run: $failure"
        }
    }
}
if {[dict size $failures] == 0} {
    puts $report "  none"
}
close $report

puts "crossings: [llength $queue] runs, [dict size $failures] failed; see $folder/crossings.txt"
if {[dict size $failures]} {
    exit 1
}
