# loop gain of a two-pole loop split into driver and load admittances
proc loop_rows {gain pole1 pole2 driver load {sign -1}} {
    set pi [expr {acos(-1)}]
    set rows {}
    for {set k 0} {$k <= 800} {incr k} {
        set frequency [expr {10**($k/100.0)}]
        set loopGain [measure::cdiv [list $gain 0] [measure::cmul \
            [list 1 [expr {$frequency/$pole1}]] [list 1 [expr {$frequency/$pole2}]]]]
        set transfer [measure::cmul [list [expr {$sign*($driver + $load)}] 0] $loopGain]
        set total [measure::cadd [list [expr {$driver + $load}] 0] [measure::cmul {-1 0} $transfer]]
        set x1 [measure::cdiv [list $driver 0] $total]
        set i2 [measure::cdiv [measure::cadd $transfer [list [expr {-$driver}] 0]] $total]
        lappend rows [concat $frequency $x1 $i2]
    }
    return $rows
}

proc margin {rows key} {
    dict get [measure::phase_margin $rows] $key
}

check loop_margin_low {margin [loop_rows 1000 1e3 1e5 0.3 0.7] margin_deg} 18.15 0.2
check loop_crossing_low {margin [loop_rows 1000 1e3 1e5 0.3 0.7] crossing_hz} 308424 3000
check loop_margin_high {margin [loop_rows 1000 1e3 3e6 0.3 0.7] margin_deg} 72.44 0.2
check loop_margin_other_split {margin [loop_rows 1000 1e3 3e6 0.9 0.1] margin_deg} 72.44 0.2
check loop_positive_feedback {margin [loop_rows 1000 1e3 1e5 0.3 0.7 1] margin_deg} error
check loop_never_unity {margin [lrange [loop_rows 1000 1e3 1e5 0.3 0.7] 0 300] margin_deg} error
check loop_below_unity_at_start {margin [lrange [loop_rows 1000 1e3 1e5 0.3 0.7] 700 end] margin_deg} error
check loop_missing_file {measure::read_table [file join $here cases no_such_file.txt] 5} error
check loop_garbled_file {measure::read_table [file join $here cases loop_garbled.txt] 5} error
check loop_short_row {measure::read_table [file join $here cases loop_short_row.txt] 5} error
check loop_header_read {llength [measure::read_table [file join $here cases loop_header.txt] 5]} 2

# noise summary grouped by block
set summary [measure::read_values [file join $here cases noise_summary.txt]]
set groups [dict create ota *.xota.* chain *.xchain?.* filter *.xfilter.* source rsource]
check noise_ota {expr {[dict get [measure::noise_shares $summary $groups] ota]*1e6}} 3.0 1e-6
check noise_chain {expr {[dict get [measure::noise_shares $summary $groups] chain]*1e6}} 5.0 1e-6
check noise_source {expr {[dict get [measure::noise_shares $summary $groups] source]*1e6}} 0.4 1e-6
check noise_other {expr {[dict get [measure::noise_shares $summary $groups] other]*1e6}} 2.0 1e-6
check noise_missing_file {measure::read_values [file join $here cases no_such_file.txt]} error
check noise_garbled_file {measure::read_values [file join $here cases noise_garbled.txt]} error
check noise_no_devices {measure::noise_shares [dict create inoise_total 1e-6] $groups} error

# start-up windows on a made-up output: an offset and a tone that change at release
proc startup_rows {offset release tone_after tone_before} {
    set pi [expr {acos(-1)}]
    set rows {}
    for {set k 0} {$k <= 3000} {incr k} {
        set time [expr {$k*1e-5}]
        set value [expr {$time < $release ? 0.5 + $offset : 0.5}]
        if {$time >= 2e-3} {
            set amplitude [expr {$time < $release ? $tone_before : $tone_after}]
            set value [expr {$value + $amplitude*sin(2*$pi*1e3*($time - 2e-3))}]
        }
        lappend rows [list $time $value]
    }
    return $rows
}

proc started {rows} {
    measure::started_at $rows 0.5 2e-3 1e-3 1e-3 0.01 39 41
}

# a window may hold 0.033 ms of a 0.3 V offset and stay within 10 mV
check startup_high_offset {started [startup_rows 0.3 5.3e-3 0.1 0.1]} 0.0053 1e-9
check startup_low_offset {started [startup_rows -0.3 5.3e-3 0.1 0.1]} 0.0053 1e-9
check startup_later_release {started [startup_rows 0.3 5.72e-3 0.1 0.1]} 0.0057 1e-9
check startup_dead_tone {started [startup_rows 0.3 5.3e-3 0.1 0.0]} 0.0053 1e-9
check startup_small_gain {started [startup_rows 0.0 5.3e-3 0.05 0.05]} never
check startup_double_gain {started [startup_rows 0.0 5.3e-3 0.2 0.2]} never
check startup_stuck_at_rail {started [startup_rows 1.3 1.0 0.1 0.1]} never
check startup_too_short {measure::started_at [lrange [startup_rows 0 0 0.1 0.1] 0 250] 0.5 2e-3 1e-3 1e-3 0.01 39 41} error

# release: out leaves its operating point by a decaying step when settle falls
proc release_rows {step decay} {
    set rows {}
    for {set k 0} {$k <= 7000} {incr k} {
        set time [expr {$k*1e-6}]
        set value 0.5
        if {$time >= 3e-3} {
            set value [expr {$decay > 0 ? 0.5 + $step*exp(-($time - 3e-3)/$decay) : 0.5 + $step}]
        }
        lappend rows [list $time $value]
    }
    return $rows
}

