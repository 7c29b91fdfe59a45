namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {c1 c2 c_bridge c_x c_out c_load r_chain gm gout vn_white f_flicker in_chain}
}
source [file join $model::root benches measure.tcl]

# figures printed as "name = number" by ngspice echo, meas or the testbench
proc model::figures {text} {
    set figures [dict create]
    set number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    foreach line [split $text \n] {
        if {[regexp "^\\s*(\[A-Za-z_\]\[A-Za-z0-9_\]*)\\s*=\\s*($number)(\\s|$)" $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc model::require {figures names where} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "model: $where printed no $name"
        }
    }
}

# SPICE value with an optional scale suffix (2p, 1.5meg, 10k)
proc model::spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} \
            $text -> mantissa suffix]} {
        error "model: not a SPICE value: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    expr {$mantissa * [dict get $scales [string tolower $suffix]]}
}

# the load capacitor that the channel benches put on out
proc model::load_capacitance {fixture} {
    foreach line [split [measure::read_text $fixture] \n] {
        if {[regexp -nocase {^\s*cload\s+out\s+0\s+(\S+)\s*$} $line -> value]} {
            return [spice_value $value]
        }
    }
    error "model: $fixture has no cload from out to 0"
}

# value at a frequency, log-log between the rows around it (rows: frequency value)
proc model::interpolate {rows frequency} {
    set previous {}
    foreach row $rows {
        lassign $row f v
        if {$f <= 0 || $v <= 0} {
            error "model: spectrum holds a value that is not positive at $f Hz"
        }
        if {$f >= $frequency && $previous ne {}} {
            lassign $previous f0 v0
            set share [expr {log($frequency/$f0)/log($f/$f0)}]
            return [expr {exp(log($v0) + $share*(log($v) - log($v0)))}]
        }
        if {$f == $frequency} {
            return $v
        }
        set previous $row
    }
    error "model: spectrum does not reach $frequency Hz"
}

# density S = a + b/f fitted to V/rtHz rows in relative terms; returns
# {white density in V/rtHz, corner b/a in Hz}
proc model::flicker_fit {rows low high} {
    set s11 0.0
    set s12 0.0
    set s22 0.0
    set t1 0.0
    set t2 0.0
    set count 0
    foreach row $rows {
        lassign $row f density
        if {$f < $low || $f > $high} {
            continue
        }
        set power [expr {$density*$density}]
        set x1 [expr {1.0/$power}]
        set x2 [expr {1.0/($f*$power)}]
        set s11 [expr {$s11 + $x1*$x1}]
        set s12 [expr {$s12 + $x1*$x2}]
        set s22 [expr {$s22 + $x2*$x2}]
        set t1 [expr {$t1 + $x1}]
        set t2 [expr {$t2 + $x2}]
        incr count
    }
    if {$count < 2} {
        error "model: fewer than two noise points within $low to $high Hz"
    }
    set determinant [expr {$s11*$s22 - $s12*$s12}]
    if {$determinant <= 0} {
        error "model: noise points do not determine a white and a 1/f part"
    }
    set white [expr {($t1*$s22 - $t2*$s12)/$determinant}]
    set flicker [expr {($s11*$t2 - $s12*$t1)/$determinant}]
    if {$white <= 0} {
        error "model: fitted white noise is not positive"
    }
    if {$flicker < 0} {
        set flicker 0.0
    }
    list [expr {sqrt($white)}] [expr {$flicker/$white}]
}

