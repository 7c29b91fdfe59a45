# model bench arithmetic and the model's testbench on hand-written parameters
source [file join $root benches model.tcl]

# corner error against the transistors, in both orders
check model_error_high {model::hp_error_pct 275 250} 10.0 1e-9
check model_error_low {model::hp_error_pct 225 250} 10.0 1e-9
check model_error_swapped_high {model::hp_error_pct 250 275} 9.0909 1e-4
check model_error_swapped_low {model::hp_error_pct 250 225} 11.1111 1e-4
check model_error_zero_reference {model::hp_error_pct 250 0} error
check model_error_not_a_number {model::hp_error_pct 250 nan} error

# SPICE values and the load taken from the fixture
check model_value_pico {model::spice_value 2p} 2e-12 1e-24
check model_value_mega {model::spice_value 1.5meg} 1.5e6 1e-6
check model_value_milli {model::spice_value 3M} 3e-3 1e-15
check model_value_plain {model::spice_value 1e-9} 1e-9 1e-21
check model_value_garbled {model::spice_value 2x} error
check model_load {model::load_capacitance [file join $root benches fixture.spice]} 2e-12 1e-24
check model_no_load {model::load_capacitance [file join $here cases model_fixture_no_load.spice]} error

# figures from mixed output; a missing one is an error
set printed "Doing analysis\nr_chain_ohm = 3.17091E+09\nnote = text\n gm_s =  4.5e-05 \n"
check model_figures_read {dict get [model::figures $printed] r_chain_ohm} 3.17091e9 1
check model_figures_spaced {dict get [model::figures $printed] gm_s} 4.5e-5 1e-12
check model_figures_text {dict exists [model::figures $printed] note} 0
check model_figures_missing {model::require [model::figures $printed] {gm_s gout_s} test} error

# spectra: log-log interpolation and the white plus 1/f fit
set falling {{100 1e-15} {1000 1e-16} {10000 1e-17}}
check model_interpolate {model::interpolate $falling 316.227766} 3.16228e-16 1e-20
check model_interpolate_on_point {model::interpolate $falling 1000} 1e-16 1e-24
check model_interpolate_beyond {model::interpolate $falling 2e4} error
check model_interpolate_negative {model::interpolate {{100 -1e-15} {1000 1e-16}} 300} error

proc flicker_rows {white corner scale} {
    set rows {}
    for {set k 0} {$k <= 50} {incr k} {
        set frequency [expr {10**($k/10.0)}]
        lappend rows [list $frequency [expr {$scale*$white*sqrt(1 + $corner/$frequency)}]]
    }
    return $rows
}
check model_fit_white {lindex [model::flicker_fit [flicker_rows 30e-9 700 1] 10 10e3] 0} 30e-9 1e-14
check model_fit_corner {lindex [model::flicker_fit [flicker_rows 30e-9 700 1] 10 10e3] 1} 700 1e-3
check model_fit_no_flicker {lindex [model::flicker_fit [flicker_rows 30e-9 0 1] 10 10e3] 1} 0 1e-6
check model_fit_too_few {model::flicker_fit [flicker_rows 30e-9 700 1] 10 11} error

# parameters from block figures: the ota's bridge leaves both of its shunts
set blocks [measure::read_values [file join $here cases model_blocks.txt]]
set otaNoise [flicker_rows 30e-9 700 45e-6]
set chainNoise {{1 1.7e-15} {1000 1.7e-15} {100000 1.7e-15}}
set parameters [model::parameters $blocks $otaNoise $chainNoise 2e-12]
check model_parameter_bridge {dict get $parameters c_bridge} -7.9e-15 1e-21
check model_parameter_x {dict get $parameters c_x} 1.9612e-12 1e-19
check model_parameter_out {dict get $parameters c_out} 2.676e-13 1e-20
check model_parameter_white {dict get $parameters vn_white} 30e-9 1e-14
check model_parameter_corner {dict get $parameters f_flicker} 700 1e-3
check model_parameter_chain {dict get $parameters in_chain} 1.7e-15 1e-21
check model_parameter_missing {
    model::parameters [measure::read_values [file join $here cases model_blocks_short.txt]] $otaNoise $chainNoise 2e-12
} error
check model_noise_garbled {measure::read_table [file join $here cases model_noise_garbled.txt] 2} error

# the parameter file as written, read back
set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] saitrak_model_[pid]]
file mkdir $folder
model::write_parameters [file join $folder parameters.txt] $parameters
set written [measure::read_text [file join $folder parameters.txt]]
check model_written_r {expr {[lindex [regexp -inline -line {^r_chain (\S+)$} $written] 1]}} 3e9 1
check model_written_c2 {expr {[lindex [regexp -inline -line {^c2 (\S+)$} $written] 1]}} 2e-13 1e-19
check model_written_missing {model::write_parameters [file join $folder short.txt] [dict remove $parameters gm]} error

# decks: trim bits and the channel's ac deck with the run's files
set deck [model::block_deck HEADER NETLIST 1.8 {5}]
check model_deck_header {expr {[string first ".include HEADER" $deck] >= 0}} 1
check model_deck_trim {regexp {vtrim2 dc = 1.8\s+alter vtrim1 dc = 0.0\s+alter vtrim0 dc = 1.8} $deck} 1
check model_deck_filled {regexp {\{(header|netlist|wires|trim_sweep)\}} $deck} 0
set channel [split [model::channel_deck HEADER NETLIST] \n]
check model_channel_includes {lrange $channel 1 2} {{.include HEADER} {.include NETLIST}}
check model_channel_root {string first {$ROOT} [join $channel \n]} -1

# the model's testbench on hand-written parameters: c1/c2 = 100 and
# 1/(2 pi 1 GOhm 200 fF) = 795.8 Hz, the corner taken 3 dB under the peak
set binary [file join $root build model saitrak_tb]
proc run_model {binary file arguments} {
    model::figures [model::run_testbench $binary $file $arguments]
}
set known [run_model $binary [file join $here cases model_known.txt] {}]
check model_known_peak {dict get $known model_peak_db} 40.0 0.02
check model_known_corner {dict get $known model_f_hp_hz} 795.8 8
check model_known_noise {dict get $known model_noise_uvrms} 0.99 0.03
check model_missing_file {run_model $binary [file join $here cases no_such_file.txt] +measure=hp} error
check model_missing_key {run_model $binary [file join $here cases model_missing_key.txt] +measure=hp} error
check model_garbled_value {run_model $binary [file join $here cases model_garbled.txt] +measure=hp} error
check model_extra_word {run_model $binary [file join $here cases model_extra_word.txt] +measure=hp} error
check model_given_twice {run_model $binary [file join $here cases model_twice.txt] +measure=hp} error

# the bench stops without its environment
set saved [array get ::env SIGNOFF_*]
foreach {name value} $saved {
    unset ::env($name)
}
check model_no_environment {model::environment} error
array set ::env $saved
file delete -force $folder
