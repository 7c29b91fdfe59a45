.. typed out by flow/characteristics.tcl (make characteristics) from the
   values of the last `signoff run signoff/saitrak.toml`; edit the script,
   not this file

Summary
~~~~~~~

Least, typical (tt) and greatest value of every row over the runs that
its conditions name.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typical
     - Max
     - Limit
     - Conditions
     - Source
   * - Midband gain at 1 kHz (dB)
     - 39.95
     - 40.07
     - 40.18
     - at least 39, at most 41
     - every corner
     - extracted core
   * - High-pass -3 dB corner (Hz)
     - 198.8
     - 246.8
     - 296
     - at least 150, at most 450
     - every corner
     - extracted core
   * - Low-pass -3 dB corner (Hz)
     - 25522
     - 26270
     - 26270
     - at least 8000
     - every corner
     - extracted core
   * - Input-referred noise, 200 Hz to 10 kHz (uVrms)
     - 3.921
     - 4.219
     - 4.728
     - at most 6
     - every corner
     - extracted core
   * - THD at 1 kHz, 2 mVpp input (%)
     - 0.6429
     - 0.6429
     - 0.7679
     - at most 1
     - every corner
     - extracted core
   * - Phase margin of the OTA loop (deg)
     - 86.23
     - 86.6
     - 87.09
     - at least 55
     - every corner
     - extracted core
   * - Phase margin of the buffer loop (deg)
     - 95.61
     - 106
     - 116
     - at least 55
     - every corner
     - extracted core
   * - Supply current at 1.8 V and 27 C (uA)
     - 13.19
     - 13.2
     - 13.22
     - at most 15
     - tt, ss and ff at 1.8 V and 27 C
     - extracted core
   * - Transient gain of the whole channel at 1 kHz, typical corner (dB)
     - 40.15
     - 40.15
     - 40.15
     - at least 39, at most 41
     - tt
     - extracted core
   * - Transient gain of the whole channel at 1 kHz (dB)
     - 40.08
     - 40.15
     - 40.21
     - at least 39, at most 41
     - every corner
     - extracted core
   * - Output within 10 mV of its final level after the supply ramp (ms)
     - 1.99
     - 2.04
     - 4.59
     - at most 10
     - every corner
     - extracted core
   * - High-pass corner after trim (Hz)
     - 238.1
     - 246.8
     - 260.7
     - at least 200, at most 320
     - every corner
     - extracted core
   * - Input-referred supply rejection at 1 kHz (dB)
     - 81.28
     - 82.83
     - 82.83
     - at least 40
     - every corner
     - extracted core
   * - Phase margin of the OTA loop while settle is high and the reset switch ties x to out (deg)
     - 59.87
     - 62.98
     - 64.04
     - at least 55
     - every corner
     - extracted core
   * - Phase margin of the buffer loop while settle is high (deg)
     - 79.7
     - 91.37
     - 104.9
     - at least 55
     - every corner
     - extracted core
   * - Time after a 1 ms settle pulse while running until out stays within 10 mV of its operating point (ms)
     - 0
     - 0
     - 0
     - at most 1
     - every corner
     - extracted core
   * - Highest return ratio of either midpoint loop, broken at its level shifter input
     - 0.2532
     - 0.322
     - 0.409
     - at most 0.5
     - every corner
     - extracted core
   * - Phase margin of the replica loop in the channel, trim code 4 (deg)
     - 99.52
     - 100.1
     - 100.7
     - at least 55
     - every corner
     - extracted core
   * - Phase margin of the replica loop, trim code 0 (deg)
     - 99.49
     - 99.76
     - 100.1
     - at least 55
     - every corner
     - extracted core
   * - Phase margin of the replica loop, trim code 7 (deg)
     - 99.87
     - 100.6
     - 101.4
     - at least 55
     - every corner
     - extracted core
   * - High-pass -3 dB corner, 20 mismatch samples at every corner (Hz)
     - 179.3
     - 
     - 325.3
     - at least 150, at most 450
     - mismatch samples at tt
     - extracted core
   * - Start-up after the supply ramp, 20 mismatch samples (ms)
     - 1.99
     - 
     - 2.14
     - at most 10
     - mismatch samples at tt
     - extracted core
   * - Settle release, 20 mismatch samples (ms)
     - 0
     - 
     - 0
     - at most 1
     - mismatch samples at tt
     - extracted core
   * - High-pass corner with the pseudo-resistor gate at a fixed voltage (Hz)
     - 3.357
     - 251
     - 6878
     - no limit
     - 0, 27 and 70 C at every corner
     - extracted core
   * - High-pass corner with the replica-biased gate, same runs (Hz)
     - 189.9
     - 235.2
     - 281.4
     - no limit
     - 0, 27 and 70 C at every corner
     - extracted core
   * - High-pass corner of the model against the transistors (%)
     - 0.6693
     - 1.116
     - 1.185
     - at most 10
     - 0, 27 and 70 C at every corner
     - model against the extracted core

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

