Crossings
=========

The specification's ranges allow corners that the five sign-off corners do not
visit. Each block bench and the channel's ac, tran, noise and loop benches were
run once at four of them, outside CI, by `make crossings` (flow/crossings.tcl
on flow/crossings.toml):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_low
     - ss
     - 1.62 V
     - 0 C
     - typical
   * - ff_hot_low
     - ff
     - 1.62 V
     - 70 C
     - typical
   * - ss_hot_rc_low
     - ss
     - 1.62 V
     - 70 C
     - low
   * - ff_cold_rc_high
     - ff
     - 1.98 V
     - 0 C
     - high

Every leaf cell is simulated from its extracted layout, with the wiring
between the cells from the estimates in spice/wires.spice; the figures below
are from the run with the whole channel drawn (52 runs, none failed). Every run
finished, and every row of the
specification that these benches carry was met at every crossing, as were the
channel's own settle rows (pm_ota_settle and pm_buffer_settle). The mismatch
lines are 20 fixed-seed samples at each crossing.

The closest rows are THD (0.81 % at ss_hot_rc_low against 1 %), the corner over
mismatch (214 Hz at ff_cold_rc_high against 150 Hz), the OTA loop's margin while
settle is high (61.2 deg at ss_cold_low against 55 deg) and the noise
(4.80 uVrms at ss_hot_rc_low against 6 uVrms). No block stopped working. Three
block figures move widely by design and are not rows: the reference filter's
resistance at a fixed gate (block_reference_filter holds its gate at 0.28 V,
while in the channel gate0 follows the replica) spans 5.2e8 to 2.1e12 Ohm, the
iref pin sits at 0.46 V at ss_cold_low, which the chip's reference must allow,
and the x to out switch's on resistance reaches 10.3 kOhm at 1.62 V, which
still puts its pole above 2 MHz. The OTA alone has about -185 deg of phase at
its unity-gain frequency into 2.3 pF, so it is not a unity follower on a bare
output; in the channel it runs at a feedback factor near 1/100, and during
settle with C1 and the gate-capacitor load on out.

