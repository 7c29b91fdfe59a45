.. typed out by flow/characteristics.tcl from the values of the last
   `signoff run signoff/saitrak.toml`; edit the script, not this file

Figures at each corner
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Midband gain at 1 kHz
     - at least 39, at most 41 dB
     - 40.07
     - 40.18
     - 40.13
     - 39.99
     - 39.95
   * - High-pass -3 dB corner
     - at least 150, at most 450 Hz
     - 246.8
     - 225.9
     - 198.8
     - 296
     - 260.7
   * - Low-pass -3 dB corner
     - at least 8000 Hz
     - 26270
     - 25832
     - 25522
     - 26214
     - 26190
   * - Input-referred noise, 200 Hz to 10 kHz
     - at most 6 uVrms
     - 4.219
     - 3.921
     - 4.317
     - 4.301
     - 4.728
   * - THD at 1 kHz, 2 mVpp input
     - at most 1 %
     - 0.6429
     - 0.7679
     - 0.6936
     - 0.6858
     - 0.7432
   * - Phase margin of the OTA loop
     - at least 55 deg
     - 86.6
     - 86.26
     - 86.23
     - 87.09
     - 87.01
   * - Phase margin of the buffer loop
     - at least 55 deg
     - 106
     - 116
     - 108
     - 101.5
     - 95.61
   * - Supply current at 1.8 V and 27 C
     - at most 15 uA
     - 13.2
     - 13.19
     - 13.19
     - 13.22
     - 13.22
   * - Transient gain of the whole channel at 1 kHz, typical corner
     - at least 39, at most 41 dB
     - 40.15
     - not run
     - not run
     - not run
     - not run
   * - Transient gain of the whole channel at 1 kHz
     - at least 39, at most 41 dB
     - 40.15
     - 40.21
     - 40.2
     - 40.08
     - 40.08
   * - Output within 10 mV of its final level after the supply ramp
     - at most 10 ms
     - 2.04
     - 2.14
     - 1.99
     - 2.09
     - 4.59
   * - High-pass corner after trim
     - at least 200, at most 320 Hz
     - 246.8
     - 248
     - 256.9
     - 238.1
     - 260.7
   * - Input-referred supply rejection at 1 kHz
     - at least 40 dB
     - 82.83
     - 81.55
     - 82.71
     - 81.37
     - 81.28
   * - Phase margin of the OTA loop while settle is high and the reset switch ties x to out
     - at least 55 deg
     - 62.98
     - 59.87
     - 59.89
     - 64.04
     - 63.26
   * - Phase margin of the buffer loop while settle is high
     - at least 55 deg
     - 91.37
     - 104.9
     - 99.74
     - 80.58
     - 79.7
   * - Time after a 1 ms settle pulse while running until out stays within 10 mV of its operating point
     - at most 1 ms
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Highest return ratio of either midpoint loop, broken at its level shifter input
     - at most 0.5
     - 0.322
     - 0.2532
     - 0.35
     - 0.314
     - 0.409
   * - Phase margin of the replica loop in the channel, trim code 4
     - at least 55 deg
     - 100.1
     - 100.4
     - 100.7
     - 99.52
     - 99.97
   * - Phase margin of the replica loop, trim code 0
     - at least 55 deg
     - 99.76
     - 99.81
     - 100.1
     - 99.49
     - 99.97
   * - Phase margin of the replica loop, trim code 7
     - at least 55 deg
     - 100.6
     - 101.1
     - 101.4
     - 99.87
     - 100.4

Mismatch
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Samples
     - Range at tt
   * - High-pass -3 dB corner, 20 mismatch samples
     - at least 150, at most 450 Hz
     - 20
     - 179.3 to 325.3
   * - Start-up after the supply ramp, 20 mismatch samples
     - at most 10 ms
     - 20
     - 1.99 to 2.14
   * - Settle release, 20 mismatch samples
     - at most 1 ms
     - 20
     - 0 to 0

Against temperature
~~~~~~~~~~~~~~~~~~~

High-pass corner with the pseudo-resistor gate at a fixed voltage, in Hz (no limit).

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 C
     - 27 C
     - 70 C
   * - tt
     - 48.54
     - 251
     - 1678
   * - ss_cold, ss_hot
     - 3.357
     - 24.11
     - 267.9
   * - ff_cold, ff_hot
     - 544.3
     - 1874
     - 6878