At 1.8 V and 27 C
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Supply current at 1.8 V and 27 C
     - at most 15 uA
     - 13.2
     - 13.19
     - 13.22

Mismatch
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - High-pass -3 dB corner, 20 mismatch samples at every corner
     - at least 150, at most 450 Hz
     - 179.3 to 325.3
     - not run
     - not run
     - not run
     - not run
   * - Start-up after the supply ramp, 20 mismatch samples
     - at most 10 ms
     - 1.99 to 2.14
     - not run
     - not run
     - not run
     - not run
   * - Settle release, 20 mismatch samples
     - at most 1 ms
     - 0 to 0
     - not run
     - not run
     - not run
     - not run

Against temperature
~~~~~~~~~~~~~~~~~~~

High-pass corner with the pseudo-resistor gate at a fixed voltage, in Hz (no limit).

.. list-table::
   :header-rows: 1

   * - Process, supply
     - 0 C
     - 27 C
     - 70 C
   * - tt, 1.8 V
     - 48.54
     - 251
     - 1678
   * - ss, 1.62 V
     - 3.357
     - 24.11
     - 267.9
   * - ff, 1.98 V
     - 544.3
     - 1874
     - 6878

High-pass corner with the replica-biased gate, same runs, in Hz (no limit).

.. list-table::
   :header-rows: 1

   * - Process, supply
     - 0 C
     - 27 C
     - 70 C
   * - tt, 1.8 V
     - 243.5
     - 235.2
     - 217.9
   * - ss, 1.62 V
     - 212.4
     - 205.1
     - 189.9
   * - ff, 1.98 V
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

   * - Process, supply
     - Temp (C)
     - Model f_hp (Hz)
     - Transistors f_hp (Hz)
     - hp_error_pct
     - Model gain (dB)
     - Transistors gain (dB)
     - Model f_lp (kHz)
     - Transistors f_lp (kHz)
     - Model noise (uVrms)
   * - tt, 1.8 V
     - 0
     - 260.4
     - 257.6
     - 1.098
     - 40.09
     - 40.1
     - 25.52
     - 26.11
     - 4.043
   * - tt, 1.8 V
     - 27
     - 249.5
     - 246.8
     - 1.116
     - 40.08
     - 40.07
     - 25.46
     - 26.27
     - 4.192
   * - tt, 1.8 V
     - 70
     - 228.7
     - 226.8
     - 0.8355
     - 40.07
     - 40.05
     - 25.05
     - 25.93
     - 4.467
   * - ss, 1.62 V
     - 0
     - 228.5
     - 225.9
     - 1.144
     - 40.17
     - 40.18
     - 25.04
     - 25.83
     - 3.885
   * - ss, 1.62 V
     - 27
     - 218.8
     - 216.3
     - 1.185
     - 40.16
     - 40.15
     - 25
     - 25.96
     - 4.028
   * - ss, 1.62 V
     - 70
     - 200.7
     - 198.8
     - 0.9703
     - 40.14
     - 40.13
     - 24.5
     - 25.52
     - 4.294
   * - ff, 1.98 V
     - 0
     - 299
     - 296
     - 1.025
     - 39.98
     - 39.99
     - 25.86
     - 26.21
     - 4.257
   * - ff, 1.98 V
     - 27
     - 286.4
     - 283.6
     - 1.01
     - 39.98
     - 39.96
     - 25.83
     - 26.44
     - 4.412
   * - ff, 1.98 V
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

   * - Process (1.8 V, 27 C)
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
   * - ss
     - 10.418
     - 1.973
     - 0.096
     - 0.701
     - 0.000
     - 13.188
   * - ff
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