.. code-block:: text

   figure                                   ss_cold_low                       ff_hot_low                       ss_hot_rc_low                    ff_cold_rc_high
   ac.tail_vsd_v                            0.24644                           0.41744                          0.39371                          0.63046
   ac.gate1_v                               0.13262                           0.46291                          0.29026                          0.30437
   ac.x_v                                   0.50002                           0.49953                          0.49863                          0.50003
   ac.out_v                                 0.50002                           0.49896                          0.49807                          0.50003
   ac.iref_v                                0.45767                           0.58279                          0.56104                          0.83907
   ac.gain_1k_db                            39.772                            39.936                           39.907                           39.792
   ac.peak_db                               39.963                            40.059                           40.078                           39.936
   ac.f_hp_hz                               262.17                            239.53                           271.99                           233.79
   ac.f_lp_hz                               27547                             26247                            26027                            28090
   ac mismatch.tail_vsd_v                   0.24096..0.25229(sigma 0.00266)   0.41199..0.42322(sigma 0.00264)  0.38871..0.39958(sigma 0.0026)   0.6246..0.63634(sigma 0.00274)
   ac mismatch.gate1_v                      0.12532..0.13707(sigma 0.00316)   0.45554..0.46736(sigma 0.00316)  0.28295..0.29447(sigma 0.00316)  0.29697..0.30913(sigma 0.0032)
   ac mismatch.x_v                          0.49488..0.50518(sigma 0.00254)   0.49435..0.50484(sigma 0.00256)  0.49336..0.50381(sigma 0.00252)  0.49487..0.50544(sigma 0.0026)
   ac mismatch.out_v                        0.49488..0.50517(sigma 0.00253)   0.49375..0.50433(sigma 0.00257)  0.49276..0.50331(sigma 0.00253)  0.49487..0.50543(sigma 0.0026)
   ac mismatch.iref_v                       0.45714..0.45855(sigma 0.000377)  0.58226..0.58369(sigma 0.00038)  0.5605..0.56193(sigma 0.00038)   0.83853..0.83995(sigma 0.000377)
   ac mismatch.gain_1k_db                   39.7..39.807(sigma 0.0314)        39.897..39.959(sigma 0.018)      39.852..39.937(sigma 0.025)      39.736..39.819(sigma 0.0247)
   ac mismatch.peak_db                      39.94..39.983(sigma 0.0104)       40.041..40.08(sigma 0.0102)      40.054..40.104(sigma 0.0127)     39.919..39.95(sigma 0.00751)
   ac mismatch.f_hp_hz                      238.83..303.94(sigma 18)          221.72..271.58(sigma 13.8)       251.15..309.24(sigma 16)         213.57..270.17(sigma 15.8)
   ac mismatch.f_lp_hz                      26823..29202(sigma 620)           25700..27363(sigma 443)          25471..27297(sigma 484)          27380..29502(sigma 560)
   tran.gain_db                             39.775                            39.759                           39.734                           39.778
   tran.thd_pct                             0.76182                           0.77974                          0.81305                          0.62653
   noise.vn_in_uvrms                        4.1181                            4.484                            4.8                              3.8436
   noise.noise_ota_uvrms                    3.976                             4.29                             4.6                              3.7
   noise.noise_chain_uvrms                  0.917                             1.031                            1.178                            0.8113
   noise.noise_filter_uvrms                 0.1937                            0.4821                           0.2017                           0.4096
   noise.noise_buffer_uvrms                 0.02694                           0.05455                          0.03779                          0.04064
   noise.noise_replica_uvrms                0.2764                            0.3856                           0.4218                           0.2597
   noise.noise_bias_uvrms                   0.217                             0.2636                           0.3041                           0.1987
   noise.noise_source_uvrms                 0.3844                            0.4309                           0.4309                           0.3844
   noise.noise_other_uvrms                  0.000291                          0.0005313                        0.0004219                        0.0003653
   loop.pm_ota_deg                          86.26                             86.1                             86.9                             85.53
   loop.crossing_ota_hz                     26160                             25400                            25710                            26180
   loop.pm_buffer_deg                       102.8                             98.52                            90.73                            104.3
   loop.crossing_buffer_hz                  1.488e+05                         1.151e+05                        1.407e+05                        1.118e+05
   loop.pm_ota_settle_deg                   61.17                             61.45                            62.03                            63.22
   loop.crossing_ota_settle_hz              1.718e+05                         1.625e+05                        1.753e+05                        1.488e+05
   loop.pm_buffer_settle_deg                98.45                             92.59                            88.03                            91.47
   loop.crossing_buffer_settle_hz           1.273e+05                         96910                            1.223e+05                        92660
   block_ota.ota_out_v                      0.50001                           0.50002                          0.50003                          0.50002
   block_ota.ota_tail_v                     1.3736                            1.203                            1.2277                           1.3495
   block_ota.ota_supply_ua                  10.3                              10.408                           10.396                           10.44
   block_ota.ota_gain_db                    84.508                            84.675                           80.024                           89.099
   block_ota.ota_ugf_hz                     9.6768e+05                        9.1412e+05                       9.7323e+05                       9.2558e+05
   block_ota.ota_phase_deg                  -183.22                           -186.81                          -181.23                          -189.4
   block_ota.ota_gm_s                       4.8559e-05                        4.8046e-05                       4.815e-05                        4.9061e-05
   block_ota.ota_gm_us                      48.559                            48.046                           48.15                            49.061
   block_input_network.ratio_db             40.021                            40.021                           40.024                           40.018
   block_input_network.c1_pf                22.503                            22.503                           19.895                           25.304
   block_input_network.c2_ff                225.38                            225.38                           199.3                            253.39
   block_reference_filter.r_short_ohm       2.1075e+05                        1.8806e+05                       2.5867e+05                       87731
   block_reference_filter.r_filter_ohm      2.1301e+12                        5.2014e+08                       2.7384e+10                       7.1416e+09
   block_reference_filter.c_filter_pf       20.927                            20.967                           18.622                           23.374
   block_bias_tree.i_ota_ua                 0.50034                           0.50086                          0.50072                          0.50164
   block_bias_tree.i_buffer_ua              0.2002                            0.2004                           0.20035                          0.20072
   block_bias_tree.i_replica_na             40.04                             40.08                            40.069                           40.143
   block_bias_tree.i_supply_ua              0.7005                            0.70082                          0.70074                          0.70132
   block_bias_tree.iref_v                   0.45767                           0.58279                          0.56104                          0.83907
   block_midrail_buffer.offset_mv           0.011019                          0.0087496                        0.0088022                        0.0085099
   block_midrail_buffer.i_supply_ua         1.9665                            1.9869                           1.9744                           1.9933
   block_midrail_buffer.crossing_buffer_hz  1.7193e+05                        1.3881e+05                       1.5772e+05                       1.6321e+05
   block_midrail_buffer.phase_buffer_deg    -89.446                           -91.982                          -104.86                          -76.14
   block_midrail_buffer.pm_buffer_deg       90.554                            88.018                           75.143                           103.86
   block_settle_switch.r_on_ohm             9955.6                            4740.1                           10259                            2421.1
   block_settle_switch.c_load_pf            13.287                            14.926                           14.609                           17.693
   block_settle_switch.release_delay_s      8.3596e-06                        6.5232e-06                       7.5906e-06                       3.8434e-06
   block_settle_switch.release_delay_us     8.3596                            6.5232                           7.5906                           3.8434
   chain.r_chain_ohm                        2.7923e+09                        3.0688e+09                       3.0832e+09                       2.7417e+09
   chain.i_f_pa                             77.397                            82.766                           82.412                           78.976
   chain.replica_vsd_v                      0.22861                           0.19481                          0.25591                          0.17222
   chain.replica_vsg_v                      0.36816                           0.037617                         0.20936                          0.19669
   chain.gate1_v                            0.13257                           0.46322                          0.29148                          0.30405
   chain.gate2_v                            0.13209                           0.46273                          0.29099                          0.30356
   chain.well_lift_v                        0.082659                          0.09636                          0.093808                         0.085732
   block_pseudo_resistor.r_pair_ohm         1.4477e+09                        1.7063e+09                       1.6957e+09                       1.4591e+09
   block_pseudo_resistor.r_half_ratio       1                                 1                                1                                1
   block_pseudo_resistor.mid_cap_ff         70.485                            77.296                           68.442                           80.071
   block_replica_bias.i_f_pa                77.397                            82.766                           82.412                           78.976
   block_replica_bias.replica_vsd_v         0.22861                           0.19481                          0.25591                          0.17222
   block_replica_bias.gate_spread_mv        0.00017866                        0.0029205                        0.0027554                        0.00018689
   block_replica_bias.well_lift_v           0.082672                          0.096369                         0.093818                         0.085739

   rows
     row gain_1k, met: 39.77207 dB (at least 39, at most 41) at ss_cold_low (ac)
     row hp_corner, met: 262.1739 Hz (at least 150, at most 450) at ss_cold_low (ac)
     row hp_corner_mismatch, met: 238.8349 Hz (at least 150, at most 450) at ss_cold_low sample 18; 20 values from 238.83 to 303.94 (ac)
     row lp_corner, met: 27546.81 Hz (at least 8000) at ss_cold_low (ac)
     row gain_1k, met: 39.93565 dB (at least 39, at most 41) at ff_hot_low (ac)
     row hp_corner, met: 239.5313 Hz (at least 150, at most 450) at ff_hot_low (ac)
     row hp_corner_mismatch, met: 221.7174 Hz (at least 150, at most 450) at ff_hot_low sample 18; 20 values from 221.72 to 271.58 (ac)
     row lp_corner, met: 26246.88 Hz (at least 8000) at ff_hot_low (ac)
     row gain_1k, met: 39.90729 dB (at least 39, at most 41) at ss_hot_rc_low (ac)
     row hp_corner, met: 271.9887 Hz (at least 150, at most 450) at ss_hot_rc_low (ac)
     row hp_corner_mismatch, met: 251.1524 Hz (at least 150, at most 450) at ss_hot_rc_low sample 18; 20 values from 251.15 to 309.24 (ac)
     row lp_corner, met: 26027.32 Hz (at least 8000) at ss_hot_rc_low (ac)
     row gain_1k, met: 39.79208 dB (at least 39, at most 41) at ff_cold_rc_high (ac)
     row hp_corner, met: 233.7893 Hz (at least 150, at most 450) at ff_cold_rc_high (ac)
     row hp_corner_mismatch, met: 213.5663 Hz (at least 150, at most 450) at ff_cold_rc_high sample 18; 20 values from 213.57 to 270.17 (ac)
     row lp_corner, met: 28089.78 Hz (at least 8000) at ff_cold_rc_high (ac)
     row thd, met: 0.761816 % (at most 1) at ss_cold_low (tran)
     row function_typical, met: 39.7747 dB (at least 39, at most 41) at ss_cold_low (tran)
     row function, met: 39.7747 dB (at least 39, at most 41) at ss_cold_low (tran)
     row thd, met: 0.779738 % (at most 1) at ff_hot_low (tran)
     row function_typical, met: 39.7593 dB (at least 39, at most 41) at ff_hot_low (tran)
     row function, met: 39.7593 dB (at least 39, at most 41) at ff_hot_low (tran)
     row thd, met: 0.813045 % (at most 1) at ss_hot_rc_low (tran)
     row function_typical, met: 39.7338 dB (at least 39, at most 41) at ss_hot_rc_low (tran)
     row function, met: 39.7338 dB (at least 39, at most 41) at ss_hot_rc_low (tran)
     row thd, met: 0.626533 % (at most 1) at ff_cold_rc_high (tran)
     row function_typical, met: 39.7775 dB (at least 39, at most 41) at ff_cold_rc_high (tran)
     row function, met: 39.7775 dB (at least 39, at most 41) at ff_cold_rc_high (tran)
     row noise, met: 4.11805 uVrms (at most 6) at ss_cold_low (noise)
     row noise, met: 4.48398 uVrms (at most 6) at ff_hot_low (noise)
     row noise, met: 4.80004 uVrms (at most 6) at ss_hot_rc_low (noise)
     row noise, met: 3.84358 uVrms (at most 6) at ff_cold_rc_high (noise)
     row pm_ota, met: 86.26 deg (at least 55) at ss_cold_low (loop)
     row pm_buffer, met: 102.8 deg (at least 55) at ss_cold_low (loop)
     row pm_ota_settle, met: 61.17 deg (at least 55) at ss_cold_low (loop)
     row pm_buffer_settle, met: 98.45 deg (at least 55) at ss_cold_low (loop)
     row pm_ota, met: 86.1 deg (at least 55) at ff_hot_low (loop)
     row pm_buffer, met: 98.52 deg (at least 55) at ff_hot_low (loop)
     row pm_ota_settle, met: 61.45 deg (at least 55) at ff_hot_low (loop)
     row pm_buffer_settle, met: 92.59 deg (at least 55) at ff_hot_low (loop)
     row pm_ota, met: 86.9 deg (at least 55) at ss_hot_rc_low (loop)
     row pm_buffer, met: 90.73 deg (at least 55) at ss_hot_rc_low (loop)
     row pm_ota_settle, met: 62.03 deg (at least 55) at ss_hot_rc_low (loop)
     row pm_buffer_settle, met: 88.03 deg (at least 55) at ss_hot_rc_low (loop)
     row pm_ota, met: 85.53 deg (at least 55) at ff_cold_rc_high (loop)
     row pm_buffer, met: 104.3 deg (at least 55) at ff_cold_rc_high (loop)
     row pm_ota_settle, met: 63.22 deg (at least 55) at ff_cold_rc_high (loop)
     row pm_buffer_settle, met: 91.47 deg (at least 55) at ff_cold_rc_high (loop)

   failed runs
     none
