# reading signoff sim runs for the flows outside sign-off
source [file join [file dirname [file dirname [file normalize [info script]]]] benches measure.tcl]

namespace eval runs {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# corners of the locked limits, in their order, each with its supply
proc runs::corners {limits} {
    set corners [dict create]
    set text [measure::read_text $limits]
    foreach heading [regexp -all -inline -indices {\[\[corner\]\]} $text] {
        set body [string range $text [lindex $heading 1]+1 end]
        regexp {^(.*?)(\n\[|$)} $body -> body
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $body -> name]
                || ![regexp -line {^vdd\s*=\s*([0-9.]+)} $body -> vdd]} {
            error "runs: a corner in $limits has no name or no vdd"
        }
        dict set corners $name $vdd
    }
    if {![dict exists $corners tt]} {
        error "runs: no tt corner in $limits"
    }
    return $corners
}

# figure lines read "BENCH CORNER[ name=value ...]: name=value, name=value";
# the result maps what stands between the corner and the colon to its figures
proc runs::figures {output bench corner} {
    variable number
    set found [dict create]
    foreach line [split $output \n] {
        if {![regexp "^$bench $corner\\M(\[^:\]*): (.*)$" $line -> where body]} {
            continue
        }
        foreach item [split $body ,] {
            if {[regexp {^\s*([^=\s]+)=(\S+)\s*$} $item -> name value] && [regexp $number $value]} {
                dict set found [string trim $where] $name $value
            }
        }
    }
    return $found
}

# the same figures keyed by the run's temperature in whole degrees, "" for a
# run without --at temp
proc runs::by_temperature {output bench corner} {
    set found [dict create]
    dict for {where values} [figures $output $bench $corner] {
        set temperature ""
        if {[regexp {temp=([-0-9.]+)} $where -> value]} {
            set temperature [expr {int(round($value))}]
        }
        dict set found $temperature $values
    }
    return $found
}

# the three drawn cells must come from their extraction in every run of a folder
proc runs::extracted {folder bench} {
    set netlists [glob -nocomplain [file join $folder spec $bench * cells.spice]]
    if {[llength $netlists] == 0} {
        return 0
    }
    foreach netlist $netlists {
        set text [measure::read_text $netlist]
        foreach cell {ota pseudo_resistor replica_bias} {
            if {![regexp -line "^\\* $cell, extracted by Magic$" $text]} {
                return 0
            }
        }
    }
    return 1
}

# the first line that a failed run printed
proc runs::first_line {output} {
    lindex [lsearch -all -inline -not -exact [split $output \n] ""] 0
}
