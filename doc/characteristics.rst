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
     - 39.72
     - 39.87
     - 39.93
     - at least 39, at most 41
     - every corner
     - extracted cells
   * - High-pass -3 dB corner (Hz)
     - 209.6
     - 253.7
     - 303.2
     - at least 150, at most 450
     - every corner
     - extracted cells
   * - High-pass -3 dB corner, 20 mismatch samples at every corner (Hz)
     - 193.8
     - 
     - 350.8
     - at least 150, at most 450
     - mismatch samples at every corner
     - extracted cells
   * - Low-pass -3 dB corner (Hz)
     - 26212
     - 27264
     - 27818
     - at least 8000
     - every corner
     - extracted cells
   * - Input-referred noise, 200 Hz to 10 kHz (uVrms)
     - 3.916
     - 4.217
     - 4.735
     - at most 6
     - every corner
     - extracted cells
   * - THD at 1 kHz, 2 mVpp input (%)
     - 0.6686
     - 0.6686
     - 0.8585
     - at most 1
     - every corner
     - extracted cells
   * - Phase margin of the OTA loop (deg)
     - 85.7
     - 86.14
     - 86.64
     - at least 55
     - every corner
     - extracted cells
   * - Phase margin of the buffer loop (deg)
     - 89.56
     - 99.24
     - 110
     - at least 55
     - every corner
     - extracted cells
   * - Supply current at 1.8 V and 27 C (uA)
     - 13.24
     - 13.26
     - 13.27
     - at most 15
     - tt, ss and ff at 1.8 V and 27 C
     - extracted cells
   * - Transient gain of the whole channel at 1 kHz, typical corner (dB)
     - 39.77
     - 39.77
     - 39.77
     - at least 39, at most 41
     - tt
     - extracted cells
   * - Transient gain of the whole channel at 1 kHz (dB)
     - 39.73
     - 39.77
     - 39.78
     - at least 39, at most 41
     - every corner
     - extracted cells
   * - Output within 10 mV of its final level after the supply ramp (ms)
     - 2.09
     - 4.89
     - 4.89
     - at most 10
     - every corner
     - extracted cells
   * - High-pass corner of the model against the transistors (%)
     - 0.1295
     - 0.8839
     - 1.996
     - at most 10
     - 0, 27 and 70 C at every corner
     - model against the extracted cells
   * - High-pass corner after trim (Hz)
     - 243.8
     - 253.7
     - 253.7
     - at least 200, at most 320
     - every corner
     - extracted cells
   * - Input-referred supply rejection at 1 kHz (dB)
     - 83.27
     - 85.41
     - 85.49
     - at least 40
     - every corner
     - extracted cells
   * - High-pass corner with the pseudo-resistor gate at a fixed voltage (Hz)
     - 3.516
     - 254
     - 6433
     - no limit
     - 0, 27 and 70 C at every corner
     - extracted cells
   * - High-pass corner with the replica-biased gate, same runs (Hz)
     - 209.1
     - 252.1
     - 303.8
     - no limit
     - 0, 27 and 70 C at every corner
     - extracted cells
   * - High-pass -3 dB corner, mean plus and minus three sigma of 20 mismatch samples at each corner (Hz)
     - 175
     - 
     - 368.3
     - at least 150, at most 450
     - mismatch samples at every corner
     - extracted cells
   * - Phase margin of the OTA loop while settle is high and the reset switch ties x to out (deg)
     - 60.28
     - 63.4
     - 64.53
     - at least 55
     - every corner
     - extracted cells
   * - Phase margin of the buffer loop while settle is high (deg)
     - 79.57
     - 91.23
     - 104.8
     - at least 55
     - every corner
     - extracted cells
   * - Start-up after the supply ramp, 20 mismatch samples (ms)
     - 4.44
     - 
     - 5.29
     - at most 10
     - mismatch samples at tt
     - extracted cells
   * - Time after a 1 ms settle pulse while running until out stays within 10 mV of its operating point (ms)
     - 0
     - 0
     - 0
     - at most 1
     - every corner
     - extracted cells
   * - Settle release, 20 mismatch samples (ms)
     - 0
     - 
     - 0
     - at most 1
     - mismatch samples at tt
     - extracted cells
   * - Largest distance of out from its operating point from 20 us after settle falls, with a 50 mV input step 0.2 ms into the pulse (mV)
     - 0.5763
     - 0.5763
     - 2.27
     - at most 10
     - every corner
     - extracted cells
   * - Largest distance of out after settle release with an input step, 20 mismatch samples (mV)
     - 0.4639
     - 
     - 1.464
     - at most 10
     - mismatch samples at tt
     - extracted cells
   * - Highest return ratio of either midpoint loop, broken at its level shifter input
     - 0.2082
     - 0.2564
     - 0.3215
     - at most 0.5
     - every corner
     - extracted cells
   * - Phase margin of the replica loop in the channel, trim code 4 (deg)
     - 97.95
     - 98.62
     - 99.45
     - at least 55
     - every corner
     - extracted cells
   * - Phase margin of the replica loop, trim code 0 (deg)
     - 98.06
     - 98.22
     - 98.53
     - at least 55
     - every corner
     - extracted cells
   * - Phase margin of the replica loop, trim code 7 (deg)
     - 98.62
     - 99.68
     - 101.3
     - at least 55
     - every corner
     - extracted cells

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
     - 39.87
     - 39.8
     - 39.93
     - 39.72
     - 39.92
   * - High-pass -3 dB corner
     - at least 150, at most 450 Hz
     - 253.7
     - 231
     - 209.6
     - 303.2
     - 276.1
   * - Low-pass -3 dB corner
     - at least 8000 Hz
     - 27264
     - 27818
     - 26416
     - 27596
     - 26212
   * - Input-referred noise, 200 Hz to 10 kHz
     - at most 6 uVrms
     - 4.217
     - 3.916
     - 4.317
     - 4.302
     - 4.735
   * - THD at 1 kHz, 2 mVpp input
     - at most 1 %
     - 0.6686
     - 0.7
     - 0.6954
     - 0.7334
     - 0.8585
   * - Phase margin of the OTA loop
     - at least 55 deg
     - 86.14
     - 85.7
     - 85.79
     - 86.61
     - 86.64
   * - Phase margin of the buffer loop
     - at least 55 deg
     - 99.24
     - 110
     - 103.8
     - 92.23
     - 89.56
   * - Transient gain of the whole channel at 1 kHz, typical corner
     - at least 39, at most 41 dB
     - 39.77
     - not run
     - not run
     - not run
     - not run
   * - Transient gain of the whole channel at 1 kHz
     - at least 39, at most 41 dB
     - 39.77
     - 39.78
     - 39.77
     - 39.74
     - 39.73
   * - Output within 10 mV of its final level after the supply ramp
     - at most 10 ms
     - 4.89
     - 2.09
     - 4.44
     - 4.49
     - 4.39
   * - High-pass corner after trim
     - at least 200, at most 320 Hz
     - 253.7
     - 253.7
     - 250.5
     - 243.8
     - 249.1
   * - Input-referred supply rejection at 1 kHz
     - at least 40 dB
     - 85.41
     - 84.58
     - 85.49
     - 83.38
     - 83.26
   * - Phase margin of the OTA loop while settle is high and the reset switch ties x to out
     - at least 55 deg
     - 63.4
     - 60.29
     - 60.28
     - 64.53
     - 63.71
   * - Phase margin of the buffer loop while settle is high
     - at least 55 deg
     - 91.23
     - 104.8
     - 99.7
     - 80.4
     - 79.57
   * - Time after a 1 ms settle pulse while running until out stays within 10 mV of its operating point
     - at most 1 ms
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Largest distance of out from its operating point from 20 us after settle falls, with a 50 mV input step 0.2 ms into the pulse
     - at most 10 mV
     - 0.5763
     - 0.8377
     - 2.27
     - 1.039
     - 1.008
   * - Highest return ratio of either midpoint loop, broken at its level shifter input
     - at most 0.5
     - 0.2564
     - 0.2082
     - 0.2733
     - 0.2547
     - 0.3215
   * - Phase margin of the replica loop in the channel, trim code 4
     - at least 55 deg
     - 98.62
     - 99.06
     - 99.45
     - 97.95
     - 98.51
   * - Phase margin of the replica loop, trim code 0
     - at least 55 deg
     - 98.22
     - 98.25
     - 98.53
     - 98.06
     - 98.49
   * - Phase margin of the replica loop, trim code 7
     - at least 55 deg
     - 99.68
     - 100.7
     - 101.3
     - 98.62
     - 99.42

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
     - 13.26
     - 13.24
     - 13.27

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
     - 232.6 to 291.6
     - 210.5 to 267.7
     - 193.8 to 238.1
     - 276.8 to 350.8
     - 255.5 to 313.1
   * - High-pass -3 dB corner, mean plus and minus three sigma of 20 mismatch samples at each corner
     - at least 150, at most 450 Hz
     - 207.3 to 305.5
     - 186 to 280.9
     - 175 to 248.7
     - 244.9 to 368.3
     - 231 to 327
   * - Start-up after the supply ramp, 20 mismatch samples
     - at most 10 ms
     - 4.44 to 5.29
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
   * - Largest distance of out after settle release with an input step, 20 mismatch samples
     - at most 10 mV
     - 0.4639 to 1.464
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
     - 50.26
     - 254
     - 1599
   * - ss, 1.62 V
     - 3.516
     - 24.92
     - 257.1
   * - ff, 1.98 V
     - 554.4
     - 1830
     - 6433

