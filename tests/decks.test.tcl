# the benches run on ideal stand-ins whose figures are known in closed form

set deckRuns 0

proc run_deck {deck standin {post {}} {edit {}}} {
    global root deckRuns
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        saitrak_tests_[pid]_[incr deckRuns]]
    file delete -force $folder
    file mkdir $folder
    set model [measure::read_text $standin]
    foreach {old new} $edit {
        set model [string map [list $old $new] $model]
    }
    set standinCopy [file join $folder standin.spice]
    measure::write_text $standinCopy $model

    set fixture [string map [list ".include ../spice/saitrak.spice" ".include $standinCopy"] \
        [measure::read_text [file join $root benches fixture.spice]]]
    measure::write_text [file join $folder fixture.spice] $fixture

    # signoff supplies vdd and the cells; here the stand-in takes their place
    set lines [split [measure::read_text [file join $root benches $deck.sp]] \n]
    set text [join [linsert $lines 1 ".param vdd=1.8" ".include $standinCopy"] \n]
    set text [string map [list {$ROOT/benches/fixture.spice} [file join $folder fixture.spice]] $text]
    measure::write_text [file join $folder run.sp] $text

    set here [pwd]
    cd $folder
    catch {exec ngspice -b run.sp 2>@1} output
    cd $here
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    if {$post ne {}} {
        set ::env(SIGNOFF_DIR) $folder
        if {![catch {exec tclsh [file join $root benches measure.tcl] {*}$post} output]} {
            foreach line [split $output \n] {
                if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
                    dict set figures $name $value
                }
            }
        }
        unset ::env(SIGNOFF_DIR)
    }
    file delete -force $folder
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    dict get $figures $name
}

set channelModel [file join $here cases standin_channel.spice]
set loopModel [file join $here cases standin_loops.spice]
set chainModel [file join $here cases standin_chain.spice]

# ac: -100 through a 250 Hz high-pass and a 10 kHz low-pass
set ac [run_deck ac $channelModel]
check deck_ac_gain {figure $ac gain_1k_db} 39.681 0.02
check deck_ac_high_pass {figure $ac f_hp_hz} 238.5 2.0
check deck_ac_low_pass {figure $ac f_lp_hz} 10464 80
check deck_ac_tail_vsd {figure $ac tail_vsd_v} 0.5 0.001
check deck_ac_gate1 {figure $ac gate1_v} 0.3 0.001
set broken [run_deck ac $channelModel {} [list "xota vdd vss ota_reading" ""]]
check deck_ac_missing_tail {figure $broken tail_vsd_v} error

# tran: a cubic term gives 0.88 % third harmonic after the low-pass
set tran [run_deck tran $channelModel]
check deck_tran_gain {figure $tran gain_db} 39.922 0.03
check deck_tran_thd {figure $tran thd_pct} 0.879 0.02
set broken [run_deck tran $channelModel {} [list "rlp raw ota_out 1k noisy=0" ""]]
check deck_tran_missing_output {figure $broken gain_db} error

# noise: only the bench's 1 kohm source is noisy
set noise [run_deck noise $channelModel noise]
check deck_noise_total {figure $noise vn_in_uvrms} 0.4031 0.004
check deck_noise_source_share {figure $noise noise_source_uvrms} 0.4031 0.004
check deck_noise_ota_share {figure $noise noise_ota_uvrms} 0.0 0.001

# supply and supply rejection
set supply [run_deck supply $channelModel]
check deck_supply_current {figure $supply idd_ua} 10.0 0.05
set psrr [run_deck psrr $channelModel]
check deck_psrr {figure $psrr psrr_db} 79.72 0.05

# trim: the corner follows 0.6 + 0.1 b0 + 0.2 b1 + 0.4 b2; with the low-pass,
# code 5 (261.2 Hz) lies nearer 250 Hz than code 4 (238.5 Hz)
set trim [run_deck trim $channelModel trim]
check deck_trim_code1 {figure $trim f_hp_code1} 169.4 1.5
check deck_trim_code6 {figure $trim f_hp_code6} 283.6 2.5
check deck_trim_pick {figure $trim trim_code} 5
check deck_trim_corner {figure $trim f_hp_trimmed_hz} 261.2 2.0

# start-up: the high-pass transient and the cubic term keep a one-period mean
# off; trapezoid means of the same waveform are 10.56 mV for the window 0.15 ms
# after the tone and 9.83 mV for the one at 0.20 ms
set startup [run_deck startup $channelModel {startup 2e-3 1e-3 1e-3 10e-6}]
check deck_startup {figure $startup settle_ms} 2.19 0.011

# release: the settle bump of 50 mV decays with 0.1 ms behind the 15.9 us
# low-pass, so out is within 10 mV 0.1 ms ln(5 x 0.1/0.0841) after settle falls
set release [run_deck release $channelModel {release 3e-3}]
check deck_release {figure $release release_ms} 0.1785 0.003
check deck_release_peak {figure $release release_peak_mv} 50.0 0.2

# loops: two-pole loops of known margin
set loop [run_deck loop $loopModel {loop ota buffer ota_settle buffer_settle}]
check deck_loop_ota {figure $loop pm_ota_deg} 52.56 0.5
check deck_loop_ota_crossing {figure $loop crossing_ota_hz} 78611 800
check deck_loop_buffer {figure $loop pm_buffer_deg} 84.37 0.5
check deck_loop_ota_settle {figure $loop pm_ota_settle_deg} 52.56 0.5
check deck_loop_buffer_settle {figure $loop pm_buffer_settle_deg} 84.37 0.5

# replica loop at trim weights 1.0, 0.6 and 1.3 (codes 4, 0, 7)
set replica [run_deck replica_loop $loopModel {loop replica replica_code0 replica_code7}]
check deck_replica_code4 {figure $replica pm_replica_deg} 51.90 0.5
check deck_replica_crossing {figure $replica crossing_replica_hz} 7862 80
check deck_replica_code0 {figure $replica pm_replica_code0_deg} 62.18 0.5
check deck_replica_code7 {figure $replica pm_replica_code7_deg} 46.68 0.5

# midpoints return 0.4 and 0.25; the worst is taken in either order
set midpoint [run_deck midpoint $loopModel]
check deck_midpoint_worst {figure $midpoint midpoint_return} 0.4 0.002
set swapped [run_deck midpoint $loopModel {} [list "sense_mid1 vss 0.4" "sense_mid1 vss 0.25" "sense_mid2 vss 0.25" "sense_mid2 vss 0.4"]]
check deck_midpoint_worst_swapped {figure $swapped midpoint_return} 0.4 0.002


# chain: 3 Gohm, 37.7 pA from vmid, drain and gate0 0.2 V below vmid
set chain [run_deck chain $chainModel]
check deck_chain_resistance {figure $chain r_chain_ohm} 3.0e9 3e7
check deck_chain_current {figure $chain i_f_pa} 37.7 0.1
check deck_chain_vsd {figure $chain replica_vsd_v} 0.2 0.001
check deck_chain_vsg {figure $chain replica_vsg_v} 0.2 0.001
check deck_chain_gates {list [figure $chain gate1_v] [figure $chain gate2_v]} {0.31 0.32}
check deck_chain_well {figure $chain well_lift_v} 0.09 0.001
set broken [run_deck chain $chainModel {} [list "bdrain drain vss v = v(vmid) - 0.2" ""]]
check deck_chain_missing_drain {figure $broken replica_vsd_v} error
