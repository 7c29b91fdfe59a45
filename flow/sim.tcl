# runs each bench once at one corner, four at a time, and prints what each printed
lassign $argv config corner
set benches [lrange $argv 2 end]
set slots 4
set running {}
set failed {}

proc finish {channel bench} {
    global running failed
    fconfigure $channel -blocking 1
    set output [read $channel]
    if {[info exists ::buffer($bench)]} {
        set output $::buffer($bench)$output
    }
    if {[catch {close $channel}]} {
        lappend failed $bench
    }
    puts "== $bench"
    foreach line [split $output \n] {
        if {[regexp {^(\S+ \S+:|row )} $line]} {
            puts "   $line"
        }
    }
    set running [lsearch -all -inline -not -exact $running $bench]
}

foreach bench $benches {
    while {[llength $running] >= $slots} {
        vwait done
    }
    set channel [open "|signoff sim $config $bench --corner $corner 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list apply {{channel bench} {
        if {[eof $channel]} {
            fileevent $channel readable {}
            finish $channel $bench
            set ::done 1
        } else {
            append ::buffer($bench) [read $channel]
        }
    }} $channel $bench]
    lappend running $bench
}
while {[llength $running] > 0} {
    vwait done
}
if {[llength $failed]} {
    puts "failed: [join $failed {, }]"
    exit 1
}
