source [file join $root flow sim.tcl]

proc printed {name} {
    global here
    measure::read_text [file join $here cases $name]
}

proc tally {name status {judged 1} {bench tran}} {
    set result [sim::tally $bench tt [printed $name] $status $judged]
    list [dict get $result met] [dict get $result missed] [expr {[dict get $result failure] ne ""}]
}

check sim_rows_met {tally sim_tran.txt 0} {3 0 0}
check sim_row_missed {tally sim_tran_missed.txt 1} {2 1 0}
check sim_row_garbled {tally sim_tran_garbled.txt 0} {2 0 1}
check sim_no_row {tally sim_tran_no_row.txt 0} {0 0 1}
check sim_crash {tally sim_tran_crash.txt 1} {0 0 1}
check sim_exit_one_without_miss {tally sim_tran.txt 1} {3 0 1}
check sim_exit_two_with_miss {tally sim_tran_missed.txt 2} {2 1 1}
check sim_figures_only {tally sim_chain.txt 0 0 chain} {0 0 0}
check sim_figures_only_empty {tally sim_tran_crash.txt 0 0 chain} {0 0 1}
check sim_figures_other_corner {dict get [sim::tally chain ss_cold [printed sim_chain.txt] 0 0] failure} "no figure printed"
check sim_missing_file {printed sim_no_such_bench.txt} error

check sim_judged_ac {expr {"ac" in [sim::judged_benches [file join $root signoff saitrak.toml]]}} 1
check sim_judged_model {expr {"model" in [sim::judged_benches [file join $root signoff saitrak.toml]]}} 1
check sim_judged_chain {expr {"chain" in [sim::judged_benches [file join $root signoff saitrak.toml]]}} 0

# every tracked file is out of date under -B, as in a fresh clone
proc dry_run {args} {
    global root
    exec make -n -B -C $root sim {*}$args 2>@1
}
proc line_of {text pattern} {
    lsearch -regexp [split $text \n] $pattern
}
check sim_makes_layout {
    set text [dry_run]
    set last [line_of $text {tclsh flow/sim.tcl}]
    set order 1
    foreach cell {input_network ota pseudo_resistor replica_bias reference_filter bias_tree midrail_buffer settle_switch} {
        set drawn [line_of $text "magic .*layout/$cell.tcl"]
        if {$drawn < 0 || $drawn > $last} {
            set order 0
        }
    }
    set model [line_of $text {verilator .*saitrak_tb}]
    expr {$order && $model >= 0 && $model < $last}
} 1
check sim_default_corner {regexp -line {tclsh flow/sim.tcl \S+ tt 0 .*\mmodel\M} [dry_run]} 1
check sim_corner_samples {regexp -line {tclsh flow/sim.tcl \S+ ss_cold 20 } [dry_run CORNER=ss_cold SAMPLES=20]} 1
