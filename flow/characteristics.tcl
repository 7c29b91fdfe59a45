# types out the datasheet's tables of figures from the last sign-off run, and
# the results table between the markers of the README
#   tclsh flow/characteristics.tcl SPEC_DIR SPLIT OUTPUT.rst README.md
# SPEC_DIR is the spec folder of `signoff run signoff/saitrak.toml`
# (build/signoff/saitrak/spec), which holds values.csv, table.md and the runs,
# and SPLIT is what flow/supply_split.tcl printed for the same run.

source [file join [file dirname [file normalize [info script]]] runs.tcl]

namespace eval characteristics {
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable model_names {hp_error_pct model_f_hp_hz transistor_f_hp_hz model_gain_1k_db
        transistor_gain_1k_db model_f_lp_hz transistor_f_lp_hz model_noise_uvrms}
    variable begin "<!-- results: typed out by flow/characteristics.tcl (make characteristics) from the last signoff run of signoff/saitrak.toml; edit the script, not this table -->"
    variable end "<!-- end of results -->"
    # the place of a value taken over mismatch samples, CORNER sample N, or
    # CORNER 3sigma low or high as read_values keeps a 3sigma row's two values
    variable sampled_place {^(\S+) (sample [0-9]+|3sigma (low|high))$}
}


# row label against its limit, unit, worst, place of the worst, least and
# greatest, from the sign-off table
proc characteristics::read_table {text} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"} {
        error "sign-off table has no header"
    }
    set table {}
    foreach line [lrange $lines 2 end] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "unparsed table line: $line"
        }
        lassign $cells about limit worst unit where least greatest status
        dict set table $about [dict create limit $limit unit $unit worst $worst where $where \
            least $least greatest $greatest status $status]
    }
    if {[dict size $table] == 0} {
        error "sign-off table holds no row"
    }
    return $table
}

# row name against its label and figure, from a configuration
proc characteristics::read_rows {text} {
    set rows {}
    set name ""
    foreach line [split $text \n] {
        if {[string match {\[\[*} $line]} {
            set name ""
        }
        regexp {^name = "(.*)"} $line -> name
        if {$name eq ""} {
            continue
        }
        if {[regexp {^about = "(.*)"} $line -> about]} {
            dict set rows $name about $about
        }
        if {[regexp {^figure = "(.*)"} $line -> figure]} {
            dict set rows $name figure $figure
        }
    }
    return $rows
}

# corner name against its process, supply and temperature
proc characteristics::read_corners {text} {
    set corners {}
    foreach block [regexp -all -inline -indices {\[\[corner\]\]} $text] {
        set body [string range $text [lindex $block 1]+1 end]
        regexp {^(.*?)(\n\[|$)} $body -> body
        set fields {}
        foreach key {name process vdd temp} {
            if {![regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $body -> value]} {
                error "a corner has no $key"
            }
            dict set fields $key $value
        }
        dict set corners [dict get $fields name] [dict remove $fields name]
    }
    if {![dict exists $corners tt]} {
        error "no tt corner"
    }
    return $corners
}

# fields of one comma-separated line; a field in double quotes may hold commas,
# and "" inside it stands for one quote
proc characteristics::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set k 0} {$k < $length} {incr k} {
        set char [string index $line $k]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line [expr {$k + 1}]] eq "\""} {
                    append field "\""
                    incr k
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\"" && $field eq ""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unterminated quote in: $line"
    }
    lappend fields $field
    return $fields
}

