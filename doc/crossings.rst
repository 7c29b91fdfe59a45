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

The ota, pseudo_resistor and replica_bias are simulated from their extracted
layout, the other cells from their schematics; the figures below are from the
run on the core with its midpoint MIMs to the pair's ends and its dummy gates
on the well. Every run finished, and every row of the
specification that these benches carry was met at every crossing, as were the
channel's own settle rows (pm_ota_settle and pm_buffer_settle). The mismatch
lines are 20 fixed-seed samples at each crossing.

The closest rows are THD (0.82 % at ss_hot_rc_low against 1 %), the corner over
mismatch (200 Hz at ff_cold_rc_high against 150 Hz), the OTA loop's margin while
settle is high (60.8 deg at ss_cold_low against 55 deg) and the noise
(4.82 uVrms at ss_hot_rc_low against 6 uVrms). No block stopped working. Three
block figures move widely by design and are not rows: the reference filter's
resistance at a fixed gate (block_reference_filter holds its gate at 0.28 V,
while in the channel gate0 follows the replica) spans 5.2e8 to 2.1e12 Ohm, the
iref pin sits at 0.48 V at ss_cold_low, which the chip's reference must allow,
and the x to out switch's on resistance reaches 10.7 kOhm at 1.62 V, which
still puts its pole above 2 MHz. The OTA alone has about -185 deg of phase at
its unity-gain frequency into 2.3 pF, so it is not a unity follower on a bare
output; in the channel it runs at a feedback factor near 1/100, and during
settle with C1 and the gate-capacitor load on out.

