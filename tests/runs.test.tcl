# reading signoff sim output in the flows outside sign-off
source [file join $root flow runs.tcl]

set printed "fixedgate ss_cold temp=70.0: f_hp_replica_hz=189.9, f_hp_fixed_hz=267.9, note=text
fixedgate ss_cold temp=0.0: f_hp_replica_hz=212.4
fixedgate ss_cold_x temp=0.0: f_hp_replica_hz=1
fixedgate tt temp=0.0: f_hp_replica_hz=243.5"
check runs_figures_where {dict keys [runs::figures $printed fixedgate ss_cold]} {temp=70.0 temp=0.0}
check runs_figures_value {dict get [runs::figures $printed fixedgate ss_cold] temp=70.0 f_hp_fixed_hz} 267.9
check runs_figures_text {dict exists [runs::figures $printed fixedgate ss_cold] temp=70.0 note} 0
check runs_figures_none {dict size [runs::figures $printed fixedgate ff_hot]} 0
check runs_by_temperature {dict get [runs::by_temperature $printed fixedgate ss_cold] 0 f_hp_replica_hz} 212.4
check runs_no_temperature {dict keys [runs::by_temperature "noise tt: vn_in_uvrms=4.22" noise tt]} {{}}

check runs_corners {runs::corners [file join $root signoff saitrak.limits.toml]} {tt 1.8 ss_cold 1.62 ss_hot 1.62 ff_cold 1.98 ff_hot 1.98}
check runs_corners_missing {runs::corners [file join $here cases no_such_limits.toml]} error
check runs_corners_no_vdd {runs::corners [file join $here cases runs_corner_no_vdd.toml]} error