# row -> where -> value, in the order of the file
proc characteristics::read_values {text} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values file has no header"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        if {[catch {csv_fields $line} fields]} {
            error "unparsed values line: $line"
        }
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "unparsed values line: $line"
        }
        lassign $fields row where value
        # a 3sigma row gives mean minus and plus three sigma under one place;
        # they are kept as CORNER 3sigma low and CORNER 3sigma high
        if {[regexp {^(\S+), 3sigma of [0-9]+ samples$} $where -> corner]} {
            set low "$corner 3sigma low"
            set high "$corner 3sigma high"
            if {[dict exists $values $row $high]} {
                error "a third 3sigma value: $line"
            }
            if {![dict exists $values $row $low]} {
                dict set values $row $low $value
            } elseif {$value >= [dict get $values $row $low]} {
                dict set values $row $high $value
            } else {
                dict set values $row $high [dict get $values $row $low]
                dict set values $row $low $value
            }
            continue
        }
        dict set values $row $where $value
    }
    dict for {row wheres} $values {
        foreach where [dict keys $wheres] {
            if {[regexp {^(\S+) 3sigma low$} $where -> corner] && ![dict exists $wheres "$corner 3sigma high"]} {
                error "row $row has one 3sigma value at $corner"
            }
        }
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

# "a", "a and b", "a, b and c"
proc characteristics::words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# merged corners are named by what they share (process, or process and
# supply) when they are every corner that shares it
proc characteristics::relabel {names corners keys} {
    set named [split [string map {", " ,} $names] ,]
    set shared {}
    foreach key $keys {
        lappend shared [dict get $corners [lindex $named 0] $key]
    }
    set group {}
    dict for {corner fields} $corners {
        if {[lmap key $keys {dict get $fields $key}] eq $shared} {
            lappend group $corner
        }
    }
    if {[lsort $group] ne [lsort $named]} {
        return $names
    }
    set label [lindex $shared 0]
    if {"vdd" in $keys} {
        append label ", [dict get $corners [lindex $named 0] vdd] V"
    }
    return $label
}

# where a value was taken, in words
proc characteristics::place {where corners} {
    set corner [string trimright [lindex $where 0] ,]
    if {![dict exists $corners $corner]} {
        error "unknown corner in \"$where\""
    }
    if {[llength $where] == 1} {
        return $corner
    }
    if {[regexp {^\S+ sample ([0-9]+)$} $where -> sample]} {
        return "$corner, sample $sample"
    }
    if {[regexp {^\S+, 3sigma of ([0-9]+) samples$} $where -> count]} {
        return "$corner, 3 sigma of $count samples"
    }
    set vdd [dict get $corners $corner vdd]
    set temp [dict get $corners $corner temp]
    foreach item [lrange $where 1 end] {
        if {![regexp {^(temp|vdd)=(-?[0-9.]+)$} $item -> key value]} {
            error "unparsed place \"$where\""
        }
        set $key [format %g $value]
    }
    return "[dict get $corners $corner process], $vdd V, $temp C"
}

# the runs behind a row, in words, from the places of its values
proc characteristics::conditions {wheres corners} {
    variable sampled_place
    set used {}
    set processes {}
    set temps {}
    set supplies {}
    set sampled 0
    foreach where $wheres {
        set corner [lindex $where 0]
        if {![dict exists $corners $corner]} {
            error "unknown corner in \"$where\""
        }
        if {$corner ni $used} {
            lappend used $corner
        }
        set process [dict get $corners $corner process]
        if {$process ni $processes} {
            lappend processes $process
        }
        if {[regexp $sampled_place $where]} {
            set sampled 1
        }
        if {[regexp {temp=(-?[0-9.]+)} $where -> temp] && [format %g $temp] ni $temps} {
            lappend temps [format %g $temp]
        }
        if {[regexp {vdd=([0-9.]+)} $where -> vdd] && [format %g $vdd] ni $supplies} {
            lappend supplies [format %g $vdd]
        }
    }
    if {[llength $used] == 0} {
        error "no value"
    }
    set at [words $used]
    if {[lsort $used] eq [lsort [dict keys $corners]]} {
        set at "every corner"
    }
    if {[llength $supplies]} {
        return "[words $processes] at [words $supplies] V and [words $temps] C"
    }
    if {[llength $temps]} {
        return "[words $temps] C at $at"
    }
    if {$sampled} {
        return "mismatch samples at $at"
    }
    return $at
}

# the value at tt and its own temperature, or "" where there is none
proc characteristics::typical {wheres corners} {
    variable sampled_place
    set temp [dict get $corners tt temp]
    dict for {where value} $wheres {
        if {[lindex $where 0] ne "tt" || [regexp $sampled_place $where]} {
            continue
        }
        if {[regexp {temp=(-?[0-9.]+)} $where -> own] && $own != $temp} {
            continue
        }
        return $value
    }
    return ""
}

# a row's netlist, from the cells that its runs simulated
proc characteristics::netlist {run bench} {
    set netlists [glob -nocomplain [file join $run spec $bench * cells.spice]]
    if {[llength $netlists] == 0} {
        error "no netlist in the runs of $bench"
    }
    set kind "extracted cells"
    if {![runs::extracted $run $bench]} {
        set kind schematic
    }
    if {$bench eq "model"} {
        return "model against the $kind"
    }
    return $kind
}

proc characteristics::markdown {header rows} {
    set text "| [join $header { | }] |\n|[string repeat ---| [llength $header]]\n"
    foreach row $rows {
        append text "| [join $row { | }] |\n"
    }
    return $text
}

# replaces the lines between the results markers of a text
proc characteristics::splice {text block} {
    variable begin
    variable end
    set first [string first $begin\n $text]
    set last [string first \n$end $text]
    if {$first < 0 || $last < $first} {
        error "no results markers"
    }
    set head [string range $text 0 [expr {$first + [string length $begin]}]]
    return "$head$block[string range $text [expr {$last + 1}] end]"
}

proc characteristics::write {spec split output readme} {
    variable corners
    variable sampled_place
    set run [file dirname $spec]
    set table [read_table [measure::read_text [file join $spec table.md]]]
    set limits [measure::read_text signoff/saitrak.limits.toml]
    set configuration [measure::read_text signoff/saitrak.toml]
    set described [dict merge [read_rows $limits] [read_rows $configuration]]
    set places [read_corners $limits]
    set values [read_values [measure::read_text [file join $spec values.csv]]]
    set currents [read_split [measure::read_text $split]]
    if {[lsort $corners] ne [lsort [dict keys $places]]} {
        error "the corners of the limits are not [join $corners {, }]"
    }

    set single {}
    set fixed {}
    set agreement {}
    set sampled {}
    set swept {}
    set summary {}
    set results {}
    dict for {row wheres} $values {
        if {![dict exists $described $row about] || ![dict exists $described $row figure]} {
            error "no label or figure for row $row"
        }
        set about [dict get $described $row about]
        if {![dict exists $table $about]} {
            error "row $row is not in the sign-off table"
        }
        set judged [dict get $table $about]
        set unit [dict get $judged unit]
        set limit [dict get $judged limit]
        if {$limit ne "no limit"} {
            set limit [string trim "$limit $unit"]
        }
        foreach name {worst least greatest} {
            if {![string is double -strict [dict get $judged $name]]} {
                error "row $row has no $name in the sign-off table"
            }
        }
        set bench [lindex [split [dict get $described $row figure] .] 0]
        set origin [netlist $run $bench]
        set condition [conditions [dict keys $wheres] $places]
        set nominal [typical $wheres $places]
        if {$nominal ne ""} {
            set nominal [figure $nominal]
        }
        set parameter $about
        if {$unit ne ""} {
            append parameter " ($unit)"
        }
        lappend summary [list $parameter [figure [dict get $judged least]] $nominal \
            [figure [dict get $judged greatest]] [dict get $judged limit] $condition $origin]
        # a row with no limit has no worst, so its range stands in
        set worst [string trim "[figure [dict get $judged worst]] $unit"]
        set where [place [dict get $judged where] $places]
        if {$limit eq "no limit"} {
            set worst [string trim "[figure [dict get $judged least]] to [figure [dict get $judged greatest]] $unit"]
            set where ""
        }
        set at_tt [expr {$nominal eq "" ? "" : [string trim "$nominal $unit"]}]
        set samples [dict values [dict filter $wheres key {tt sample *} {tt 3sigma *}]]
        if {$nominal eq "" && [llength $samples]} {
            lassign [span $samples] least greatest
            set at_tt [string trim "[figure $least] to [figure $greatest] $unit"]
        }
        lappend results [list $about $worst $where $at_tt $limit $origin]

        set entry [list $row $about $limit $unit]
        set keys [dict keys $wheres]
        if {$row eq "model_hp_agreement"} {
            set agreement $entry
        } elseif {[lsearch -regexp $keys $sampled_place] >= 0} {
            lappend sampled $entry
        } elseif {[lsearch -glob $keys {* vdd=*}] >= 0} {
            lappend fixed $entry
        } elseif {[lsearch -glob $keys {* temp=*}] >= 0} {
            lappend swept $entry
        } else {
            lappend single $entry
        }
    }

    set text ".. typed out by flow/characteristics.tcl (make characteristics) from the\n"
    append text "   values of the last `signoff run signoff/saitrak.toml`; edit the script,\n"
    append text "   not this file\n\n"

    append text [heading "Summary"]
    append text "Least, typical (tt) and greatest value of every row over the runs that\n"
    append text "its conditions name.\n\n"
    append text [table {Parameter Min Typical Max Limit Conditions Source} $summary]

    # rows taken once at each corner
    append text [heading "Figures at each corner"]
    set rows {}
    foreach entry $single {
        lassign $entry row about limit
        set line [list $about $limit]
        foreach corner $corners {
            set cell "not run"
            if {[dict exists $values $row $corner]} {
                set cell [figure [dict get $values $row $corner]]
            }
            lappend line $cell
        }
        lappend rows $line
    }
    append text [table [concat {Row Limit} $corners] $rows]

    # a row held at one supply and temperature runs each process once, so
    # corners of the same process share a column
    set processes {}
    foreach corner $corners {
        set process [dict get $places $corner process]
        if {$process ni $processes} {
            lappend processes $process
        }
    }
    foreach entry $fixed {
        lassign $entry row about limit
        set found {}
        dict for {where value} [dict get $values $row] {
            dict lappend found [dict get $places [lindex $where 0] process] [figure $value]
        }
        set line [list $about $limit]
        foreach process $processes {
            lappend line [expr {[dict exists $found $process] ? [join [lsort -unique [dict get $found $process]] {, }] : "not run"}]
        }
        set condition [conditions [dict keys [dict get $values $row]] $places]
        append text [heading [regsub {^.* at } $condition {At }]]
        append text [table [concat {Row Limit} $processes] [list $line]]
    }

    append text [heading "Mismatch"]
    set rows {}
    foreach entry $sampled {
        lassign $entry row about limit
        set line [list $about $limit]
        foreach corner $corners {
            set numbers {}
            dict for {where value} [dict get $values $row] {
                if {[regexp $sampled_place $where -> at] && $at eq $corner} {
                    lappend numbers $value
                }
            }
            if {[llength $numbers]} {
                lassign [span $numbers] least greatest
                lappend line "[figure $least] to [figure $greatest]"
            } else {
                lappend line "not run"
            }
        }
        lappend rows $line
    }
    append text [table [concat {Row Limit} $corners] $rows]

    # the corner's own temperature is replaced in these runs, so ss_cold and
    # ss_hot (and ff_cold and ff_hot) run the same case and share a line,
    # named by process and supply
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
        set rows [lmap line [merge $rows] {lreplace $line 0 0 [relabel [lindex $line 0] $places {process vdd}]}]
        append text [table [concat {"Process, supply"} [lmap temp $temps {string cat $temp " C"}]] $rows]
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
            set figures [dict get $runs $corner $temp]
            set line [list $corner $temp]
            foreach {name scale} {model_f_hp_hz 1 transistor_f_hp_hz 1 hp_error_pct 1 model_gain_1k_db 1
                    transistor_gain_1k_db 1 model_f_lp_hz 1e-3 transistor_f_lp_hz 1e-3 model_noise_uvrms 1} {
                lappend line [figure [expr {[dict get $figures $name]*$scale}]]
            }
            lappend rows $line
        }
    }
    set rows [lmap line [merge $rows] {lreplace $line 0 0 [relabel [lindex $line 0] $places {process vdd}]}]
    lassign $agreement row about limit
    append text "hp_error_pct is the row \"$about\"\n"
    append text "($limit), the difference of the two high-pass corners over the\n"
    append text "transistors' one. The model's figures come from its\n"
    append text "testbench on parameters from block runs, and the transistors' from the\n"
    append text "channel's ac, both on the extracted cells. The model's noise is input-referred\n"
    append text "over 200 Hz to 10 kHz, and the transistors' is the noise row above.\n\n"
    append text [table {"Process, supply" "Temp (C)" "Model f_hp (Hz)" "Transistors f_hp (Hz)" hp_error_pct
        "Model gain (dB)" "Transistors gain (dB)" "Model f_lp (kHz)" "Transistors f_lp (kHz)"
        "Model noise (uVrms)"} $rows]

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
    set rows [lmap line [merge $rows] {lreplace $line 0 0 [relabel [lindex $line 0] $places {process}]}]
    append text [table [concat {"Process (1.8 V, 27 C)"} [lmap block $blocks {string cat $block " (uA)"}]] $rows]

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

    set block [markdown {Row Worst "Worst at" tt Limit Source} $results]
    set updated [splice [measure::read_text $readme] $block]

    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
    set handle [open $readme w]
    puts -nonewline $handle $updated
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv spec split output readme
    if {$spec eq "" || $split eq "" || $output eq "" || $readme eq ""} {
        puts stderr "usage: characteristics.tcl SPEC_DIR SPLIT OUTPUT.rst README.md"
        exit 2
    }
    characteristics::write $spec $split $output $readme
}
