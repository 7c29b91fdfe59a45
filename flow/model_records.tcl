set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow pool.tcl]
source [file join $root flow runs.tcl]
source [file join $root benches model.tcl]
cd $root

set config flow/model_records.toml
set folder build/model_records
set slots 2
set failures {}
set outputs [dict create]
file mkdir $folder

proc note_failure {text} {
    global failures
    lappend failures $text
    puts stderr "model records: $text"
}

proc job {key out args} {
    global folder
    file delete -force $folder/$out
    list $key [list signoff sim -j 1 {*}$args --out $folder/$out]
}

proc gather {key output status} {
    global outputs
    dict set outputs $key [list $output $status]
    puts "model records: $key done (exit $status)"
}

# figures of one run by temperature ("" without --at); a run that printed none
# or did not simulate the drawn cells from their extraction is a failure
proc run_figures {key bench corner out} {
    global outputs folder
    lassign [dict get $outputs $key] output status
    set found [runs::by_temperature $output $bench $corner]
    if {[dict size $found] == 0} {
        note_failure "$bench at $corner printed no figures (exit $status): [runs::first_line $output]"
    } elseif {![runs::extracted $folder/$out $bench]} {
        note_failure "$bench at $corner did not simulate the drawn cells from their extraction"
        set found [dict create]
    }
    return $found
}

# channel noise from the transistors, and the model bench for the parameters
set jobs {}
lappend jobs {*}[job noise noise_transistors signoff/saitrak.toml noise --corner tt]
lappend jobs {*}[job model noise_model $config model_noise --corner tt]
pool::run $jobs $slots gather

set transistorNoise {}
set found [run_figures noise noise tt noise_transistors]
if {[dict exists $found "" vn_in_uvrms]} {
    set transistorNoise [dict get $found "" vn_in_uvrms]
} elseif {[dict size $found]} {
    note_failure "noise at tt printed no vn_in_uvrms"
}

set modelRun {}
set found [run_figures model model_noise tt noise_model]
if {[dict exists $found "" model_noise_uvrms]} {
    set modelRun [dict get $found ""]
} elseif {[dict size $found]} {
    note_failure "model_noise at tt printed no model_noise_uvrms"
}