High-pass corner with the replica-biased gate, same runs, in Hz (no limit).

.. list-table::
   :header-rows: 1

   * - Process, supply
     - 0 C
     - 27 C
     - 70 C
   * - tt, 1.8 V
     - 266
     - 252.1
     - 236.8
   * - ss, 1.62 V
     - 234.5
     - 222.7
     - 209.1
   * - ff, 1.98 V
     - 303.8
     - 287.5
     - 270.2

Model against the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

hp_error_pct is the row "High-pass corner of the model against the transistors"
(at most 10 %), the difference of the two high-pass corners over the
transistors' one. The model's figures come from its
testbench on parameters from block runs, and the transistors' from the
channel's ac, both on the extracted cells. The model's noise is input-referred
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
     - 263.2
     - 263.6
     - 0.1295
     - 39.69
     - 39.77
     - 26.48
     - 27.83
     - 4.034
   * - tt, 1.8 V
     - 27
     - 251.4
     - 253.7
     - 0.8839
     - 39.69
     - 39.87
     - 26.43
     - 27.26
     - 4.183
   * - tt, 1.8 V
     - 70
     - 235.8
     - 239.7
     - 1.638
     - 39.66
     - 39.94
     - 25.98
     - 26.43
     - 4.462
   * - ss, 1.62 V
     - 0
     - 230.6
     - 231
     - 0.1665
     - 39.73
     - 39.8
     - 26.13
     - 27.82
     - 3.878
   * - ss, 1.62 V
     - 27
     - 220.2
     - 222
     - 0.7927
     - 39.72
     - 39.88
     - 26.08
     - 27.34
     - 4.021
   * - ss, 1.62 V
     - 70
     - 206.7
     - 209.6
     - 1.394
     - 39.7
     - 39.93
     - 25.49
     - 26.42
     - 4.29
   * - ff, 1.98 V
     - 0
     - 302.7
     - 303.2
     - 0.1746
     - 39.63
     - 39.72
     - 26.67
     - 27.6
     - 4.245
   * - ff, 1.98 V
     - 27
     - 289
     - 292
     - 1.042
     - 39.63
     - 39.85
     - 26.66
     - 26.98
     - 4.399
   * - ff, 1.98 V
     - 70
     - 270.6
     - 276.1
     - 1.996
     - 39.6
     - 39.92
     - 26.31
     - 26.21
     - 4.689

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
     - 0.688
     - 0.458
     - 0.561
     - 0.839
     - 0.943
   * - out_v
     - 0.500
     - 0.500
     - 0.498
     - 0.500
     - 0.499
   * - x_v
     - 0.500
     - 0.500
     - 0.499
     - 0.500
     - 0.500
   * - tail_vsd_v
     - 0.497
     - 0.246
     - 0.393
     - 0.631
     - 0.777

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
     - 10.420
     - 1.978
     - 0.156
     - 0.701
     - 0.000
     - 13.255
   * - ss
     - 10.414
     - 1.973
     - 0.157
     - 0.701
     - 0.000
     - 13.244
   * - ff
     - 10.426
     - 1.983
     - 0.155
     - 0.701
     - 0.002
     - 13.267

Noise efficiency factor
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Current
     - Current (uA)
     - NEF
   * - whole channel
     - 13.255
     - 5.98
   * - OTA alone
     - 10.420
     - 5.30

NEF = v_ni sqrt(2 I / (pi U_T 4kT BW)), with the tt corner's input-referred
noise (4.217 uVrms), U_T and kT at 27 C, and BW = 9.8 kHz, the band
over which the noise row integrates.
