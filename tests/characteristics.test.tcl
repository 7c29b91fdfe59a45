source [file join $root flow characteristics.tcl]

# a published amplifier: 2.2 uVrms over 7.2 kHz at 16 uA gives NEF 4.0
check nef_known {characteristics::nef 2.2 16 7200 300} 4.0 0.05
check nef_current_four_times {expr {[characteristics::nef 2.2 64 7200 300] / [characteristics::nef 2.2 16 7200 300]}} 2.0 0.001
check nef_negative_current {characteristics::nef 2.2 -16 7200 300} error

check span_rising {characteristics::span {179.3 250 325.3}} {179.3 325.3}
check span_falling {characteristics::span {325.3 250 179.3}} {179.3 325.3}
check span_empty {characteristics::span {}} error

check merge_equal_lines {characteristics::merge {{ss_cold 1 2} {ss_hot 1 2} {tt 1 3}}} {{{ss_cold, ss_hot} 1 2} {tt 1 3}}

proc case {name} {
    global here
    measure::read_text [file join $here cases $name]
}
check values_read {dict get [characteristics::read_values [case characteristics_values.csv]] gain_1k ss_cold} 39.8
check values_garbled {characteristics::read_values [case characteristics_values_garbled.csv]} error
check values_no_header {characteristics::read_values "gain_1k,tt,40.1,dB,schematic"} error
check values_missing {case no_such_values.csv} error
check split_read {dict get [characteristics::read_split [case characteristics_split.txt]] ss_cold total} 13.188
check split_short_line {characteristics::read_split [case characteristics_split_short.txt]} error
check model_run_read {dict get [characteristics::read_model [file join $here cases characteristics_model.txt]] transistor_f_hp_hz} 250
check model_run_missing {characteristics::read_model [file join $here cases characteristics_model_short.txt]} error
check model_run_garbled {characteristics::read_model [file join $here cases characteristics_model_garbled.txt]} error
