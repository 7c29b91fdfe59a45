# runs commands at most slots at a time and hands each one's key, output and
# exit status to done
namespace eval pool {
    variable running 0
}

proc pool::run {jobs slots done} {
    variable running
    variable output
    foreach {key command} $jobs {
        while {$running >= $slots} {
            vwait pool::running
        }
        set pipe [open [list | {*}$command 2>@1] r]
        fconfigure $pipe -blocking 0
        set output($pipe) ""
        fileevent $pipe readable [list pool::collect $pipe $key $done]
        incr running
    }
    while {$running > 0} {
        vwait pool::running
    }
}

proc pool::collect {pipe key done} {
    variable running
    variable output
    append output($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fileevent $pipe readable {}

    # a pipe closed while non-blocking does not report the child's status
    fconfigure $pipe -blocking 1
    append output($pipe) [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status 2
            append output($pipe) \n$message
        }
    }
    set text $output($pipe)
    unset output($pipe)
    {*}$done $key $text $status
    incr running -1
}
