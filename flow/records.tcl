set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow pool.tcl]
source [file join $root flow runs.tcl]
cd $root

set config flow/records.toml
set folder build/records
set slots 2
set record [lindex $argv 0]
if {$record ni {thd artifact}} {
    puts stderr "usage: tclsh flow/records.tcl thd|artifact"
    exit 1
}

if {[catch {dict keys [runs::corners signoff/saitrak.limits.toml]} corners]} {
    puts stderr "records: $corners"
    exit 1
}

file mkdir $folder
set figures [dict create]
set failures [dict create]
set runs 0

# a run is keyed by its bench, corner and tag, and sets its parameters through --at
proc run_folder {key} {
    global folder
    lassign $key bench corner tag
    file join $folder ${bench}_${corner}_$tag
}

proc job {key parameters} {
    global config
    lassign $key bench corner
    set command [list signoff sim -j 1 $config $bench --corner $corner --out [run_folder $key]]
    foreach {name value} $parameters {
        lappend command --at $name=$value
    }
    list $key $command
}

proc report {key output status} {
    global figures failures runs
    lassign $key bench corner
    incr runs
    set found [runs::figures $output $bench $corner]
    dict for {where values} $found {
        dict for {name value} $values {
            dict set figures $key $name $value
        }
    }
    if {[dict size $found] == 0} {
        dict set failures $key "no figures (exit $status): [runs::first_line $output]"
    } elseif {![runs::extracted [run_folder $key] $bench]} {
        dict set failures $key "the drawn cells were not simulated from their extraction"
    }
    puts "records: $key [expr {[dict exists $failures $key] ? [dict get $failures $key] : "done"}]"
}

proc figure {key name} {
    global figures
    if {[dict exists $figures $key $name]} {
        return [dict get $figures $key $name]
    }
    return {}
}

# the corner with the largest figure, tt when no run gave one
proc worst_corner {keys name} {
    set worst tt
    set largest {}
    foreach key $keys {
        set value [figure $key $name]
        if {$value ne {} && ($largest eq {} || $value > $largest)} {
            set largest $value
            set worst [lindex $key 1]
        }
    }
    return $worst
}

# tt first, then the worst corner when it is another
proc chosen_corners {worst} {
    expr {$worst eq "tt" ? {tt} : [list tt $worst]}
}

proc number {value {digits 3}} {
    if {$value eq {}} {
        return "failed"
    }
    format %.${digits}g $value
}

proc fixed {value {places 3}} {
    if {$value eq {}} {
        return "failed"
    }
    format %.${places}f $value
}

# document text

# a number keeps its unit on the same line
proc paragraph {args} {
    set lines {}
    set line ""
    set text [join $args " "]
    regsub -all {([0-9]) (kHz|Hz|mVpp|mV/s|mV|ms|us|s|V|%|dB|pF)(?=[\s,.)]|$)} $text "\\1\x01\\2" text
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 79} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line
    return "[string map [list \x01 " "] [join $lines \n]]\n\n"
}