.. code-block:: text

   figure                                   ss_cold_low                      ff_hot_low                        ss_hot_rc_low                     ff_cold_rc_high
   ac.tail_vsd_v                            0.24644                          0.41674                           0.39176                           0.63046
   ac.gate1_v                               0.13262                          0.4642                            0.29275                           0.30437
   ac.x_v                                   0.50002                          0.50024                           0.50059                           0.50003
   ac.out_v                                 0.50002                          0.49966                           0.50002                           0.50003
   ac.iref_v                                0.45766                          0.58279                           0.56103                           0.83906
   ac.gain_1k_db                            39.75                            39.923                            39.892                            39.774
   ac.peak_db                               39.949                           40.045                            40.063                            39.923
   ac.f_hp_hz                               266.78                           240                               273.5                             237.29
   ac.f_lp_hz                               27735                            26431                             26186                             28299
   ac mismatch.tail_vsd_v                   0.24164..0.25159(sigma 0.00302)  0.41194..0.42173(sigma 0.00297)   0.38699..0.39678(sigma 0.00292)   0.62556..0.63567(sigma 0.00309)
   ac mismatch.gate1_v                      0.12805..0.13981(sigma 0.00412)  0.45951..0.47168(sigma 0.00413)   0.2881..0.30022(sigma 0.00411)    0.2997..0.3116(sigma 0.00419)
   ac mismatch.x_v                          0.49643..0.50427(sigma 0.00277)  0.49663..0.50451(sigma 0.0028)    0.49697..0.50486(sigma 0.00275)   0.4964..0.50433(sigma 0.00284)
   ac mismatch.out_v                        0.49643..0.50427(sigma 0.00277)  0.49608..0.50392(sigma 0.00279)   0.49642..0.50427(sigma 0.00273)   0.4964..0.50433(sigma 0.00284)
   ac mismatch.iref_v                       0.4569..0.45866(sigma 0.000387)  0.58202..0.58379(sigma 0.000389)  0.56027..0.56204(sigma 0.000389)  0.8383..0.84006(sigma 0.000386)
   ac mismatch.gain_1k_db                   39.703..39.814(sigma 0.029)      39.892..39.957(sigma 0.0171)      39.851..39.94(sigma 0.0229)       39.736..39.824(sigma 0.0236)
   ac mismatch.peak_db                      39.932..39.958(sigma 0.0076)     40.027..40.052(sigma 0.00694)     40.041..40.077(sigma 0.00924)     39.91..39.926(sigma 0.00497)
   ac mismatch.f_hp_hz                      224.79..287.36(sigma 16.6)       208.47..255.53(sigma 12.4)        236.7..291.46(sigma 14.4)         200.37..255.22(sigma 14.5)
   ac mismatch.f_lp_hz                      26708..29390(sigma 697)          25679..27565(sigma 496)           25394..27483(sigma 543)           27333..29702(sigma 623)
   tran.gain_db                             39.755                           39.743                            39.716                            39.76
   tran.thd_pct                             0.77364                          0.78616                           0.8219                            0.63391
   noise.vn_in_uvrms                        4.1348                           4.5029                            4.8228                            3.8577
   noise.noise_ota_uvrms                    3.99                             4.305                             4.62                              3.71
   noise.noise_chain_uvrms                  0.9344                           1.044                             1.196                             0.8249
   noise.noise_filter_uvrms                 0.2029                           0.5097                            0.2206                            0.4262
   noise.noise_buffer_uvrms                 0.02531                          0.0522                            0.03575                           0.03973
   noise.noise_replica_uvrms                0.2857                           0.3936                            0.433                             0.2676
   noise.noise_bias_uvrms                   0.1896                           0.2305                            0.2562                            0.1805
   noise.noise_source_uvrms                 0.3844                           0.4309                            0.4309                            0.3844
   noise.noise_other_uvrms                  0.0002753                        0.00253                           0.002008                          0.000361
   loop.pm_ota_deg                          86.22                            86.06                             86.86                             85.49
   loop.crossing_ota_hz                     26330                            25570                             25880                             26360
   loop.pm_buffer_deg                       102.4                            98.21                             90.4                              104.1
   loop.crossing_buffer_hz                  1.597e+05                        1.233e+05                         1.521e+05                         1.185e+05
   loop.pm_ota_settle_deg                   60.76                            61.04                             61.66                             62.79
   loop.crossing_ota_settle_hz              1.736e+05                        1.641e+05                         1.772e+05                         1.502e+05
   loop.pm_buffer_settle_deg                98.18                            92.3                              87.74                             91.23
   loop.crossing_buffer_settle_hz           1.368e+05                        1.039e+05                         1.323e+05                         98330
   block_ota.ota_out_v                      0.50001                          0.50002                           0.50003                           0.50002
   block_ota.ota_tail_v                     1.3736                           1.203                             1.2277                            1.3495
   block_ota.ota_supply_ua                  10.3                             10.408                            10.396                            10.44
   block_ota.ota_gain_db                    84.508                           84.675                            80.024                            89.099
   block_ota.ota_ugf_hz                     9.6768e+05                       9.1412e+05                        9.7323e+05                        9.2558e+05
   block_ota.ota_phase_deg                  -183.22                          -186.81                           -181.23                           -189.4
   block_ota.ota_gm_s                       4.8559e-05                       4.8046e-05                        4.815e-05                         4.9061e-05
   block_ota.ota_gm_us                      48.559                           48.046                            48.15                             49.061
   block_input_network.ratio_db             39.999                           39.999                            39.999                            39.999
   block_input_network.c1_pf                20.605                           20.605                            17.996                            23.406
   block_input_network.c2_ff                206.04                           206.04                            179.96                            234.06
   block_reference_filter.r_short_ohm       2.1122e+05                       1.8853e+05                        2.5914e+05                        88199
   block_reference_filter.r_filter_ohm      2.13e+12                         5.2013e+08                        2.7305e+10                        7.1416e+09
   block_reference_filter.c_filter_pf       20                               20.04                             17.695                            22.447
   block_bias_tree.i_ota_ua                 0.50034                          0.50085                           0.50072                           0.50164
   block_bias_tree.i_buffer_ua              0.2002                           0.2004                            0.20035                           0.20072
   block_bias_tree.i_replica_na             40.04                            40.079                            40.069                            40.143
   block_bias_tree.i_supply_ua              0.7005                           0.70082                           0.70074                           0.70132
   block_bias_tree.iref_v                   0.45766                          0.58279                           0.56103                           0.83906
   block_midrail_buffer.offset_mv           0.010823                         0.0069981                         0.008266                          0.0076742
   block_midrail_buffer.i_supply_ua         1.9656                           1.9865                            1.9739                            1.9929
   block_midrail_buffer.crossing_buffer_hz  1.8337e+05                       1.4797e+05                        1.6961e+05                        1.715e+05
   block_midrail_buffer.phase_buffer_deg    -90.91                           -93.341                           -106.42                           -77.473
   block_midrail_buffer.pm_buffer_deg       89.09                            86.659                            73.576                            102.53
   block_settle_switch.r_on_ohm             10424                            5208.2                            10727                             2889.1
   block_settle_switch.c_load_pf            13.119                           14.758                            14.44                             17.525
   block_settle_switch.release_delay_s      7.7871e-06                       6.0926e-06                        7.0158e-06                        3.6316e-06
   block_settle_switch.release_delay_us     7.7871                           6.0926                            7.0158                            3.6316
   chain.r_chain_ohm                        2.7923e+09                       3.0688e+09                        3.0832e+09                        2.7417e+09
   chain.i_f_pa                             77.397                           82.766                            82.412                            78.976
   chain.replica_vsd_v                      0.22861                          0.19481                           0.25591                           0.17222
   chain.replica_vsg_v                      0.36816                          0.037617                          0.20936                           0.19669
   chain.gate1_v                            0.13257                          0.46322                           0.29148                           0.30405
   chain.gate2_v                            0.13209                          0.46273                           0.29099                           0.30356
   chain.well_lift_v                        0.082659                         0.09636                           0.093808                          0.085732
   block_pseudo_resistor.r_pair_ohm         1.4477e+09                       1.7063e+09                        1.6957e+09                        1.4591e+09
   block_pseudo_resistor.r_half_ratio       1                                1                                 1                                 1
   block_pseudo_resistor.mid_cap_ff         70.485                           77.296                            68.442                            80.071
   block_replica_bias.i_f_pa                77.397                           82.766                            82.412                            78.976
   block_replica_bias.replica_vsd_v         0.22861                          0.19481                           0.25591                           0.17222
   block_replica_bias.gate_spread_mv        0.00017866                       0.0029205                         0.0027554                         0.00018689
   block_replica_bias.well_lift_v           0.082672                         0.096369                          0.093818                          0.085739
   
   rows
     row gain_1k, met on the schematic: 39.75013 dB (at least 39, at most 41) at ss_cold_low (ac)
     row hp_corner, met on the schematic: 266.7831 Hz (at least 150, at most 450) at ss_cold_low (ac)
     row hp_corner_mismatch, met on the schematic: 224.7903 Hz (at least 150, at most 450) at ss_cold_low sample 9; 20 values from 224.79 to 287.36 (ac)
     row lp_corner, met on the schematic: 27734.54 Hz (at least 8000) at ss_cold_low (ac)
     row gain_1k, met on the schematic: 39.92269 dB (at least 39, at most 41) at ff_hot_low (ac)
     row hp_corner, met on the schematic: 239.9996 Hz (at least 150, at most 450) at ff_hot_low (ac)
     row hp_corner_mismatch, met on the schematic: 208.4712 Hz (at least 150, at most 450) at ff_hot_low sample 9; 20 values from 208.47 to 255.53 (ac)
     row lp_corner, met on the schematic: 26431.17 Hz (at least 8000) at ff_hot_low (ac)
     row gain_1k, met on the schematic: 39.892 dB (at least 39, at most 41) at ss_hot_rc_low (ac)
     row hp_corner, met on the schematic: 273.5039 Hz (at least 150, at most 450) at ss_hot_rc_low (ac)
     row hp_corner_mismatch, met on the schematic: 236.7007 Hz (at least 150, at most 450) at ss_hot_rc_low sample 9; 20 values from 236.7 to 291.46 (ac)
     row lp_corner, met on the schematic: 26186.39 Hz (at least 8000) at ss_hot_rc_low (ac)
     row gain_1k, met on the schematic: 39.77361 dB (at least 39, at most 41) at ff_cold_rc_high (ac)
     row hp_corner, met on the schematic: 237.2947 Hz (at least 150, at most 450) at ff_cold_rc_high (ac)
     row hp_corner_mismatch, met on the schematic: 200.3702 Hz (at least 150, at most 450) at ff_cold_rc_high sample 9; 20 values from 200.37 to 255.22 (ac)
     row lp_corner, met on the schematic: 28298.81 Hz (at least 8000) at ff_cold_rc_high (ac)
     row thd, met on the schematic: 0.773637 % (at most 1) at ss_cold_low (tran)
     row function_typical, met on the schematic: 39.7549 dB (at least 39, at most 41) at ss_cold_low (tran)
     row function, met on the schematic: 39.7549 dB (at least 39, at most 41) at ss_cold_low (tran)
     row thd, met on the schematic: 0.786164 % (at most 1) at ff_hot_low (tran)
     row function_typical, met on the schematic: 39.7431 dB (at least 39, at most 41) at ff_hot_low (tran)
     row function, met on the schematic: 39.7431 dB (at least 39, at most 41) at ff_hot_low (tran)
     row thd, met on the schematic: 0.821905 % (at most 1) at ss_hot_rc_low (tran)
     row function_typical, met on the schematic: 39.7159 dB (at least 39, at most 41) at ss_hot_rc_low (tran)
     row function, met on the schematic: 39.7159 dB (at least 39, at most 41) at ss_hot_rc_low (tran)
     row thd, met on the schematic: 0.63391 % (at most 1) at ff_cold_rc_high (tran)
     row function_typical, met on the schematic: 39.7603 dB (at least 39, at most 41) at ff_cold_rc_high (tran)
     row function, met on the schematic: 39.7603 dB (at least 39, at most 41) at ff_cold_rc_high (tran)
     row noise, met on the schematic: 4.13484 uVrms (at most 6) at ss_cold_low (noise)
     row noise, met on the schematic: 4.50292 uVrms (at most 6) at ff_hot_low (noise)
     row noise, met on the schematic: 4.82277 uVrms (at most 6) at ss_hot_rc_low (noise)
     row noise, met on the schematic: 3.85771 uVrms (at most 6) at ff_cold_rc_high (noise)
     row pm_ota, met on the schematic: 86.22 deg (at least 55) at ss_cold_low (loop)
     row pm_buffer, met on the schematic: 102.4 deg (at least 55) at ss_cold_low (loop)
     row pm_ota_settle, met on the schematic: 60.76 deg (at least 55) at ss_cold_low (loop)
     row pm_buffer_settle, met on the schematic: 98.18 deg (at least 55) at ss_cold_low (loop)
     row pm_ota, met on the schematic: 86.06 deg (at least 55) at ff_hot_low (loop)
     row pm_buffer, met on the schematic: 98.21 deg (at least 55) at ff_hot_low (loop)
     row pm_ota_settle, met on the schematic: 61.04 deg (at least 55) at ff_hot_low (loop)
     row pm_buffer_settle, met on the schematic: 92.3 deg (at least 55) at ff_hot_low (loop)
     row pm_ota, met on the schematic: 86.86 deg (at least 55) at ss_hot_rc_low (loop)
     row pm_buffer, met on the schematic: 90.4 deg (at least 55) at ss_hot_rc_low (loop)
     row pm_ota_settle, met on the schematic: 61.66 deg (at least 55) at ss_hot_rc_low (loop)
     row pm_buffer_settle, met on the schematic: 87.74 deg (at least 55) at ss_hot_rc_low (loop)
     row pm_ota, met on the schematic: 85.49 deg (at least 55) at ff_cold_rc_high (loop)
     row pm_buffer, met on the schematic: 104.1 deg (at least 55) at ff_cold_rc_high (loop)
     row pm_ota_settle, met on the schematic: 62.79 deg (at least 55) at ff_cold_rc_high (loop)
     row pm_buffer_settle, met on the schematic: 91.23 deg (at least 55) at ff_cold_rc_high (loop)
   
   failed runs
     none
