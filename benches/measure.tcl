namespace eval measure {}

# file readers

proc measure::read_text {path} {
    if {![file readable $path]} {
        error "measure: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc measure::write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc measure::read_table {path columns} {
    set lines [split [read_text $path] \n]
    set rows {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        # wrdata puts vector names on the first line
        if {[llength $rows] == 0 && ![regexp $number [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] != $columns} {
            error "measure: $path: expected $columns columns, got: $line"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "measure: $path: not a number: $field"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "measure: $path holds no data"
    }
    return $rows
}

proc measure::read_values {path} {
    set lines [split [read_text $path] \n]
    set values [dict create]
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            error "measure: $path: cannot read: $line"
        }
        dict set values $name $value
    }
    if {[dict size $values] == 0} {
        error "measure: $path holds no values"
    }
    return $values
}

# complex arithmetic on {re im} pairs

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br*$br + $bi*$bi}]
    if {$denominator == 0} {
        error "measure: division by zero"
    }
    list [expr {($ar*$br + $ai*$bi)/$denominator}] [expr {($ai*$br - $ar*$bi)/$denominator}]
}

proc measure::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

# loop gain from a double injection at one break
#
# x1 is the load-side voltage with 1 V injected in series (no current),
# i2 the current through the series source from driver to load side with
# 1 A injected into the load side. Middlebrook's combination of the two
# ratios, multiplied out, is -(x1 + i2)/(1 + x1 + i2). The ratio form
# divides by 1 + i2, which vanishes where the driver takes all the current.

proc measure::loop_gain {x1 i2} {
    set sum [cadd $x1 $i2]
    cdiv [cmul {-1 0} $sum] [cadd {1 0} $sum]
}

# rows: frequency x1_re x1_im i2_re i2_im, ascending frequency
proc measure::phase_margin {rows} {
    set pi [expr {acos(-1)}]
    set previous {}
    foreach row $rows {
        lassign $row frequency x1re x1im i2re i2im
        set gain [loop_gain [list $x1re $x1im] [list $i2re $i2im]]
        set magnitude [expr {hypot([lindex $gain 0], [lindex $gain 1])}]
        if {$magnitude == 0} {
            error "measure: zero loop gain at $frequency Hz"
        }
        set decibels [expr {20*log10($magnitude)}]
        set phase [expr {atan2([lindex $gain 1], [lindex $gain 0])*180/$pi}]
        if {$previous ne {}} {
            lassign $previous lastFrequency lastDecibels lastPhase lastRaw
            set step [expr {$phase - $lastRaw}]
            set step [expr {$step - 360*round($step/360.0)}]
            set unwrapped [expr {$lastPhase + $step}]
            if {$lastDecibels >= 0 && $decibels < 0} {
                set share [expr {$lastDecibels/($lastDecibels - $decibels)}]
                set crossing [expr {exp(log($lastFrequency) + $share*(log($frequency) - log($lastFrequency)))}]
                set crossingPhase [expr {$lastPhase + $share*($unwrapped - $lastPhase)}]
                return [dict create crossing_hz $crossing margin_deg [expr {180 + $crossingPhase}]]
            }
        } else {
            set unwrapped $phase
            if {$decibels < 0} {
                error "measure: loop gain below unity at the first frequency"
            }
            if {abs($phase) >= 90} {
                error "measure: no negative feedback at the first frequency (phase $phase)"
            }
        }
        set previous [list $frequency $decibels $unwrapped $phase]
    }
    error "measure: loop gain never crosses unity"
}

# input-referred noise by block
#
# values: the noise2 plot as name = rms volts, each name inoise_total
# followed by a device. A device's parts carry its name plus a suffix
# (.id and .1overf on transistors, _thermal on resistors) and are left out,
# so each device counts once.

