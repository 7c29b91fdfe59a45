# runs each bench once at one corner, four at a time, and prints what each printed
source [file join [file dirname [info script]] pool.tcl]
lassign $argv config corner
set benches [lrange $argv 2 end]
set failed {}

proc report {bench output status} {
    global failed
    if {$status != 0} {
        lappend failed $bench
    }
    puts "== $bench"
    foreach line [split $output \n] {
        if {[regexp {^(\S+ \S+:|row )} $line]} {
            puts "   $line"
        }
    }
}

set jobs {}
foreach bench $benches {
    lappend jobs $bench [list signoff sim $config $bench --corner $corner]
}
pool::run $jobs 4 report

if {[llength $failed]} {
    puts "failed: [join $failed {, }]"
    exit 1
}