# a, b and c
proc series {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc heading {title mark} {
    return "$title\n[string repeat $mark [string length $title]]\n\n"
}

proc table {header rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row [list $header {*}$rows] {
        set mark "*"
        foreach cell $row {
            append text "   $mark - $cell\n"
            set mark " "
        }
    }
    return "$text\n"
}

proc failure_notes {} {
    global failures
    if {[dict size $failures] == 0} {
        return ""
    }
    set text "These runs failed, and their cells read \"failed\":\n\n"
    dict for {key message} $failures {
        append text "- [join $key { }]: $message\n"
    }
    return "$text\n"
}

proc write_document {path text} {
    set handle [open $path w]
    puts $handle [string trimright $text]
    close $handle
}

# distortion records

set amplitudes {0.5 1 2 3 4 5}
set frequencies {100 250 500 1000 2000 5000}

proc thd_key {corner amplitude frequency} {
    list thd $corner [format %gmvpp_%ghz $amplitude $frequency]
}

proc thd_cell {corner amplitude frequency name} {
    set value [figure [thd_key $corner $amplitude $frequency] $name]
    switch -- $name {
        thd_pct {
            set text [number $value]
            if {$value ne {} && $value > 1} {
                append text " (over 1 %)"
            }
            return $text
        }
        gain_db {
            return [fixed $value 2]
        }
        default {
            return [fixed $value 3]
        }
    }
}

# input amplitude where THD first reaches 1 %, interpolated between points
proc thd_limit_crossing {corner} {
    global amplitudes
    set previous {}
    foreach amplitude $amplitudes {
        set value [figure [thd_key $corner $amplitude 1000] thd_pct]
        if {$value eq {}} {
            return "at an amplitude that a failed run leaves open"
        }
        if {$value >= 1} {
            if {$previous eq {}} {
                return "below $amplitude mVpp"
            }
            lassign $previous lastAmplitude lastValue
            set share [expr {(1 - $lastValue)/($value - $lastValue)}]
            return [format "near %.1f mVpp" [expr {$lastAmplitude + $share*($amplitude - $lastAmplitude)}]]
        }
        set previous [list $amplitude $value]
    }
    return "at no amplitude up to [lindex $amplitudes end] mVpp"
}

proc thd_table {chosen label points amplitude frequency} {
    set header [list $label]
    foreach corner $chosen {
        lappend header "THD $corner (%)" "Gain $corner (dB)" "Mean of out $corner (V)"
    }
    set rows {}
    foreach point $points {
        set row [list $point]
        foreach corner $chosen {
            foreach name {thd_pct gain_db out_mean_v} {
                if {$amplitude eq {}} {
                    lappend row [thd_cell $corner $point $frequency $name]
                } else {
                    lappend row [thd_cell $corner $amplitude $point $name]
                }
            }
        }
        lappend rows $row
    }
    table $header $rows
}

proc run_thd {} {
    global corners amplitudes frequencies slots folder failures runs figures

    # the specification's point at every corner picks the worst one
    set jobs {}
    set firstKeys {}
    foreach corner $corners {
        set key [thd_key $corner 2 1000]
        lappend firstKeys $key
        lappend jobs {*}[job $key {amplitude_pp 0.002 frequency 1000}]
    }
    pool::run $jobs $slots report
    set worst [worst_corner $firstKeys thd_pct]
    set chosen [chosen_corners $worst]

    set jobs {}
    foreach corner $chosen {
        foreach amplitude $amplitudes {
            if {$amplitude != 2} {
                set key [thd_key $corner $amplitude 1000]
                lappend jobs {*}[job $key [list amplitude_pp [expr {$amplitude*1e-3}] frequency 1000]]
            }
        }
        foreach frequency $frequencies {
            if {$frequency != 1000} {
                set key [thd_key $corner 2 $frequency]
                lappend jobs {*}[job $key [list amplitude_pp 0.002 frequency $frequency]]
            }
        }
    }
    pool::run $jobs $slots report

    # data for the plot
    set handle [open [file join $folder thd.txt] w]
    puts $handle "# made by flow/records.tcl (make thd), extracted cells"
    puts $handle "# corner sweep amplitude_mvpp frequency_hz gain_db thd_pct out_mean_v mean_drift_mv"
    foreach corner $chosen {
        foreach amplitude $amplitudes {
            lappend points [list $corner amplitude $amplitude 1000]
        }
        foreach frequency $frequencies {
            lappend points [list $corner frequency 2 $frequency]
        }
    }
    foreach point $points {
        lassign $point corner sweep amplitude frequency
        set line $point
        foreach name {gain_db thd_pct out_mean_v mean_drift_mv} {
            set value [figure [thd_key $corner $amplitude $frequency] $name]
            lappend line [expr {$value eq {} ? "nan" : $value}]
        }
        puts $handle [join $line " "]
    }
    close $handle

    # figures that the text quotes
    set pointList {}
    foreach key $firstKeys {
        lappend pointList "[number [figure $key thd_pct]] % ([lindex $key 1])"
    }
    set drift {0 - -}
    dict for {key values} $figures {
        if {[dict exists $values mean_drift_mv]} {
            set value [expr {abs([dict get $values mean_drift_mv])}]
            if {$value >= [lindex $drift 0]} {
                set drift [list $value [lindex $key 1] [string map {_ " and " mvpp " mVpp" hz " Hz"} [lindex $key 2]]]
            }
        }
    }
    set overList {}
    foreach corner $chosen {
        set over {}
        foreach {sweep points unit} [list amplitude $amplitudes mVpp frequency $frequencies Hz] {
            set listed {}
            foreach point $points {
                set key [expr {$sweep eq "amplitude" ? [thd_key $corner $point 1000] : [thd_key $corner 2 $point]}]
                set value [figure $key thd_pct]
                if {$value ne {} && $value > 1} {
                    lappend listed $point
                }
            }
            if {[llength $listed]} {
                lappend over "[series $listed] $unit"
            }
        }
        lappend overList "[expr {[llength $over] ? "the points at [join $over { and at }]" : "no point"}] at $corner"
    }
    set crossings {}
    foreach corner $chosen {
        lappend crossings "[thd_limit_crossing $corner] at $corner"
    }

    set text ".. made by flow/records.tcl (make thd); edit the script, not this file\n\n"
    append text [heading "Distortion records" =]
    append text [paragraph \
        "The specification limits THD to 1 % at 1 kHz and 2 mVpp only. The two sweeps" \
        "below record how far the channel stands from that point in input amplitude and" \
        "in frequency. They gate nothing, and every point over 1 % is marked as over." \
        "Over 1 % are [join $overList {, and }]."]
    append text [paragraph \
        "THD grows steeply with the swing and is highest near the 250 Hz corner, where" \
        "the pseudo-resistor chain across C2 carries as much of the feedback current as" \
        "C2 itself. Out's mean moves down as the swing and the frequency grow, which" \
        "takes up part of the output range, so the tables give it beside THD and gain." \
        "The design review of the first channel, on that channel's schematic, found the" \
        "1 % limit reached near 2.8 mVpp at ss_cold and 0.98 % at 250 Hz at tt. This" \
        "channel reaches 1 % [thd_limit_crossing $worst] at $worst and gives" \
        "[number [figure [thd_key tt 2 250] thd_pct]] % at 250 Hz at tt."]
    append text [paragraph \
        "Every figure was simulated on the transistors by `make thd` (flow/records.tcl," \
        "`signoff sim` on flow/records.toml with benches/records/thd.sp), with every" \
        "leaf cell from its extracted layout and the wiring between them from the" \
        "estimates in spice/wires.spice, at trim code 4 with a 2 pF load. The tone starts" \
        "at the operating point. THD (ten harmonics) and gain come from ngspice's" \
        "fourier over one whole period that begins at 11 ms or after two periods," \
        "whichever is later, with a largest step of 2 us or 1/500 of the period. At" \
        "1 kHz and 2 mVpp this is the sign-off tran bench's run. Out's mean moved by at" \
        "most [format %.2g [lindex $drift 0]] mV between the window and the period" \
        "before it ([lindex $drift 1], [lindex $drift 2])."]
    append text [paragraph \
        "At 1 kHz and 2 mVpp the five corners give [join $pointList {, }]. The sweeps" \
        "were run at tt and at the worst of these, $worst, and not at the other corners."]

    append text [heading Amplitude -]
    append text [paragraph "THD and gain at 1 kHz. THD reaches 1 % [join $crossings { and }]."]
    append text [thd_table $chosen "Input (mVpp)" $amplitudes {} 1000]
    append text [paragraph \
        "The plot shows the same runs (`make plots`, flow/plot_thd.py on" \
        "build/records/thd.txt)."]
    append text ".. image:: thd_amplitude.png\n   :width: 600\n\n"

    append text [heading Frequency -]
    append text [paragraph "THD and gain at 2 mVpp. Below 1 kHz the gain follows the high-pass response."]
    append text [thd_table $chosen "Frequency (Hz)" $frequencies 2 {}]
    append text [failure_notes]
    write_document doc/thd.rst $text

    puts "records: thd, $runs runs, [dict size $failures] failed; doc/thd.rst and $folder/thd.txt written"
}

# artifact records

# run lengths and largest steps
set step_stop 0.1
set settle_stop 0.02
set artifact_stop 0.06
set powerup_stop 3
set powerup_step 1e-3
set check_stop 0.2
set check_step 20e-6

# recovery or start time in a chosen unit, "never" when still outside at the end
proc recovery {key {name release_ms} {scale 1}} {
    set value [figure $key $name]
    if {$value eq {}} {
        return "failed"
    }
    if {$value >= 1000} {
        return "never"
    }
    format %.3g [expr {$value*$scale}]
}

# one sentence on the recoveries of one case with settle, over the corners
proc recovery_sentence {opening tag corners stop} {
    set times {}
    set others {}
    set inside 1
    foreach corner $corners {
        set value [figure [list step $corner $tag] release_ms]
        if {$value eq {}} {
            lappend others "the run failed at $corner"
            set inside 0
        } elseif {$value >= 1000} {
            lappend others "out was still outside the band [format %g [expr {$stop*1e3 - 2}]] ms after the step at $corner"
            set inside 0
        } else {
            if {$value >= 1} {
                set inside 0
            }
            lappend times "[format %.3g [expr {$value*1e3}]] us ($corner)"
        }
    }
    set text $opening
    if {[llength $times]} {
        append text " out was back within 10 mV [join $times { and }] after the step"
        if {$inside} {
            append text " and stayed there through the release"
        }
        if {[llength $others]} {
            append text ", and"
        }
    }
    if {[llength $others]} {
        append text " [join $others {, and }]"
    }
    return "$text."
}

# out of the fine power-up run against the long one, at 10, 100 and 200 ms
proc powerup_check_text {} {
    set largest {}
    foreach name {out_10ms_v out_100ms_v out_200ms_v} {
        set fine [figure {powerup tt check} $name]
        set long [figure {powerup tt plain} $name]
        if {$fine eq {} || $long eq {}} {
            return "no comparison, because a run failed"
        }
        set difference [expr {abs($fine - $long)*1e3}]
        if {$largest eq {} || $difference > $largest} {
            set largest $difference
        }
    }
    format "within %.2g mV of the long run at 10, 100 and 200 ms" $largest
}

# out's .op value, as the deck wrote it for the release measure
proc out_operating {key} {
    lassign $key bench
    set files [glob -nocomplain [file join [run_folder $key] spec $bench * release_op.txt]]
    if {[llength $files] != 1} {
        return {}
    }
    set text [measure::read_text [lindex $files 0]]
    if {[regexp {out_op\s*=\s*(\S+)} $text -> value] && [string is double -strict $value]} {
        return $value
    }
    return {}
}

# one table row a figure, one cell a corner
proc corner_rows {chosen items cell} {
    set rows {}
    foreach {label item} $items {
        set row [list $label]
        foreach corner $chosen {
            lappend row [$cell $corner {*}$item]
        }
        lappend rows $row
    }
    return $rows
}

# recoveries with settle in us, without it in ms
proc step_cell {corner tag name} {
    set key [list step $corner $tag]
    switch -- $name {
        release_ms {
            return [recovery $key release_ms [expr {$tag eq "plain" ? 1 : 1e3}]]
        }
        out_op {
            return [fixed [out_operating $key]]
        }
    }
    fixed [figure $key $name]
}

proc powerup_cell {corner name} {
    global powerup_stop
    set key [list powerup $corner plain]
    switch -- $name {
        settle_ms {
            return [recovery [list startup $corner pulse] settle_ms]
        }
        release_ms {
            return [recovery $key]
        }
        creep_mv_per_s {
            return [number [figure $key $name]]
        }
        late_creep {
            set late [figure $key out_end_v]
            set early [figure $key out_to_v]
            if {$late eq {} || $early eq {}} {
                return failed
            }
            return [number [expr {($late - $early)*1e3/($powerup_stop - 1)}]]
        }
    }
    fixed [figure $key $name]
}

proc run_artifact {} {
    global corners slots folder failures runs
    global step_stop settle_stop artifact_stop powerup_stop powerup_step check_stop check_step

    # the step without settle at every corner picks the worst one
    set jobs {}
    set firstKeys {}
    foreach corner $corners {
        set key [list step $corner plain]
        lappend firstKeys $key
        lappend jobs {*}[job $key [list settle_level 0 step_height 0.05 stop_time $step_stop]]
    }
    pool::run $jobs $slots report
    set worst [worst_corner $firstKeys release_ms]
    set chosen [chosen_corners $worst]

    set jobs {}
    foreach corner $chosen {
        lappend jobs {*}[job [list step $corner settle] [list settle_level 1 step_height 0.05 stop_time $settle_stop]]
        lappend jobs {*}[job [list step $corner artifact] [list settle_level 1 step_height -1 stop_time $artifact_stop]]
        lappend jobs {*}[job [list powerup $corner plain] [list stop_time $powerup_stop max_step $powerup_step]]
        lappend jobs {*}[job [list startup $corner pulse] {}]
    }

    # the long step of the power-up run against a fine one over its first 0.2 s
    lappend jobs {*}[job [list powerup tt check] [list stop_time $check_stop max_step $check_step creep_from 0.1 creep_to 0.2]]
    pool::run $jobs $slots report

    # figures that the text quotes
    set plainList {}
    foreach key $firstKeys {
        lappend plainList "[recovery $key] ms ([lindex $key 1])"
    }
    set pulseList {}
    set endList {}
    set started 0
    foreach corner $chosen {
        lappend pulseList "[recovery [list startup $corner pulse] settle_ms] ms ($corner)"
        lappend endList "[fixed [figure [list powerup $corner plain] out_end_v]] V ($corner)"
        set value [figure [list powerup $corner plain] release_ms]
        if {$value ne {} && $value < 1000} {
            set started 1
        }
    }
    set header {Figure}
    foreach corner $chosen {
        lappend header $corner
    }

    set text ".. made by flow/records.tcl (make artifact); edit the script, not this file\n\n"
    append text [heading "Artifact records" =]
    append text [paragraph \
        "A disturbance at the input that drives out to a rail opens the channel's loop" \
        "and leaves x away from its operating point, and only the pseudo-resistor chain" \
        "across C2 brings it back. Settle does it at once. While settle is high, x is" \
        "tied to out and the reference filter is shorted, and when it falls the" \
        "filter's short opens first and out starts from its operating point" \
        "(Chain wells and settle). These records show what each path takes on the transistors." \
        "They gate nothing."]
    append text [paragraph \
        "Every figure was simulated by `make artifact` (flow/records.tcl, `signoff sim`" \
        "on flow/records.toml with the decks in benches/records/), with every leaf" \
        "cell from its extracted layout and the wiring between them from the estimates" \
        "in spice/wires.spice, at trim code 4 with a 2 pF load and the pins" \
        "driven as in benches/fixture.spice. The recovery time is the time after the" \
        "disturbance from which out stays within 10 mV of its operating point (out's" \
        ".op value with settle low and no input), measured by the release measure of" \
        "benches/measure.tcl. \"never\" means that out was still outside the band at the" \
        "end of the run."]
    append text [paragraph \
        "The worst corner is the one where out takes longest to come back from a 50 mV" \
        "step without settle, because that recovery rests on the chain alone. The five" \
        "corners give [join $plainList {, }], so every case was run at tt and at" \
        "$worst. The other corners ran only that step. In the first channel ss_cold" \
        "took longest, 38 ms."]

    append text [heading "Settle timing" -]
    if {$started} {
        set without "Without it, out ends the [format %g $powerup_stop] s run at [join $endList { and }],\
            and the start times are given under Power-up below."
    } else {
        set without "Without it the channel did not start within the [format %g $powerup_stop] s run\
            at any corner recorded, and out stood at [join $endList { and }] at its end."
    }
    append text [paragraph \
        "The chip must assert settle after every power-up. With a 1 ms pulse the" \
        "channel starts [join $pulseList { and }] after the supply ramp. $without"]
    append text [paragraph \
        "The chip must also assert settle together with its stimulator, with the pulse" \
        "starting at the step." \
        [recovery_sentence "With a 1 ms pulse from a 50 mV step," settle $chosen $settle_stop] \
        [recovery_sentence "After a -1 V step with the same pulse," artifact $chosen $artifact_stop] \
        "Without settle a 50 mV step keeps out outside the band for the times given" \
        "above. Not run: a step of the other sign, a pulse shorter than 1 ms or later" \
        "than the step, a disturbance that returns while settle is high, and the -1 V" \
        "step without settle."]

    append text [heading "Step while running" -]
    append text [paragraph \
        "A 50 mV step with a 1 us edge reaches the input at 2 ms, with the channel at" \
        "its operating point and no tone (benches/records/step.sp). Without settle out" \
        "is driven to its floor and comes back through the chain. With settle, a 1 ms" \
        "pulse starts with the step, and out's extremes come within the first" \
        "microseconds, while the step and the settle edge are still moving. The runs" \
        "last [format %g [expr {$step_stop*1e3}]] ms without settle and" \
        "[format %g [expr {$settle_stop*1e3}]] ms with it, with a largest step of 1 us."]
    set rows [corner_rows $chosen {
        "Operating point of out (V)" {plain out_op}
        "Recovery without settle (ms)" {plain release_ms}
        "Lowest out without settle (V)" {plain out_min_v}
        "Recovery with settle (us)" {settle release_ms}
        "Lowest out with settle (V)" {settle out_min_v}
        "Highest out with settle (V)" {settle out_max_v}
    } step_cell]
    append text [table $header $rows]

    append text [heading "Stimulator artifact" -]
    append text [paragraph \
        "A -1 V step with a 1 us edge reaches the input at 2 ms, with the same 1 ms" \
        "settle pulse from the step (benches/records/step.sp). C1 pulls x below vss," \
        "and out with it through the closed settle switch. The run lasts" \
        "[format %g [expr {$artifact_stop*1e3}]] ms with a largest step of 1 us."]
    set rows [corner_rows $chosen {
        "Lowest x (V)" {artifact x_min_v}
        "Lowest out (V)" {artifact out_min_v}
        "Highest out (V)" {artifact out_max_v}
        "Recovery (us)" {artifact release_ms}
        "Out at the end of the run (V)" {artifact out_end_v}
    } step_cell]
    append text [table $header $rows]

    append text [heading "Power-up" -]
    append text [paragraph \
        "The supply ramps to its corner voltage in 10 us with settle held low and no" \
        "input (benches/records/powerup.sp). The design review of the first channel" \
        "(finding R4) found out at 0.17 V after 1 s at tt, creeping up by about" \
        "50 mV/s. The run lasts [format %g $powerup_stop] s with a" \
        "largest step of [format %g [expr {$powerup_step*1e3}]] ms. The same deck at tt over" \
        "[format %g $check_stop] s with a largest step of [format %g [expr {$check_step*1e6}]] us" \
        "gave out [powerup_check_text]. The start is the time after the ramp from which" \
        "out stays within 10 mV of its operating point. The start with the 1 ms pulse" \
        "is the sign-off startup bench (benches/startup.sp, measured from the end of" \
        "the ramp to the first one-period window of a 1 kHz tone after which out's" \
        "mean and the tone's gain stay within their limits), run under the same" \
        "configuration."]
    set rows [corner_rows $chosen {
        "Out at 10 ms (V)" out_10ms_v
        "Out at 100 ms (V)" out_100ms_v
        "Out at 0.5 s (V)" out_from_v
        "Out at 1 s (V)" out_to_v
        "Out at the end of the run (V)" out_end_v
        "Creep from 0.5 to 1 s (mV/s)" creep_mv_per_s
        "Creep from 1 s to the end (mV/s)" late_creep
        "Start without settle (ms)" release_ms
        "Start with the 1 ms pulse (ms)" settle_ms
    } powerup_cell]
    append text [table $header $rows]
    append text [failure_notes]
    write_document doc/artifact.rst $text

    puts "records: artifact, $runs runs, [dict size $failures] failed; doc/artifact.rst written"
}

run_$record
if {[dict size $failures]} {
    exit 1
}