High-pass corner with the replica-biased gate, same runs, in Hz (no limit).

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 C
     - 27 C
     - 70 C
   * - tt
     - 243.5
     - 235.2
     - 217.9
   * - ss_cold, ss_hot
     - 212.4
     - 205.1
     - 189.9
   * - ff_cold, ff_hot
     - 281.4
     - 272.1
     - 252.4

Model against the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

hp_error_pct is the row "High-pass corner of the model against the transistors"
(at most 10 %), the difference of the two high-pass corners over the
transistors' one. The model's figures come from its
testbench on parameters from block runs, and the transistors' from the
channel's ac, both on the extracted core. The model's noise is input-referred
over 200 Hz to 10 kHz, and the transistors' is the noise row above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Model f_hp (Hz)
     - Transistors f_hp (Hz)
     - hp_error_pct
     - Model gain (dB)
     - Transistors gain (dB)
     - Model f_lp (kHz)
     - Transistors f_lp (kHz)
     - Model noise (uVrms)
   * - tt
     - 0
     - 260.4
     - 257.6
     - 1.098
     - 40.09
     - 40.1
     - 25.52
     - 26.11
     - 4.043
   * - tt
     - 27
     - 249.5
     - 246.8
     - 1.116
     - 40.08
     - 40.07
     - 25.46
     - 26.27
     - 4.192
   * - tt
     - 70
     - 228.7
     - 226.8
     - 0.8355
     - 40.07
     - 40.05
     - 25.05
     - 25.93
     - 4.467
   * - ss_cold, ss_hot
     - 0
     - 228.5
     - 225.9
     - 1.144
     - 40.17
     - 40.18
     - 25.04
     - 25.83
     - 3.885
   * - ss_cold, ss_hot
     - 27
     - 218.8
     - 216.3
     - 1.185
     - 40.16
     - 40.15
     - 25
     - 25.96
     - 4.028
   * - ss_cold, ss_hot
     - 70
     - 200.7
     - 198.8
     - 0.9703
     - 40.14
     - 40.13
     - 24.5
     - 25.52
     - 4.294
   * - ff_cold, ff_hot
     - 0
     - 299
     - 296
     - 1.025
     - 39.98
     - 39.99
     - 25.86
     - 26.21
     - 4.257
   * - ff_cold, ff_hot
     - 27
     - 286.4
     - 283.6
     - 1.01
     - 39.98
     - 39.96
     - 25.83
     - 26.44
     - 4.412
   * - ff_cold, ff_hot
     - 70
     - 262.4
     - 260.7
     - 0.6693
     - 39.97
     - 39.95
     - 25.46
     - 26.19
     - 4.697

Voltages at the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure (V)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - iref_v
     - 0.713
     - 0.479
     - 0.588
     - 0.863
     - 0.971
   * - out_v
     - 0.500
     - 0.500
     - 0.501
     - 0.500
     - 0.500
   * - x_v
     - 0.500
     - 0.500
     - 0.501
     - 0.500
     - 0.500
   * - tail_vsd_v
     - 0.497
     - 0.246
     - 0.391
     - 0.631
     - 0.776

Supply current by block
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner (1.8 V, 27 C)
     - ota (uA)
     - buffer (uA)
     - replica (uA)
     - bias (uA)
     - settle (uA)
     - total (uA)
   * - tt
     - 10.425
     - 1.978
     - 0.097
     - 0.701
     - 0.000
     - 13.201
   * - ss_cold, ss_hot
     - 10.418
     - 1.973
     - 0.096
     - 0.701
     - 0.000
     - 13.188
   * - ff_cold, ff_hot
     - 10.431
     - 1.984
     - 0.097
     - 0.701
     - 0.002
     - 13.215

Noise efficiency factor
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Current
     - Current (uA)
     - NEF
   * - whole channel
     - 13.201
     - 5.97
   * - OTA alone
     - 10.425
     - 5.30

NEF = v_ni sqrt(2 I / (pi U_T 4kT BW)), with the tt corner's input-referred
noise (4.219 uVrms), U_T and kT at 27 C, and BW = 9.8 kHz, the band
over which the noise row integrates.
