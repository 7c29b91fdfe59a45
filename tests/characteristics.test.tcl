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
check values_quoted {dict get [characteristics::read_values [case characteristics_values_quoted.csv]] note_row {tt, with "a" comma}} 174.7
check values_3sigma_low_first {dict get [characteristics::read_values [case characteristics_values_3sigma.csv]] hp_corner_3sigma "tt 3sigma low"} 210.2
check values_3sigma_high_first {dict get [characteristics::read_values [case characteristics_values_3sigma.csv]] hp_corner_3sigma "ss_hot 3sigma low"} 174.7
check values_3sigma_high {dict get [characteristics::read_values [case characteristics_values_3sigma.csv]] hp_corner_3sigma "ss_hot 3sigma high"} 240.6
check values_3sigma_single {characteristics::read_values [case characteristics_values_3sigma_single.csv]} error
check values_open_quote {characteristics::read_values [case characteristics_values_open_quote.csv]} error
check csv_doubled_quote {characteristics::csv_fields {a,"say ""x"", y",c}} {a {say "x", y} c}
check split_read {dict get [characteristics::read_split [case characteristics_split.txt]] ss_cold total} 13.188
check split_short_line {characteristics::read_split [case characteristics_split_short.txt]} error
check model_run_read {dict get [characteristics::read_model [file join $here cases characteristics_model.txt]] transistor_f_hp_hz} 250
check model_run_missing {characteristics::read_model [file join $here cases characteristics_model_short.txt]} error
check model_run_garbled {characteristics::read_model [file join $here cases characteristics_model_garbled.txt]} error
check merge_same_name {characteristics::merge {{ss 1 2} {ss 1 2}}} {{{ss, ss} 1 2}}

check table_read {dict get [characteristics::read_table [case characteristics_table.md]] "High-pass -3 dB corner, 20 mismatch samples at every corner" where} "tt sample 10"
check table_read_least {dict get [characteristics::read_table [case characteristics_table.md]] "High-pass -3 dB corner, 20 mismatch samples at every corner" least} 179.27
check table_garbled {characteristics::read_table [case characteristics_table_garbled.md]} error
check table_no_header {characteristics::read_table [join [lrange [split [case characteristics_table.md] \n] 2 end] \n]} error

set places [characteristics::read_corners [measure::read_text [file join $root signoff saitrak.limits.toml]]]
check corners_read {dict get $places ss_hot} {process ss vdd 1.62 temp 70}
check corners_no_process {characteristics::read_corners [case characteristics_corner_no_process.toml]} error

check place_corner {characteristics::place ff_cold $places} ff_cold
check place_sample {characteristics::place "ss_hot sample 10" $places} "ss_hot, sample 10"
check place_3sigma {characteristics::place "ss_hot, 3sigma of 20 samples" $places} "ss_hot, 3 sigma of 20 samples"
check place_3sigma_unknown {characteristics::place "warm, 3sigma of 20 samples" $places} error
check place_fixed {characteristics::place "ss_cold temp=27 vdd=1.8" $places} "ss, 1.8 V, 27 C"
check place_temperature {characteristics::place "ff_hot temp=0.0" $places} "ff, 1.98 V, 0 C"
check place_garbled {characteristics::place "tt volts=1.8" $places} error
check place_unknown {characteristics::place "sf_hot" $places} error

check conditions_every {characteristics::conditions {tt ss_cold ss_hot ff_cold ff_hot} $places} "every corner"
check conditions_one {characteristics::conditions {tt} $places} tt
check conditions_fixed {characteristics::conditions {"tt temp=27 vdd=1.8" "ss_cold temp=27 vdd=1.8" "ss_hot temp=27 vdd=1.8" "ff_cold temp=27 vdd=1.8"} $places} "tt, ss and ff at 1.8 V and 27 C"
check conditions_swept {characteristics::conditions {"tt temp=0" "tt temp=70" "ss_cold temp=0" "ss_cold temp=70" "ss_hot temp=0" "ff_cold temp=70" "ff_hot temp=0"} $places} "0 and 70 C at every corner"
check conditions_samples {characteristics::conditions {"tt sample 1" "tt sample 2" "ff_hot sample 1"} $places} "mismatch samples at tt and ff_hot"
check conditions_none {characteristics::conditions {} $places} error

check typical_own_temperature {characteristics::typical {"tt temp=0" 1 "tt temp=27" 2 "tt temp=70" 3} $places} 2
check typical_own_temperature_reversed {characteristics::typical {"tt temp=70" 3 "tt temp=27" 2 "tt temp=0" 1} $places} 2
check typical_not_other_corner {characteristics::typical {ss_cold 5 tt 4} $places} 4
check typical_samples_only {characteristics::typical {"tt sample 1" 5 "tt sample 2" 4} $places} ""

check relabel_process_supply {characteristics::relabel "ss_cold, ss_hot" $places {process vdd}} "ss, 1.62 V"
check relabel_typical {characteristics::relabel tt $places {process vdd}} "tt, 1.8 V"
check relabel_process {characteristics::relabel "ff_cold, ff_hot" $places process} ff
check relabel_part {characteristics::relabel ss_hot $places process} ss_hot

check netlist_extracted {characteristics::netlist [file join $here cases characteristics_run] ac} "extracted cells"
check netlist_schematic {characteristics::netlist [file join $here cases characteristics_run] noise} schematic
check netlist_no_runs {characteristics::netlist [file join $here cases characteristics_run] model} error

check markdown_table {characteristics::markdown {Row tt} {{gain 40.07}}} "| Row | tt |\n|---|---|\n| gain | 40.07 |\n"
check splice_known {characteristics::splice [case characteristics_readme.md] "| new |\n"} [string map {"| old |" "| new |"} [case characteristics_readme.md]]
check splice_no_markers {characteristics::splice "# Saitrak\n\nno table\n" "| new |\n"} error
check splice_reversed {characteristics::splice "<!-- end of results -->\n$characteristics::begin\n" "| new |\n"} error
