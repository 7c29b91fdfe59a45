# types out the datasheet's tables of figures from the last sign-off run
#   tclsh flow/characteristics.tcl SPEC_DIR SPLIT OUTPUT.rst
# SPEC_DIR is the spec folder of `signoff run signoff/saitrak.toml`
# (build/signoff/saitrak/spec), which holds values.csv, table.md and the runs,
# and SPLIT is what flow/supply_split.tcl printed for the same run.

source [file join [file dirname [file normalize [info script]]] .. benches measure.tcl]

namespace eval characteristics {
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable model_names {hp_error_pct model_f_hp_hz transistor_f_hp_hz model_gain_1k_db
        transistor_gain_1k_db model_f_lp_hz transistor_f_lp_hz model_noise_uvrms}
}


# row label against its limit and unit, from the sign-off table
proc characteristics::read_limits {text} {
    set limits {}
    foreach line [lrange [split [string trim $text] \n] 2 end] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "unparsed table line: $line"
        }
        dict set limits [lindex $cells 0] [list [lindex $cells 1] [lindex $cells 3]]
    }
    return $limits
}

# row name against its label, from a configuration
proc characteristics::read_labels {text} {
    set labels {}
    set name ""
    foreach line [split $text \n] {
        if {[string match {\[\[*} $line]} {
            set name ""
        }
        regexp {^name = "(.*)"} $line -> name
        if {$name ne "" && [regexp {^about = "(.*)"} $line -> about]} {
            dict set labels $name $about
        }
    }
    return $labels
}

# row -> where -> value, in the order of the file
proc characteristics::read_values {text} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values file has no header"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "unparsed values line: $line"
        }
        lassign $fields row where value
        dict set values $row $where $value
    }
    if {[dict size $values] == 0} {
        error "values file holds no figure"
    }
    return $values
}

# corner -> block -> current in uA, from flow/supply_split.tcl
proc characteristics::read_split {text} {
    set blocks {}
    set split {}
    foreach line [split [string trim $text] \n] {
        if {[lindex $line 0] eq "corner"} {
            set blocks [lrange $line 1 end]
            continue
        }
        if {[llength $blocks] == 0 || [llength $line] != [llength $blocks] + 1} {
            error "unparsed supply split line: $line"
        }
        regsub {_temp_27_vdd_1.8$} [lindex $line 0] {} corner
        foreach block $blocks number [lrange $line 1 end] {
            if {![string is double -strict $number]} {
                error "unparsed supply split line: $line"
            }
            dict set split $corner $block $number
        }
    }
    if {[dict size $split] == 0} {
        error "supply split holds no figure"
    }
    return $split
}

# figures that the model bench printed as "name = value"
proc characteristics::read_model {path} {
    variable model_names
    set figures [measure::read_values $path]
    foreach name $model_names {
        if {![dict exists $figures $name]} {
            error "the model bench printed no $name"
        }
    }
    return $figures
}

# noise efficiency factor of v_ni (uVrms over bandwidth) at a supply current (uA)
proc characteristics::nef {noise current bandwidth kelvin} {
    variable boltzmann
    variable charge
    if {$noise <= 0 || $current <= 0 || $bandwidth <= 0} {
        error "noise, current and bandwidth must be positive"
    }
    set thermal [expr {$boltzmann * $kelvin / $charge}]
    set density [expr {4 * $boltzmann * $kelvin}]
    return [expr {$noise * 1e-6 * sqrt(2 * $current * 1e-6 / (acos(-1) * $thermal * $density * $bandwidth))}]
}

proc characteristics::span {numbers} {
    if {[llength $numbers] == 0} {
        error "no value"
    }
    return [list [tcl::mathfunc::min {*}$numbers] [tcl::mathfunc::max {*}$numbers]]
}

proc characteristics::figure {value} {
    if {$value == 0} {
        return 0
    }
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    }
    return [format %.4g $value]
}

proc characteristics::table {header rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach cell $row {
            append text "   [expr {$first ? {*} : { }}] - $cell\n"
            set first 0
        }
    }
    return "$text\n"
}