# long record with the model bench's parameters
set spectrumFile $folder/noise_density.txt
file delete $spectrumFile
set record {}
set parameterFiles [glob -nocomplain $folder/noise_model/spec/model_noise/*/model_parameters.txt]
if {[llength $parameterFiles] != 1} {
    note_failure "expected one parameter file from model_noise at tt, found [llength $parameterFiles]"
} elseif {[catch {exec build/model/saitrak_tb +saitrak_parameters=[lindex $parameterFiles 0] \
        +measure=hp +spectrum=$spectrumFile +segments=8 +segment_log2=21 2>@1} output]} {
    note_failure "the model's long noise record failed: [lindex [split [string trim $output] \n] end]"
} else {
    set record [model::figures $output]
}

set densities {}
if {[dict exists $record model_record_noise_uvrms]} {
    if {[catch {
        set rows [measure::read_table $spectrumFile 3]
        set recorded [lmap row $rows {lrange $row 0 1}]
        set expected [lmap row $rows {list [lindex $row 0] [lindex $row 2]}]
        foreach frequency {1 10 100 1000 10000 20000} {
            lappend densities [list $frequency [model::interpolate $recorded $frequency] \
                [model::interpolate $expected $frequency]]
        }
    } message]} {
        note_failure "the model's noise spectrum: $message"
        set densities {}
    }
}

# trim table, one run for each process corner over temperature
set temperatures {0 10 20 30 40 50 60 70}
set processes {tt tt ss ss_cold ff ff_cold}
set jobs {}
foreach {process corner} $processes {
    lappend jobs {*}[job trim_$process trim_$process $config model_trim --corner $corner \
        --at temp=[join $temperatures ,]]
}
pool::run $jobs $slots gather

set trims [dict create]
foreach {process corner} $processes {
    set found [run_figures trim_$process model_trim $corner trim_$process]
    foreach temperature $temperatures {
        if {[dict exists $found $temperature model_trim_code]} {
            dict set trims $process $temperature [dict get $found $temperature]
        } elseif {[dict size $found]} {
            note_failure "model_trim at $corner printed no trim code at $temperature C"
        }
    }
}

# the document
proc number {value digits} {
    format "%.${digits}f" $value
}

set lines {}
lappend lines ".. made by flow/model_records.tcl (make records-model); edit the script, not this file" ""
lappend lines "Model records" "=============" ""
lappend lines "Every figure here comes from the real-number model (model/saitrak.sv) unless it" \
    "is named as the transistors' own. The model runs in its testbench" \
    "(build/model/saitrak_tb) on parameters that the model bench (benches/model.tcl)" \
    "takes from block runs on every leaf cell's extracted layout, with the wiring" \
    "between the cells from the estimates in spice/wires.spice. The records are" \
    "made by `make records-model` outside CI, with seed 1 for ngspice and for the" \
    "model's noise generator." ""

lappend lines "Input-referred noise" "--------------------" ""
if {[llength $densities] && $modelRun ne {}} {
    lappend lines "The parameters come from" \
        "`signoff sim $config model_noise --corner tt` (tt, 1.8 V, 27 C). The testbench" \
        "then recorded the model's output with the tone off in eight Hann-windowed" \
        "segments of 2^21 steps of 1 us (16.8 s in all) and referred it to the input bin" \
        "by bin through the model's own response. The density is averaged in twenty" \
        "bands a decade and read between bands at the frequencies below. The expected" \
        "density is the closed form for the same parameters, the ota's white and 1/f" \
        "noise times the noise gain |C1 + C_x + C2' + 1/(j 2 pi f R)|/C1 together with" \
        "the chain's noise current over 2 pi f C1, where C2' is C2 with the capacitance" \
        "that the chain, wiring and switch add across it. Near 1 Hz a band holds a" \
        "single bin, so the recorded density scatters there by about 20 %." ""
    lappend lines ".. list-table::" "   :header-rows: 1" "" \
        "   * - Frequency (Hz)" "     - Model, recorded (nV/rtHz)" "     - Model, expected (nV/rtHz)"
    foreach row $densities {
        lassign $row frequency density reference
        lappend lines "   * - $frequency"
        foreach value [list $density $reference] {
            set value [expr {$value*1e9}]
            lappend lines "     - [number $value [expr {$value < 100 ? 1 : 0}]]"
        }
    }
    lappend lines ""
    set transistorText [expr {$transistorNoise eq "" ? "is missing (see the failures below)" \
        : "is [number $transistorNoise 2] uVrms"}]
    lappend lines "Over 200 Hz to 10 kHz the record integrates to" \
        "[number [dict get $record model_record_noise_uvrms] 2] uVrms, and the model bench's" \
        "shorter run (two records of 131 ms) gives [number [dict get $modelRun model_noise_uvrms] 2] uVrms." \
        "The transistors' figure from .noise over the same band $transistorText" \
        "(`signoff sim signoff/saitrak.toml noise --corner tt`, with the same cells" \
        "extracted). The model carries the ota and the chain only, so the buffer," \
        "filter, replica and source shares are missing from it." ""

    lappend lines "The datasheet, section Noise, shows the recorded and the expected density as a" \
        "plot (`make plots`, flow/plot_noise.py on build/model_records/noise_density.txt)." ""

    lappend lines ".. list-table:: Model parameters at tt, 1.8 V, 27 C" "   :header-rows: 1" "" \
        "   * - Parameter" "     - Value"
    foreach {name label} {c1_pf "C1 (pF)" c2_ff "C2 (fF)" c_bridge_ff "Added to C2 by the chain, wiring and switch (fF)"
            c_x_pf "Shunt at x (pF)" c_out_ff "Shunt at out besides the load (fF)" r_chain_gohm "Chain resistance (GOhm)"
            gm_us "OTA gm (uS)" gout_ns "OTA output conductance (nS)" vn_white_nv "OTA white noise (nV/rtHz)"
            f_flicker_hz "OTA 1/f corner (Hz)" in_chain_fa "Chain noise current (fA/rtHz)"} {
        lappend lines "   * - $label" "     - [dict get $modelRun $name]"
    }
    lappend lines ""
} else {
    lappend lines "The noise record did not complete, see the failures below." ""
}

# the trim table, which the datasheet includes under Trim
set trim [list ".. made by flow/model_records.tcl (make records-model); edit the script, not this file" ""]
lappend trim "These corners come from the real-number model, with its parameters from block" \
    "runs on the extracted cells as described in the model records. At each corner" \
    "and temperature the chain's resistance is taken from the block" \
    "deck at trim codes 0 to 7, and the model's high-pass corner is measured with the" \
    "other parameters from code 4. The chosen code is the one whose corner lies" \
    "nearest 250 Hz. Each table is one run," \
    "`signoff sim $config model_trim --corner CORNER --at temp=[join $temperatures ,]`," \
    "which keeps the corner's process, supply and resistor and capacitor corners at" \
    "every temperature." ""
foreach {process corner} $processes {
    set title [dict get {tt "tt, 1.8 V" ss "ss, 1.62 V, res and cap high" ff "ff, 1.98 V, res and cap low"} $process]
    lappend trim $title [string repeat ~ [string length $title]] ""
    if {![dict exists $trims $process]} {
        lappend trim "No run completed at $corner, see the failures in the model records." ""
        continue
    }
    lappend trim ".. list-table:: Model high-pass corner (Hz), --corner $corner" "   :header-rows: 1" "" \
        "   * - Temperature (C)"
    for {set code 0} {$code < 8} {incr code} {
        lappend trim "     - Code $code"
    }
    lappend trim "     - Chosen code" "     - Corner at it (Hz)"
    foreach temperature $temperatures {
        if {![dict exists $trims $process $temperature]} {
            continue
        }
        set run [dict get $trims $process $temperature]
        lappend trim "   * - $temperature"
        for {set code 0} {$code < 8} {incr code} {
            lappend trim "     - [number [dict get $run model_f_hp_code${code}_hz] 1]"
        }
        lappend trim "     - [dict get $run model_trim_code]" "     - [number [dict get $run model_f_hp_trimmed_hz] 1]"
    }
    lappend trim ""
}

measure::write_text doc/trim_table.rst [join $trim \n]

lappend lines "High-pass corner over trim and temperature" "------------------------------------------" ""
lappend lines "The model's high-pass corner at every trim code from 0 to 70 C, from the same" \
    "block runs and testbench, is the trim table in the datasheet, section Trim." ""

lappend lines "Failures" "--------" ""
if {[llength $failures] == 0} {
    lappend lines "Every run completed."
} else {
    foreach failure $failures {
        lappend lines "- $failure"
    }
}
measure::write_text doc/model_records.rst [join $lines \n]
puts "model records: doc/model_records.rst and doc/trim_table.rst written, [llength $failures] failures"
exit [expr {[llength $failures] > 0}]
