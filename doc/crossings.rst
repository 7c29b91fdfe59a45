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
run on the change that drew the core. Every run finished, and every row of the
specification that these benches carry was met at every crossing, as were the
channel's own settle rows (pm_ota_settle and pm_buffer_settle). The mismatch
lines are 20 fixed-seed samples at each crossing.

The closest rows are THD (0.80 % at ss_cold_low against 1 %), the corner over
mismatch (163 Hz at ff_cold_rc_high against 150 Hz), the OTA loop's margin while
settle is high (60.8 deg at ss_cold_low against 55 deg) and the noise
(4.80 uVrms at ss_hot_rc_low against 6 uVrms). No block stopped working. Three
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

   figure                                   ss_cold_low                      ff_hot_low                       ss_hot_rc_low                    ff_cold_rc_high
   ac.tail_vsd_v                            0.24644                          0.4167                           0.39169                          0.63042
   ac.gate1_v                               0.13475                          0.46724                          0.29595                          0.30641
   ac.x_v                                   0.50002                          0.50026                          0.50065                          0.50003
   ac.out_v                                 0.50002                          0.50021                          0.5006                           0.50003
   ac.gain_1k_db                            40.104                           40.053                           39.947                           40.171
   ac.peak_db                               40.264                           40.181                           40.132                           40.281
   ac.f_hp_hz                               255.87                           226.75                           256.42                           229.03
   ac.f_lp_hz                               25824                            25768                            25918                            26117
   ac mismatch.tail_vsd_v                   0.23917..0.25383(sigma 0.00478)  0.40953..0.42421(sigma 0.00471)  0.38483..0.39908(sigma 0.00462)  0.62288..0.63796(sigma 0.00491)
   ac mismatch.gate1_v                      0.12042..0.14583(sigma 0.0065)   0.45248..0.47817(sigma 0.00654)  0.28114..0.30707(sigma 0.00656)  0.29195..0.31741(sigma 0.00657)
   ac mismatch.x_v                          0.49191..0.5059(sigma 0.00422)   0.49208..0.50633(sigma 0.00426)  0.49263..0.50642(sigma 0.0042)   0.49176..0.50625(sigma 0.0043)
   ac mismatch.out_v                        0.49191..0.5059(sigma 0.00422)   0.49202..0.50626(sigma 0.00426)  0.49257..0.50635(sigma 0.0042)   0.49175..0.50625(sigma 0.0043)
   ac mismatch.gain_1k_db                   39.915..40.191(sigma 0.0689)     39.911..40.123(sigma 0.0523)     39.768..40.041(sigma 0.0666)     40.018..40.236(sigma 0.0551)
   ac mismatch.peak_db                      40.23..40.28(sigma 0.0122)       40.165..40.191(sigma 0.0075)     40.114..40.149(sigma 0.0101)     40.258..40.293(sigma 0.00733)
   ac mismatch.f_hp_hz                      181.47..342.42(sigma 38.2)       170.42..291.42(sigma 28.8)       191.63..331.98(sigma 33.3)       163.35..304.22(sigma 33.5)
   ac mismatch.f_lp_hz                      24639..27468(sigma 822)          24808..27067(sigma 624)          24874..27366(sigma 691)          25015..27566(sigma 732)
   tran.gain_db                             40.159                           40.154                           40.074                           40.206
   tran.thd_pct                             0.80339                          0.71317                          0.72004                          0.65992
   noise.vn_in_uvrms                        4.1226                           4.4797                           4.8008                           3.8436
   noise.noise_ota_uvrms                    3.988                            4.303                            4.618                            3.708
   noise.noise_chain_uvrms                  0.9188                           1.003                            1.142                            0.8154
   noise.noise_filter_uvrms                 0.1888                           0.4776                           0.2062                           0.3986
   noise.noise_buffer_uvrms                 0.01651                          0.04106                          0.02734                          0.03083
   noise.noise_replica_uvrms                0.2195                           0.3267                           0.4017                           0.1885
   noise.noise_bias_uvrms                   0.1255                           0.148                            0.1552                           0.1366
   noise.noise_source_uvrms                 0.3844                           0.4309                           0.4309                           0.3844
   noise.noise_other_uvrms                  0.0001637                        0.003196                         0.002462                         0.000233
   loop.pm_ota_deg                          86.77                            86.5                             87.27                            86.13
   loop.crossing_ota_hz                     26480                            25730                            26030                            26480
   loop.pm_buffer_deg                       107.2                            103.5                            92.26                            119.9
   loop.crossing_buffer_hz                  1.942e+05                        1.559e+05                        1.808e+05                        1.824e+05
   loop.pm_ota_settle_deg                   60.75                            61.01                            61.65                            62.76
   loop.crossing_ota_settle_hz              1.738e+05                        1.644e+05                        1.775e+05                        1.504e+05
   loop.pm_buffer_settle_deg                98.59                            92.65                            88.26                            91.51
   loop.crossing_buffer_settle_hz           1.367e+05                        1.039e+05                        1.321e+05                        98410
   block_ota.ota_out_v                      0.50001                          0.50002                          0.50003                          0.50002
   block_ota.ota_tail_v                     1.3736                           1.203                            1.2277                           1.3495
   block_ota.ota_supply_ua                  10.3                             10.408                           10.396                           10.44
   block_ota.ota_gain_db                    84.508                           84.675                           80.024                           89.099
   block_ota.ota_ugf_hz                     9.6768e+05                       9.1412e+05                       9.7323e+05                       9.2558e+05
   block_ota.ota_phase_deg                  -183.22                          -186.81                          -181.23                          -189.4
   block_ota.ota_gm_s                       4.8559e-05                       4.8046e-05                       4.815e-05                        4.9061e-05
   block_ota.ota_gm_us                      48.559                           48.046                           48.15                            49.061
   block_input_network.ratio_db             39.999                           39.999                           39.999                           39.999
   block_input_network.c1_pf                20.605                           20.605                           17.996                           23.406
   block_input_network.c2_ff                206.04                           206.04                           179.96                           234.06
   block_reference_filter.r_short_ohm       2.1122e+05                       1.8853e+05                       2.5914e+05                       88199
   block_reference_filter.r_filter_ohm      2.13e+12                         5.2013e+08                       2.7305e+10                       7.1416e+09
   block_reference_filter.c_filter_pf       20                               20.04                            17.695                           22.447
   block_bias_tree.i_ota_ua                 0.50032                          0.50103                          0.50085                          0.50199
   block_bias_tree.i_buffer_ua              0.2002                           0.20047                          0.2004                           0.20086
   block_bias_tree.i_replica_na             40.039                           40.094                           40.079                           40.171
   block_bias_tree.i_supply_ua              0.70048                          0.70089                          0.70078                          0.70145
   block_bias_tree.iref_v                   0.47946                          0.61112                          0.58764                          0.86257
   block_midrail_buffer.offset_mv           0.010823                         0.0069981                        0.008266                         0.0076742
   block_midrail_buffer.i_supply_ua         1.9656                           1.9865                           1.9739                           1.9929
   block_midrail_buffer.crossing_buffer_hz  1.8337e+05                       1.4797e+05                       1.6961e+05                       1.715e+05
   block_midrail_buffer.phase_buffer_deg    -90.91                           -93.341                          -106.42                          -77.473
   block_midrail_buffer.pm_buffer_deg       89.09                            86.659                           73.576                           102.53
   block_settle_switch.r_on_ohm             10424                            5208.2                           10727                            2889.1
   block_settle_switch.c_load_pf            13.118                           14.757                           14.44                            17.525
   block_settle_switch.release_delay_s      7.784e-06                        6.0903e-06                       7.0129e-06                       3.6305e-06
   block_settle_switch.release_delay_us     7.784                            6.0903                           7.0129                           3.6305
   chain.r_chain_ohm                        3.0109e+09                       3.2955e+09                       3.3194e+09                       2.9496e+09
   chain.i_f_pa                             35.809                           38.431                           38.174                           36.63
   chain.replica_vsd_v                      0.22082                          0.18809                          0.24336                          0.16983
   chain.replica_vsg_v                      0.36602                          0.03491                          0.20654                          0.19461
   chain.gate1_v                            0.1347                           0.46587                          0.29423                          0.30612
   chain.gate2_v                            0.13422                          0.46538                          0.29374                          0.30564
   chain.well_lift_v                        0.085202                         0.098129                         0.095486                         0.088354
   block_pseudo_resistor.r_pair_ohm         1.4478e+09                       1.7067e+09                       1.6961e+09                       1.4591e+09
   block_pseudo_resistor.r_half_ratio       1                                1                                1                                1
   block_pseudo_resistor.mid_cap_ff         31.842                           38.651                           34.864                           35.803
   block_replica_bias.i_f_pa                35.809                           38.431                           38.174                           36.63
   block_replica_bias.replica_vsd_v         0.22082                          0.18809                          0.24336                          0.16983
   block_replica_bias.gate_spread_mv        4.2423e-05                       0.0010834                        0.0010597                        4.3318e-05
   block_replica_bias.well_lift_v           0.085222                         0.098141                         0.095499                         0.088366
