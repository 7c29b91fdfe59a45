# the channel that LVS compares with the layout must be the channel that the
# benches simulate, less the estimated loads

# subcircuits of a SPICE file: name -> {ports instances}, where each instance
# is its name, its nets and its cell
proc subcircuits {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {![string match {\**} $line]} {
            lappend lines $line
        }
    }
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set name [lindex $words 1]
            dict set found $name [list [lrange $words 2 end] {}]
        } elseif {[string tolower [lindex $words 0]] eq ".ends"} {
            unset name
        } elseif {[info exists name] && [string match -nocase x* [lindex $words 0]]} {
            lassign [dict get $found $name] ports instances
            dict set found $name [list $ports [concat $instances [list $words]]]
        }
    }
    return $found
}

# saitrak's leaf instances with saitrak_core opened and its loop breaks joined
proc simulated_top {path} {
    set found [subcircuits $path]
    lassign [dict get $found saitrak] - outer
    set core [lindex $outer 0]
    lassign [dict get $found saitrak_core] ports instances
    set actual [dict create]
    foreach port $ports net [lrange $core 1 end-1] {
        dict set actual $port $net
    }
    set result {}
    foreach instance $instances {
        if {[lindex $instance end] eq "wires"} continue
        set nets [lmap net [lrange $instance 1 end-1] {
            expr {[dict exists $actual $net] ? [dict get $actual $net] : $net}
        }]
        lappend result [concat [lindex $instance 0] $nets [lindex $instance end]]
    }
    lsort $result
}

proc drawn_top {path} {
    lsort [lindex [dict get [subcircuits $path] saitrak] 1]
}

check channel_netlist_is_simulated_top {
    expr {[drawn_top [file join $root spice channel.spice]] eq [simulated_top [file join $root spice saitrak.spice]]}
} 1
check channel_netlist_with_swapped_nets {
    expr {[drawn_top [file join $here cases channel_swapped.spice]] eq [simulated_top [file join $root spice saitrak.spice]]}
} 0
check channel_netlist_missing {drawn_top [file join $here cases no_such_channel.spice]} error