# the model's parameters from the block deck's figures and spectra
proc model::parameters {blocks otaNoise chainNoise loadCapacitance} {
    require $blocks {r_chain_ohm c1_f c2_f network_x_f network_out_f chain_bridge_f chain_x_f
        chain_out_f switch_bridge_f switch_x_f switch_out_f ota_in_f ota_out_f ota_bridge_f
        gm_s gout_s} "the block deck"

    # the ota's own bridge shows in both of its held-port admittances
    set otaBridge [dict get $blocks ota_bridge_f]
    set parameters [dict create]
    dict set parameters c1 [dict get $blocks c1_f]
    dict set parameters c2 [dict get $blocks c2_f]
    dict set parameters c_bridge [expr {[dict get $blocks chain_bridge_f] \
        + [dict get $blocks switch_bridge_f] + $otaBridge}]
    dict set parameters c_x [expr {[dict get $blocks ota_in_f] - $otaBridge \
        + [dict get $blocks chain_x_f] + [dict get $blocks switch_x_f] + [dict get $blocks network_x_f]}]
    dict set parameters c_out [expr {[dict get $blocks ota_out_f] - $otaBridge \
        + [dict get $blocks chain_out_f] + [dict get $blocks switch_out_f] + [dict get $blocks network_out_f]}]
    dict set parameters c_load $loadCapacitance
    dict set parameters r_chain [dict get $blocks r_chain_ohm]
    dict set parameters gm [dict get $blocks gm_s]
    dict set parameters gout [dict get $blocks gout_s]

    # the ota's output noise current over the gm that the model multiplies it by
    set gm [dict get $blocks gm_s]
    set otaVoltage [lmap row $otaNoise {list [lindex $row 0] [expr {[lindex $row 1]/$gm}]}]
    lassign [flicker_fit $otaVoltage 10 10e3] white corner
    dict set parameters vn_white $white
    dict set parameters f_flicker $corner

    # the chain's share, referred to the input, falls as 1/f^2 and comes
    # mostly from the band's lower edge
    dict set parameters in_chain [interpolate $chainNoise 200]
    return $parameters
}

proc model::write_parameters {path parameters} {
    variable names
    set lines [list "# written by benches/model.tcl from block runs, SI units"]
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "model: no parameter $name"
        }
        lappend lines [format "%s %.6e" $name [dict get $parameters $name]]
    }
    measure::write_text $path [join $lines \n]
}

# error of the model's corner against the transistors', in percent of the latter
proc model::hp_error_pct {model transistors} {
    foreach value [list $model $transistors] {
        if {![string is double -strict $value] || $value <= 0} {
            error "model: corner is not a positive number: $value"
        }
    }
    expr {100.0*abs($model - $transistors)/$transistors}
}

proc model::run_spice {folder deck} {
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    measure::write_text [file join $folder [file rootname $deck].log] $output
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\M|simulation interrupted} $line]} {
            error "model: $deck: $line"
        }
    }
    if {$status} {
        error "model: $deck: ngspice stopped: [lindex [split $output \n] end]"
    }
    return $output
}

proc model::run_testbench {binary parameterFile arguments} {
    if {![file executable $binary]} {
        error "model: no testbench at $binary (make model)"
    }
    if {[catch {exec $binary +saitrak_parameters=$parameterFile {*}$arguments 2>@1} output]} {
        error "model: the testbench failed: $output"
    }
    return $output
}

# the block deck with the run's header and netlist, and an optional trim
# sweep that sets the trim sources in place, since alterparam would parse the
# whole deck again for every code
proc model::block_deck {header netlist vdd codes} {
    variable root
    set sweep {}
    foreach code $codes {
        foreach name {vtrim2 vtrim1 vtrim0} shift {2 1 0} {
            lappend sweep "alter $name dc = [expr {(($code >> $shift) & 1)*$vdd}]"
        }
        lappend sweep \
            "dc vchain_x 0.499 0.501 0.002" \
            "let r_code = abs(0.002/(i(vchain_out)\[1\] - i(vchain_out)\[0\]))" \
            "echo \"r_chain_code${code}_ohm = \$&r_code\""
    }
    string map [list "{header}" $header "{netlist}" $netlist \
        "{wires}" [file join $root spice wires.spice] "{trim_sweep}" [join $sweep \n]] \
        [measure::read_text [file join $root benches model_blocks.sp]]
}

# the channel's ac deck as it stands, with the run's header and netlist
proc model::channel_deck {header netlist} {
    variable root
    set lines [split [measure::read_text [file join $root benches ac.sp]] \n]
    set lines [linsert $lines 1 ".include $header" ".include $netlist"]
    string map [list {$ROOT} $root] [join $lines \n]
}