proc measure::noise_shares {values groups} {
    set devices [dict create]
    dict for {name value} $values {
        if {[regexp {^inoise_total[._](.+)$} $name -> device]} {
            dict set devices $device $value
        }
    }
    if {[dict size $devices] == 0} {
        error "measure: no device noise in the summary"
    }
    set totals [dict create]
    foreach group [concat [dict keys $groups] other] {
        dict set totals $group 0.0
    }
    dict for {device value} $devices {
        set part 0
        foreach separator {. _} {
            set cut [string last $separator $device]
            if {$cut > 0 && [dict exists $devices [string range $device 0 [expr {$cut - 1}]]]} {
                set part 1
            }
        }
        if {$part} {
            continue
        }
        set owner other
        dict for {group pattern} $groups {
            if {[string match $pattern $device]} {
                set owner $group
                break
            }
        }
        dict set totals $owner [expr {[dict get $totals $owner] + $value*$value}]
    }
    dict for {group square} $totals {
        dict set totals $group [expr {sqrt($square)}]
    }
    return $totals
}

# start-up: one-period windows after the tone starts, sliding by step
#
# rows: time out. A window is good when its mean lies within tolerance of
# the operating point (out's .op value with settle low and no tone) and its
# tone gain lies within the gain limits. The channel counts as started at
# the start of the first window after which every window is good. Returns
# that time, or "never".

proc measure::first_row {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high)/2}]
        if {[lindex $times $middle] < $time} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return [expr {$low > 0 ? $low - 1 : 0}]
}

proc measure::started_at {rows operating tone_start period amplitude tolerance gain_min gain_max {step 50e-6}} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    foreach row $rows {
        lappend times [lindex $row 0]
        lappend values [lindex $row 1]
    }
    set end [lindex $times end]
    set count [llength $times]
    set windows {}
    for {set k 0} {$tone_start + $k*$step + $period <= $end * (1 + 1e-9)} {incr k} {
        lappend windows [expr {$tone_start + $k*$step}]
    }
    if {[llength $windows] == 0} {
        error "measure: the run ends before a whole tone period"
    }
    set started never
    set points 200
    foreach start $windows {
        set index [first_row $times $start]
        set sum 0.0
        set real 0.0
        set imaginary 0.0
        for {set k 0} {$k < $points} {incr k} {
            set time [expr {$start + ($k + 0.5)*$period/$points}]
            while {$index < $count - 2 && [lindex $times [expr {$index + 1}]] < $time} {
                incr index
            }
            set t0 [lindex $times $index]
            set t1 [lindex $times [expr {$index + 1}]]
            set v0 [lindex $values $index]
            set v1 [lindex $values [expr {$index + 1}]]
            set value [expr {$t1 > $t0 ? $v0 + ($v1 - $v0)*($time - $t0)/($t1 - $t0) : $v0}]
            set angle [expr {2*$pi*($time - $tone_start)/$period}]
            set sum [expr {$sum + $value}]
            set real [expr {$real + $value*cos($angle)}]
            set imaginary [expr {$imaginary + $value*sin($angle)}]
        }
        set mean [expr {$sum/$points}]
        set tone [expr {2*hypot($real, $imaginary)/$points}]
        set gain [expr {$tone > 0 ? 20*log10($tone/$amplitude) : -1e9}]
        set good [expr {abs($mean - $operating) <= $tolerance && $gain >= $gain_min && $gain <= $gain_max}]
        if {!$good} {
            set started never
        } elseif {$started eq "never"} {
            set started $start
        }
    }
    return $started
}

# settle release: how long after settle falls out last lies outside the
# band around its operating point; 0 when it never leaves, "never" when it
# is still outside at the end of the run
proc measure::release_time {rows operating tolerance fall} {
    if {[lindex $rows end 0] <= $fall} {
        error "measure: the run ends before settle falls"
    }
    set last {}
    foreach row $rows {
        lassign $row time value
        if {$time >= $fall && abs($value - $operating) > $tolerance} {
            set last $time
        }
    }
    if {$last eq {}} {
        return 0.0
    }
    if {$last == [lindex $rows end 0]} {
        return never
    }
    return [expr {$last - $fall}]
}

