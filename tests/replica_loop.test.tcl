source [file join $root benches replica_loop.tcl]
set netlist [measure::read_text [file join $here cases split_cell.spice]]

proc probed_line {text prefix} {
    foreach line [split $text \n] {
        if {[string match -nocase "$prefix *" $line]} {
            return $line
        }
    }
    return none
}

set probed [split_pin $netlist replica_bias XMSENSE 2 loop]
check split_gate_renamed {lrange [probed_line $probed XMSENSE] 0 4} {XMSENSE control loop_load tail tail}
check split_voltage_probe {probed_line $probed vloop} {vloop loop_load drain dc 0 ac {probe_v}}
check split_current_probe {probed_line $probed iloop} {iloop 0 loop_load dc 0 ac {probe_i}}
check split_other_cell_untouched {probed_line $probed XMOTHER} {XMOTHER control drain tail tail sky130_fd_pr__pfet_01v8_lvt l=4 w=0.5}
check split_line_count {expr {[llength [split $probed \n]] - [llength [split $netlist \n]]}} 2
check split_missing_device {split_pin $netlist replica_bias XMNONE 2 loop} error
check split_missing_cell {split_pin $netlist no_such_cell XMSENSE 2 loop} error