proc model::environment {} {
    set settings [dict create]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "model: $name is not set"
        }
        dict set settings $name $::env($name)
    }
    # the picoamp nodes need the configuration's gmin; see the failure notes
    if {![regexp -nocase {gmin\s*=} [measure::read_text [dict get $settings SIGNOFF_HEADER]]]} {
        error "model: the header sets no gmin; give it in the configuration's \[spice\] options"
    }
    return $settings
}

proc model::main {arguments} {
    variable root
    variable names
    set settings [environment]
    set folder [dict get $settings SIGNOFF_DIR]
    set header [dict get $settings SIGNOFF_HEADER]
    set netlist [dict get $settings SIGNOFF_NETLIST]
    set binary [file join $root build model saitrak_tb]
    set trim [expr {[lindex $arguments 0] eq "trim"}]
    set codes [expr {$trim ? {0 1 2 3 4 5 6 7} : {}}]

    # block runs
    measure::write_text [file join $folder model_blocks.sp] [block_deck $header $netlist [dict get $settings SIGNOFF_VDD] $codes]
    set blocks [figures [run_spice $folder model_blocks.sp]]
    set otaNoise [measure::read_table [file join $folder noise_ota.txt] 2]
    set chainNoise [measure::read_table [file join $folder noise_chain.txt] 2]
    set parameters [parameters $blocks $otaNoise $chainNoise \
        [load_capacitance [file join $root benches fixture.spice]]]
    set parameterFile [file join $folder model_parameters.txt]
    write_parameters $parameterFile $parameters

    set scales {c1 {c1_pf 1e12} c2 {c2_ff 1e15} c_bridge {c_bridge_ff 1e15} c_x {c_x_pf 1e12}
        c_out {c_out_ff 1e15} c_load {c_load_pf 1e12} r_chain {r_chain_gohm 1e-9} gm {gm_us 1e6}
        gout {gout_ns 1e9} vn_white {vn_white_nv 1e9} f_flicker {f_flicker_hz 1} in_chain {in_chain_fa 1e15}}
    foreach name $names {
        lassign [dict get $scales $name] label scale
        puts [format "%s = %.5g" $label [expr {[dict get $parameters $name]*$scale}]]
    }

    if {$trim} {
        set corners {}
        foreach code $codes {
            require $blocks r_chain_code${code}_ohm "the block deck"
            set resistance [dict get $blocks r_chain_code${code}_ohm]
            set codeFile [file join $folder model_parameters_code$code.txt]
            write_parameters $codeFile [dict replace $parameters r_chain $resistance]
            set model [figures [run_testbench $binary $codeFile +measure=hp]]
            require $model model_f_hp_hz "the testbench"
            lappend corners [dict get $model model_f_hp_hz]
            puts [format "r_chain_code%d_gohm = %.5g" $code [expr {$resistance*1e-9}]]
            puts [format "model_f_hp_code%d_hz = %.5g" $code [dict get $model model_f_hp_hz]]
        }
        lassign [measure::nearest_code $corners 250] code value
        puts "model_trim_code = $code"
        puts [format "model_f_hp_trimmed_hz = %.5g" $value]
        return
    }

    set model [figures [run_testbench $binary $parameterFile {}]]
    require $model {model_gain_1k_db model_f_hp_hz model_f_lp_hz model_noise_uvrms} "the testbench"

    # transistors: the channel's ac bench at the same corner and temperature
    measure::write_text [file join $folder model_channel.sp] [channel_deck $header $netlist]
    set channel [figures [run_spice $folder model_channel.sp]]
    require $channel {gain_1k_db f_hp_hz f_lp_hz} "the channel's ac deck"

    puts [format "hp_error_pct = %.4g" [hp_error_pct [dict get $model model_f_hp_hz] [dict get $channel f_hp_hz]]]
    foreach name {model_gain_1k_db model_f_hp_hz model_f_lp_hz model_noise_uvrms
            model_first_order_f_hp_hz model_first_order_f_lp_hz} {
        puts [format "%s = %.5g" $name [dict get $model $name]]
    }
    foreach name {gain_1k_db f_hp_hz f_lp_hz} {
        puts [format "transistor_%s = %.5g" $name [dict get $channel $name]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
