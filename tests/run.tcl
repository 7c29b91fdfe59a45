# runs every *.test.tcl beside this file and ends with a count line
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches measure.tcl]

set passed 0
set failed 0
set misses {}

# a case in known_misses is run and reported but does not fail the suite
set known_misses {}

proc check {name script expected {tolerance 0}} {
    global passed failed misses known_misses
    set status [catch {uplevel 1 $script} result]
    if {$expected eq "error"} {
        set good [expr {$status == 1}]
    } elseif {$status != 0} {
        set good 0
    } elseif {$tolerance > 0} {
        set good [expr {[string is double -strict $result] && abs($result - $expected) <= $tolerance}]
    } else {
        set good [expr {$result eq $expected}]
    }
    if {$good} {
        incr passed
        puts "ok    $name"
    } elseif {$name in $known_misses} {
        lappend misses $name
        puts "miss  $name (listed): got $result, expected $expected"
    } else {
        incr failed
        puts "FAIL  $name: got $result, expected $expected"
    }
}

foreach file [lsort [glob -directory $here *.test.tcl]] {
    source $file
}

if {[llength $misses]} {
    puts "listed misses: [join $misses {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