proc characteristics::heading {title} {
    return "$title\n[string repeat ~ [string length $title]]\n\n"
}

# lines that share every cell after the first are merged, their names joined
proc characteristics::merge {rows} {
    set merged {}
    set seen {}
    foreach row $rows {
        set rest [lrange $row 1 end]
        if {[dict exists $seen $rest]} {
            set index [dict get $seen $rest]
            lset merged $index 0 "[lindex $merged $index 0], [lindex $row 0]"
        } else {
            dict set seen $rest [llength $merged]
            lappend merged $row
        }
    }
    return $merged
}

proc characteristics::write {spec split output} {
    variable corners
    set limits [read_limits [measure::read_text [file join $spec table.md]]]
    set labels [dict merge [read_labels [measure::read_text signoff/saitrak.limits.toml]] [read_labels [measure::read_text signoff/saitrak.toml]]]
    set values [read_values [measure::read_text [file join $spec values.csv]]]
    set currents [read_split [measure::read_text $split]]

    set single {}
    set agreement {}
    set sampled {}
    set swept {}
    dict for {row wheres} $values {
        if {![dict exists $labels $row]} {
            error "no label for row $row"
        }
        set about [dict get $labels $row]
        if {![dict exists $limits $about]} {
            error "row $row is not in the sign-off table"
        }
        lassign [dict get $limits $about] limit unit
        if {$limit ne "no limit"} {
            set limit [string trim "$limit $unit"]
        }
        set entry [list $row $about $limit $unit]
        set keys [dict keys $wheres]
        if {$row eq "model_hp_agreement"} {
            set agreement $entry
        } elseif {[lsearch -glob $keys {* sample *}] >= 0} {
            lappend sampled $entry
        } elseif {[lsearch -glob $keys {* temp=*}] >= 0 && [lsearch -glob $keys {* vdd=*}] < 0} {
            lappend swept $entry
        } else {
            lappend single $entry
        }
    }

    set text ".. typed out by flow/characteristics.tcl from the values of the last\n"
    append text "   `signoff run signoff/saitrak.toml`; edit the script, not this file\n\n"

    # rows taken once at each corner
    append text [heading "Figures at each corner"]
    set rows {}
    foreach entry $single {
        lassign $entry row about limit
        set line [list $about $limit]
        foreach corner $corners {
            set cell "not run"
            dict for {where value} [dict get $values $row] {
                if {$where eq $corner || [string match "$corner temp=*" $where]} {
                    set cell [figure $value]
                }
            }
            lappend line $cell
        }
        lappend rows $line
    }
    append text [table [concat {Row Limit} $corners] $rows]

    append text [heading "Mismatch"]
    set rows {}
    foreach entry $sampled {
        lassign $entry row about limit
        set numbers [dict values [dict get $values $row]]
        lassign [span $numbers] least greatest
        lappend rows [list $about $limit [llength $numbers] "[figure $least] to [figure $greatest]"]
    }
    append text [table {Row Limit Samples "Range at tt"} $rows]

    # the corner's own temperature is replaced in these runs, so ss_cold and
    # ss_hot (and ff_cold and ff_hot) run the same case and share a line
    append text [heading "Against temperature"]
    foreach entry $swept {
        lassign $entry row about limit unit
        append text "$about, in $unit ($limit).\n\n"
        set temps {}
        dict for {where value} [dict get $values $row] {
            if {[regexp {temp=(\S+)} $where -> temp] && $temp ni $temps} {
                lappend temps $temp
            }
        }
        set rows {}
        foreach corner $corners {
            set line [list $corner]
            foreach temp $temps {
                set key "$corner temp=$temp"
                lappend line [expr {[dict exists $values $row $key] ? [figure [dict get $values $row $key]] : "not run"}]
            }
            lappend rows $line
        }
        append text [table [concat Corner [lmap temp $temps {string cat $temp " C"}]] [merge $rows]]
    }

    # the model bench's runs, one folder for each corner and temperature
    append text [heading "Model against the transistors"]
    if {$agreement eq {}} {
        error "no model_hp_agreement row in the values"
    }
    set runs {}
    foreach log [glob -nocomplain [file join $spec model * command.log]] {
        if {![regexp {^(.+)_temp_(-?[0-9.]+)$} [file tail [file dirname $log]] -> corner temp]} {
            error "model run folder not named CORNER_temp_T: [file dirname $log]"
        }
        dict set runs $corner $temp [read_model $log]
    }
    set rows {}
    foreach corner $corners {
        if {![dict exists $runs $corner]} {
            error "no model run at $corner"
        }
        foreach temp [lsort -real [dict keys [dict get $runs $corner]]] {
            set run [dict get $runs $corner $temp]
            set line [list $corner $temp]
            foreach {name scale} {model_f_hp_hz 1 transistor_f_hp_hz 1 hp_error_pct 1 model_gain_1k_db 1
                    transistor_gain_1k_db 1 model_f_lp_hz 1e-3 transistor_f_lp_hz 1e-3 model_noise_uvrms 1} {
                lappend line [figure [expr {[dict get $run $name]*$scale}]]
            }
            lappend rows $line
        }
    }
    lassign $agreement row about limit
    append text "hp_error_pct is the row \"$about\"\n"
    append text "($limit), the difference of the two high-pass corners over the\n"
    append text "transistors' one. The model's figures come from its\n"
    append text "testbench on parameters from block runs, and the transistors' from the\n"
    append text "channel's ac, both on the extracted core. The model's noise is input-referred\n"
    append text "over 200 Hz to 10 kHz, and the transistors' is the noise row above.\n\n"
    append text [table {Corner "Temp (C)" "Model f_hp (Hz)" "Transistors f_hp (Hz)" hp_error_pct
        "Model gain (dB)" "Transistors gain (dB)" "Model f_lp (kHz)" "Transistors f_lp (kHz)"
        "Model noise (uVrms)"} [merge $rows]]

    # operating point figures that the ac bench prints beside its rows
    append text [heading "Voltages at the operating point"]
    set rows {}
    foreach name {iref_v out_v x_v tail_vsd_v} {
        set line [list $name]
        foreach corner $corners {
            set log [measure::read_text [file join $spec ac $corner run.log]]
            if {![regexp -line "^$name = (\\S+)" $log -> value] || ![string is double -strict $value]} {
                error "no $name in the ac run at $corner"
            }
            lappend line [format %.3f $value]
        }
        lappend rows $line
    }
    append text [table [concat {"Figure (V)"} $corners] $rows]

    append text [heading "Supply current by block"]
    set blocks [dict keys [dict get $currents tt]]
    set rows {}
    foreach corner $corners {
        if {![dict exists $currents $corner]} {
            error "no supply split at $corner"
        }
        lappend rows [concat [list $corner] [dict values [dict get $currents $corner]]]
    }
    append text [table [concat {"Corner (1.8 V, 27 C)"} [lmap block $blocks {string cat $block " (uA)"}]] [merge $rows]]

    set noise [dict get $values noise tt]
    set bandwidth [expr {10e3 - 200}]
    append text [heading "Noise efficiency factor"]
    set rows {}
    foreach {name block} {"whole channel" total "OTA alone" ota} {
        set current [dict get $currents tt $block]
        lappend rows [list $name $current [format %.2f [nef $noise $current $bandwidth 300.15]]]
    }
    append text [table {Current "Current (uA)" NEF} $rows]
    append text "NEF = v_ni sqrt(2 I / (pi U_T 4kT BW)), with the tt corner's input-referred\n"
    append text "noise ([figure $noise] uVrms), U_T and kT at 27 C, and BW = 9.8 kHz, the band\n"
    append text "over which the noise row integrates.\n"

    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv spec split output
    if {$spec eq "" || $split eq "" || $output eq ""} {
        puts stderr "usage: characteristics.tcl SPEC_DIR SPLIT OUTPUT.rst"
        exit 2
    }
    characteristics::write $spec $split $output
}