# largest distance of out from its operating point, from start seconds after
# settle falls to the end of the run
proc measure::peak_deviation {rows operating fall start} {
    if {![string is double -strict $start] || $start < 0} {
        error "measure: not a start offset: $start"
    }
    set from [expr {$fall + $start}]
    set peak {}
    foreach row $rows {
        lassign $row time value
        if {$time >= $from && ($peak eq {} || abs($value - $operating) > $peak)} {
            set peak [expr {abs($value - $operating)}]
        }
    }
    if {$peak eq {}} {
        error "measure: the run ends before [format %g $start] s after settle falls"
    }
    return $peak
}

# trim: the code whose corner lies nearest the target
proc measure::nearest_code {corners target} {
    if {[llength $corners] != 8} {
        error "measure: expected 8 trim codes, got [llength $corners]"
    }
    set best {}
    set code 0
    foreach value $corners {
        set distance [expr {abs($value - $target)}]
        if {$best eq {} || $distance < [lindex $best 0]} {
            set best [list $distance $code $value]
        }
        incr code
    }
    lrange $best 1 2
}

# values of one name in the order the deck printed them
proc measure::read_series {path name} {
    set lines [split [read_text $path] \n]
    set series {}
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> found value]
                || $found ne $name || ![string is double -strict $value]} {
            error "measure: $path: cannot read: $line"
        }
        lappend series $value
    }
    return $series
}

# post scripts: read what the deck wrote in SIGNOFF_DIR, print name = value

proc measure::folder {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "measure: SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

proc measure::main {command arguments} {
    set folder [folder]
    switch -- $command {
        loop {
            foreach loop $arguments {
                set rows [read_table [file join $folder loop_$loop.txt] 5]
                set margin [phase_margin $rows]
                puts [format "pm_%s_deg = %.4g" $loop [dict get $margin margin_deg]]
                puts [format "crossing_%s_hz = %.4g" $loop [dict get $margin crossing_hz]]
            }
        }
        noise {
            set groups [dict create ota *.xota.* chain *.xchain?.* filter *.xfilter.* \
                buffer *.xbuffer.* replica *.xreplica.* bias *.xbias.* source rsource]
            set shares [noise_shares [read_values [file join $folder noise_summary.txt]] $groups]
            dict for {group value} $shares {
                puts [format "noise_%s_uvrms = %.4g" $group [expr {$value*1e6}]]
            }
        }
        release {
            lassign $arguments fall start
            if {![string is double -strict $fall]} {
                error "measure: not a settle fall time: $fall"
            }
            set operating [dict get [read_values [file join $folder release_op.txt]] out_op]
            set rows [read_table [file join $folder release.txt] 2]
            set time [release_time $rows $operating 0.01 $fall]
            puts [format "release_peak_mv = %.4g" [expr {[peak_deviation $rows $operating $fall 0]*1e3}]]
            # still outside the band at the end: a figure far past any limit
            set figure [expr {$time eq "never" ? 1000 : $time*1e3}]
            puts [format "release_ms = %.4g" $figure]

            # the input step case is measured only when its start offset is given
            if {$start ne {}} {
                set rows [read_table [file join $folder release_step.txt] 2]
                set peak [peak_deviation $rows $operating $fall $start]
                set time [release_time $rows $operating 0.01 $fall]
                puts [format "step_peak_mv = %.4g" [expr {$peak*1e3}]]
                puts [format "step_release_ms = %.4g" [expr {$time eq "never" ? 1000 : $time*1e3}]]
            }
        }
        startup {
            lassign $arguments tone_start period amplitude ramp_end
            set operating [dict get [read_values [file join $folder startup_op.txt]] out_op]
            set rows [read_table [file join $folder startup.txt] 2]
            set started [started_at $rows $operating $tone_start $period $amplitude 0.01 39 41]
            # never started within the run: a figure far past any limit
            set figure [expr {$started eq "never" ? 1000 : ($started - $ramp_end)*1e3}]
            puts [format "settle_ms = %.4g" $figure]
        }
        trim {
            lassign [nearest_code [read_series [file join $folder trim_raw.txt] f_hp_hz] 250] code value
            puts "trim_code = $code"
            puts [format "f_hp_trimmed_hz = %.4g" $value]
        }
        default {
            error "measure: unknown command $command"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {measure::main [lindex $::argv 0] [lrange $::argv 1 end]} message]} {
        puts stderr $message
        exit 1
    }
}
