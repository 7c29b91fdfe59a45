# generated schematics must be exactly what their scripts type out

proc scratch_folder {tag} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base saitrak_tests_[pid]_$tag]
    file delete -force $folder
    file mkdir [file join $folder xschem]
    return $folder
}

proc read_bytes {path} {
    set handle [open $path rb]
    set bytes [read $handle]
    close $handle
    return $bytes
}

# runs each script into an empty root and compares every file it writes with
# the one in sheets; returns a line for each difference
proc generated_differences {scripts sheets} {
    set differences {}
    foreach script $scripts {
        set name [file rootname [file tail $script]]
        set root [scratch_folder $name]
        if {[catch {exec python3 $script $root 2>@1} output]} {
            set lines [lsearch -all -inline -not [split [string trim $output] \n] "child process exited abnormally"]
            lappend differences "$name: script failed: [lindex $lines end]"
            file delete -force $root
            continue
        }
        set written [lsort [glob -nocomplain -directory [file join $root xschem] *]]
        if {[file join $root xschem $name.sch] ni $written} {
            lappend differences "$name: no $name.sch written"
        }
        foreach path $written {
            set committed [file join $sheets [file tail $path]]
            if {![file exists $committed]} {
                lappend differences "$name: [file tail $path] is not in $sheets"
            } elseif {[read_bytes $path] ne [read_bytes $committed]} {
                lappend differences "$name: [file tail $path] differs from its script's output"
            }
        }
        file delete -force $root
    }
    return $differences
}

set generators [lsort [lsearch -all -inline -not [glob -directory [file join $root xschem generate] *.py] */schematic.py]]
set sheets [file join $root xschem]

check schematics_found {expr {[llength $generators] > 0}} 1
check schematics_match {generated_differences $generators $sheets} {}

# a copy of the sheets with one text changed must be caught
set changed [scratch_folder changed_sheets]
foreach path [glob -directory $sheets *.sch *.sym] {
    file copy $path [file join $changed xschem]
}
set sheet [file join $changed xschem bias_tree.sch]
set text [read_bytes $sheet]
set handle [open $sheet wb]
puts -nonewline $handle [regsub {T \{[^\}]} $text "T \{x"]
close $handle
check schematics_changed_text {generated_differences $generators [file join $changed xschem]} \
    {{bias_tree: bias_tree.sch differs from its script's output}}
file delete -force $changed

# scripts that stop or write nothing
check schematics_script_fails {generated_differences [list [file join $here cases generate_fails.py]] $sheets} \
    {{generate_fails: script failed: stops before writing anything}}
check schematics_no_output {generated_differences [list [file join $here cases generate_silent.py]] $sheets} \
    {{generate_silent: no generate_silent.sch written}}
