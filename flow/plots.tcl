set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow pool.tcl]
source [file join $root flow runs.tcl]
cd $root

set config flow/plots.toml
set folder build/plots
set slots 2
set temperatures {0 10 20 30 40 50 60 70}

set plots $argv
if {[llength $plots] == 0 || [llength [lsearch -all -inline -not -regexp $plots {^(response|corner_temperature)$}]]} {
    puts stderr "usage: tclsh flow/plots.tcl response|corner_temperature ..."
    exit 1
}

if {[catch {runs::corners signoff/saitrak.limits.toml} supplies]} {
    puts stderr "plots: $supplies"
    exit 1
}
set corners [dict keys $supplies]

# one corner for each process, at its own supply
set processes {tt tt ss ss_cold ff ff_cold}
foreach corner [dict values $processes] {
    if {$corner ni $corners} {
        puts stderr "plots: no corner $corner in signoff/saitrak.limits.toml"
        exit 1
    }
}

file mkdir $folder
set figures [dict create]
set failures [dict create]

proc run_folder {bench corner} {
    global folder
    file join $folder runs ${bench}_$corner
}

proc report {key output status} {
    global figures failures
    lassign $key bench corner
    set found [runs::by_temperature $output $bench $corner]
    dict for {temp values} $found {
        dict set figures [list $bench $corner $temp] $values
    }
    if {[dict size $found] == 0} {
        dict set failures $key "no figures (exit $status): [runs::first_line $output]"
    } elseif {![runs::extracted [run_folder $bench $corner] $bench]} {
        dict set failures $key "the drawn cells were not simulated from their extraction"
    }
    puts "plots: $bench $corner [expr {[dict exists $failures $key] ? [dict get $failures $key] : "done"}]"
}

proc job {bench corner args} {
    global config
    set out [run_folder $bench $corner]
    file delete -force $out
    set command [list signoff sim -j 1 $config $bench --corner $corner --samples 0 --out $out {*}$args]
    list [list $bench $corner] $command
}

proc figure {bench corner temp name} {
    global figures
    if {[dict exists $figures [list $bench $corner $temp] $name]} {
        return [dict get $figures [list $bench $corner $temp] $name]
    }
    return nan
}

proc finish {} {
    global failures
    if {[dict size $failures]} {
        dict for {key message} $failures {
            puts stderr "plots: $key failed: $message"
        }
        exit 1
    }
}

# gain against frequency at every corner
proc run_response {} {
    global corners slots folder
    set jobs {}
    foreach corner $corners {
        lappend jobs {*}[job response $corner]
    }
    pool::run $jobs $slots report
    finish

    set handle [open [file join $folder response.txt] w]
    puts $handle "# made by flow/plots.tcl (make plots), benches/plots/response.sp on the extracted cells"
    puts $handle "# corner frequency_hz gain_db"
    foreach corner $corners {
        set data [glob -nocomplain [file join [run_folder response $corner] spec response * response.txt]]
        if {[llength $data] != 1} {
            puts stderr "plots: no response.txt in [run_folder response $corner]"
            exit 1
        }
        foreach line [split [measure::read_text [lindex $data 0]] \n] {
            if {[llength $line] == 2} {
                puts $handle [format "%s %.6e %.4f" $corner {*}$line]
            }
        }
    }
    close $handle
    puts "plots: $folder/response.txt written"
}

# high-pass corner against temperature at each process and its own supply
proc run_corner_temperature {} {
    global processes temperatures slots folder supplies
    set jobs {}
    dict for {process corner} $processes {
        lappend jobs {*}[job fixedgate $corner --at temp=[join $temperatures ,]]
    }
    pool::run $jobs $slots report
    finish

    set lines [list [list process vdd_v temp_c f_hp_replica_hz f_hp_fixed_hz]]
    dict for {process corner} $processes {
        set vdd [dict get $supplies $corner]
        foreach temp $temperatures {
            set line [list $process $vdd $temp]
            foreach name {f_hp_replica_hz f_hp_fixed_hz} {
                set value [figure fixedgate $corner $temp $name]
                if {$value eq "nan"} {
                    puts stderr "plots: no $name at $corner, $temp C"
                    exit 1
                }
                lappend line [format %.4g $value]
            }
            lappend lines $line
        }
    }
    set handle [open [file join $folder corner_temperature.txt] w]
    puts $handle "# made by flow/plots.tcl (make plots), benches/fixedgate.sp on the extracted cells, 37 dB crossing"
    puts $handle "# corners [join [dict values $processes] {, }] of the locked limits with their resistor and capacitor corners, temperature set by --at"
    foreach line $lines {
        set text [format "%-7s  %-5s  %-6s  %-15s  %s" {*}$line]
        puts $handle $text
        puts $text
    }
    close $handle
    puts "plots: $folder/corner_temperature.txt written"
}

foreach plot $plots {
    run_$plot
}