check release_above {measure::release_time [release_rows 0.05 1e-4] 0.5 0.01 3e-3} 1.609e-4 2e-6
check release_below {measure::release_time [release_rows -0.05 1e-4] 0.5 0.01 3e-3} 1.609e-4 2e-6
check release_slower {measure::release_time [release_rows 0.05 2e-4] 0.5 0.01 3e-3} 3.219e-4 2e-6
check release_inside {measure::release_time [release_rows 0.005 1e-4] 0.5 0.01 3e-3} 0.0 1e-12
check release_stuck {measure::release_time [release_rows 0.05 0] 0.5 0.01 3e-3} never
check release_too_short {measure::release_time [lrange [release_rows 0.05 1e-4] 0 2000] 0.5 0.01 3e-3} error
set spikes {{0 0.5} {3e-3 0.52} {3.1e-3 0.47} {3.2e-3 0.5}}
check release_peak {measure::peak_deviation $spikes 0.5 3e-3 0} 0.03 1e-9
check release_peak_reversed {measure::peak_deviation {{0 0.5} {3e-3 0.47} {3.1e-3 0.52} {3.2e-3 0.5}} 0.5 3e-3 0} 0.03 1e-9
set ::env(SIGNOFF_DIR) [file join $here cases]
check release_missing_files {measure::main release 3e-3} error
unset ::env(SIGNOFF_DIR)

# peak from 20 us after the fall: an 80 mV spike at 10 us lies outside the
# window, then two bumps at 30 us and 1 ms in either order
proc release_bumps {early first second} {
    set rows {}
    for {set k 0} {$k <= 5000} {incr k} {
        set time [expr {$k*1e-6}]
        set value 0.5
        if {$k >= 3005 && $k <= 3015} {
            set value [expr {0.5 + $early}]
        } elseif {$k >= 3025 && $k <= 3035} {
            set value [expr {0.5 + $first}]
        } elseif {$k >= 4000 && $k <= 4100} {
            set value [expr {0.5 + $second}]
        }
        lappend rows [list $time $value]
    }
    return $rows
}

check release_window {measure::peak_deviation [release_bumps 0.08 -0.03 0.02] 0.5 3e-3 20e-6} 0.03 1e-9
check release_window_reversed {measure::peak_deviation [release_bumps 0.08 0.02 -0.03] 0.5 3e-3 20e-6} 0.03 1e-9
check release_window_from_fall {measure::peak_deviation [release_bumps 0.08 -0.03 0.02] 0.5 3e-3 0} 0.08 1e-9
check release_window_late_bump {measure::peak_deviation [release_bumps 0.08 0.005 0.02] 0.5 3e-3 20e-6} 0.02 1e-9
check release_window_garbled {measure::peak_deviation [release_bumps 0.08 -0.03 0.02] 0.5 3e-3 20us} error
check release_window_negative {measure::peak_deviation [release_bumps 0.08 -0.03 0.02] 0.5 3e-3 -20e-6} error
check release_window_after_run {measure::peak_deviation [release_bumps 0.08 -0.03 0.02] 0.5 3e-3 3e-3} error

# the post script on small files: the quiet case from the fall, the step case
# from 20 us after it
proc release_post {folder args} {
    global here root
    set ::env(SIGNOFF_DIR) [file join $here cases $folder]
    set status [catch {exec tclsh [file join $root benches measure.tcl] release {*}$args} output]
    unset ::env(SIGNOFF_DIR)
    if {$status} {
        error $output
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

check release_post_quiet_peak {dict get [release_post release_known 3e-3 20e-6] release_peak_mv} 20.0 1e-6
check release_post_quiet_time {dict get [release_post release_known 3e-3 20e-6] release_ms} 0.001 1e-9
check release_post_step_peak {dict get [release_post release_known 3e-3 20e-6] step_peak_mv} 30.0 1e-6
check release_post_step_time {dict get [release_post release_known 3e-3 20e-6] step_release_ms} 0.5 1e-9
check release_post_quiet_only {dict exists [release_post release_known 3e-3] step_peak_mv} 0
check release_post_no_step_file {release_post release_no_step 3e-3 20e-6} error
check release_post_garbled_step {release_post release_garbled 3e-3 20e-6} error
check release_post_garbled_start {release_post release_known 3e-3 20us} error
check release_post_no_fall {release_post release_known} error

# trim picks the code nearest the target
set rising {150 175 200 226 252 278 303 329}
check trim_rising {measure::nearest_code $rising 250} {4 252}
check trim_falling {measure::nearest_code [lreverse $rising] 250} {3 252}
check trim_below {measure::nearest_code {248 100 100 100 100 100 100 253} 250} {0 248}
check trim_above {measure::nearest_code {253 100 100 100 100 100 100 248} 250} {7 248}
check trim_short {measure::nearest_code {250 251} 250} error
check trim_file {lindex [measure::nearest_code [measure::read_series [file join $here cases trim_raw.txt] f_hp_hz] 250] 0} 5
check trim_garbled_file {measure::read_series [file join $here cases trim_garbled.txt] f_hp_hz} error
check trim_missing_file {measure::read_series [file join $here cases no_such_file.txt] f_hp_hz} error
