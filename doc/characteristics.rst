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
     - 39.69
     - 39.85
     - 39.91
     - at least 39, at most 41
     - every corner
     - extracted core
   * - High-pass -3 dB corner (Hz)
     - 209.9
     - 258.1
     - 309.3
     - at least 150, at most 450
     - every corner
     - extracted core
   * - High-pass -3 dB corner, 20 mismatch samples at every corner (Hz)
     - 181.7
     - 
     - 332.8
     - at least 150, at most 450
     - mismatch samples at every corner
     - extracted core
   * - Low-pass -3 dB corner (Hz)
     - 26365
     - 27445
     - 28027
     - at least 8000
     - every corner
     - extracted core
   * - Input-referred noise, 200 Hz to 10 kHz (uVrms)
     - 3.929
     - 4.235
     - 4.76
     - at most 6
     - every corner
     - extracted core
   * - THD at 1 kHz, 2 mVpp input (%)
     - 0.6783
     - 0.6783
     - 0.8683
     - at most 1
     - every corner
     - extracted core
   * - Phase margin of the OTA loop (deg)
     - 85.66
     - 86.1
     - 86.61
     - at least 55
     - every corner
     - extracted core
   * - Phase margin of the buffer loop (deg)
     - 89.43
     - 98.99
     - 109.6
     - at least 55
     - every corner
     - extracted core
   * - Supply current at 1.8 V and 27 C (uA)
     - 13.24
     - 13.25
     - 13.27
     - at most 15
     - tt, ss and ff at 1.8 V and 27 C
     - extracted core
   * - Transient gain of the whole channel at 1 kHz, typical corner (dB)
     - 39.75
     - 39.75
     - 39.75
     - at least 39, at most 41
     - tt
     - extracted core
   * - Transient gain of the whole channel at 1 kHz (dB)
     - 39.72
     - 39.75
     - 39.77
     - at least 39, at most 41
     - every corner
     - extracted core
   * - Output within 10 mV of its final level after the supply ramp (ms)
     - 2.09
     - 5.24
     - 5.69
     - at most 10
     - every corner
     - extracted core
   * - High-pass corner of the model against the transistors (%)
     - 0.1661
     - 0.8991
     - 2.001
     - at most 10
     - 0, 27 and 70 C at every corner
     - model against the extracted core
   * - High-pass corner after trim (Hz)
     - 248.6
     - 258.1
     - 258.1
     - at least 200, at most 320
     - every corner
     - extracted core
   * - Input-referred supply rejection at 1 kHz (dB)
     - 81.69
     - 83.52
     - 83.66
     - at least 40
     - every corner
     - extracted core
   * - High-pass corner with the pseudo-resistor gate at a fixed voltage (Hz)
     - 3.58
     - 259.1
     - 6593
     - no limit
     - 0, 27 and 70 C at every corner
     - extracted core
   * - High-pass corner with the replica-biased gate, same runs (Hz)
     - 210
     - 257.2
     - 310.9
     - no limit
     - 0, 27 and 70 C at every corner
     - extracted core
   * - High-pass -3 dB corner, mean plus and minus three sigma of 20 mismatch samples at each corner (Hz)
     - 174.7
     - 
     - 362.4
     - at least 150, at most 450
     - mismatch samples at every corner
     - extracted core
   * - Phase margin of the OTA loop while settle is high and the reset switch ties x to out (deg)
     - 59.88
     - 63
     - 64.06
     - at least 55
     - every corner
     - extracted core
   * - Phase margin of the buffer loop while settle is high (deg)
     - 79.34
     - 91.03
     - 104.5
     - at least 55
     - every corner
     - extracted core
   * - Start-up after the supply ramp, 20 mismatch samples (ms)
     - 4.94
     - 
     - 5.89
     - at most 10
     - mismatch samples at tt
     - extracted core
   * - Time after a 1 ms settle pulse while running until out stays within 10 mV of its operating point (ms)
     - 0
     - 0
     - 0
     - at most 1
     - every corner
     - extracted core
   * - Settle release, 20 mismatch samples (ms)
     - 0
     - 
     - 0
     - at most 1
     - mismatch samples at tt
     - extracted core
   * - Largest distance of out from its operating point from 20 us after settle falls, with a 50 mV input step 0.2 ms into the pulse (mV)
     - 0.6184
     - 0.9861
     - 6.226
     - at most 10
     - every corner
     - extracted core
   * - Largest distance of out after settle release with an input step, 20 mismatch samples (mV)
     - 0.4531
     - 
     - 1.102
     - at most 10
     - mismatch samples at tt
     - extracted core
   * - Highest return ratio of either midpoint loop, broken at its level shifter input
     - 0.2082
     - 0.2565
     - 0.3211
     - at most 0.5
     - every corner
     - extracted core
   * - Phase margin of the replica loop in the channel, trim code 4 (deg)
     - 97.95
     - 98.62
     - 99.36
     - at least 55
     - every corner
     - extracted core
   * - Phase margin of the replica loop, trim code 0 (deg)
     - 98.07
     - 98.22
     - 98.48
     - at least 55
     - every corner
     - extracted core
   * - Phase margin of the replica loop, trim code 7 (deg)
     - 98.63
     - 99.67
     - 101.1
     - at least 55
     - every corner
     - extracted core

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
     - 39.85
     - 39.78
     - 39.92
     - 39.69
     - 39.9
   * - High-pass -3 dB corner
     - at least 150, at most 450 Hz
     - 258.1
     - 234.6
     - 209.9
     - 309.3
     - 277.4
   * - Low-pass -3 dB corner
     - at least 8000 Hz
     - 27445
     - 28027
     - 26646
     - 27756
     - 26365
   * - Input-referred noise, 200 Hz to 10 kHz
     - at most 6 uVrms
     - 4.235
     - 3.929
     - 4.33
     - 4.326
     - 4.76
   * - THD at 1 kHz, 2 mVpp input
     - at most 1 %
     - 0.6783
     - 0.7084
     - 0.6954
     - 0.7456
     - 0.8683
   * - Phase margin of the OTA loop
     - at least 55 deg
     - 86.1
     - 85.66
     - 85.74
     - 86.58
     - 86.61
   * - Phase margin of the buffer loop
     - at least 55 deg
     - 98.99
     - 109.6
     - 103.4
     - 92.2
     - 89.43
   * - Transient gain of the whole channel at 1 kHz, typical corner
     - at least 39, at most 41 dB
     - 39.75
     - not run
     - not run
     - not run
     - not run
   * - Transient gain of the whole channel at 1 kHz
     - at least 39, at most 41 dB
     - 39.75
     - 39.77
     - 39.76
     - 39.72
     - 39.72
   * - Output within 10 mV of its final level after the supply ramp
     - at most 10 ms
     - 5.24
     - 2.09
     - 5.69
     - 4.44
     - 4.34
   * - High-pass corner after trim
     - at least 200, at most 320 Hz
     - 258.1
     - 257.6
     - 250.9
     - 248.6
     - 250.1
   * - Input-referred supply rejection at 1 kHz
     - at least 40 dB
     - 83.52
     - 82.3
     - 83.66
     - 81.69
     - 81.73
   * - Phase margin of the OTA loop while settle is high and the reset switch ties x to out
     - at least 55 deg
     - 63
     - 59.88
     - 59.91
     - 64.06
     - 63.29
   * - Phase margin of the buffer loop while settle is high
     - at least 55 deg
     - 91.03
     - 104.5
     - 99.36
     - 80.23
     - 79.34
   * - Time after a 1 ms settle pulse while running until out stays within 10 mV of its operating point
     - at most 1 ms
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Largest distance of out from its operating point from 20 us after settle falls, with a 50 mV input step 0.2 ms into the pulse
     - at most 10 mV
     - 0.9861
     - 0.6184
     - 0.836
     - 6.226
     - 3.696
   * - Highest return ratio of either midpoint loop, broken at its level shifter input
     - at most 0.5
     - 0.2565
     - 0.2082
     - 0.2729
     - 0.2547
     - 0.3211
   * - Phase margin of the replica loop in the channel, trim code 4
     - at least 55 deg
     - 98.62
     - 99.05
     - 99.36
     - 97.95
     - 98.44
   * - Phase margin of the replica loop, trim code 0
     - at least 55 deg
     - 98.22
     - 98.24
     - 98.48
     - 98.07
     - 98.48
   * - Phase margin of the replica loop, trim code 7
     - at least 55 deg
     - 99.67
     - 100.7
     - 101.1
     - 98.63
     - 99.32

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
     - 13.25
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
     - 219.9 to 276.4
     - 197.7 to 252.6
     - 181.7 to 223.6
     - 261 to 332.8
     - 240.8 to 295.3
   * - High-pass -3 dB corner, mean plus and minus three sigma of 20 mismatch samples at each corner
     - at least 150, at most 450 Hz
     - 210.2 to 299.7
     - 188 to 275.2
     - 174.7 to 240.6
     - 248.4 to 362.4
     - 231.4 to 317.4
   * - Start-up after the supply ramp, 20 mismatch samples
     - at most 10 ms
     - 4.94 to 5.89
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
     - 0.4531 to 1.102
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
     - 51.29
     - 259.1
     - 1658
   * - ss, 1.62 V
     - 3.58
     - 25.38
     - 272.3
   * - ff, 1.98 V
     - 566.7
     - 1867
     - 6593

High-pass corner with the replica-biased gate, same runs, in Hz (no limit).

.. list-table::
   :header-rows: 1

   * - Process, supply
     - 0 C
     - 27 C
     - 70 C
   * - tt, 1.8 V
     - 271.5
     - 257.2
     - 238.1
   * - ss, 1.62 V
     - 238.7
     - 226.7
     - 210
   * - ff, 1.98 V
     - 310.9
     - 294.1
     - 272.3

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
     - 267.8
     - 268.2
     - 0.1661
     - 39.67
     - 39.75
     - 26.66
     - 28.02
     - 4.055
   * - tt, 1.8 V
     - 27
     - 255.8
     - 258.1
     - 0.8991
     - 39.66
     - 39.85
     - 26.61
     - 27.45
     - 4.205
   * - tt, 1.8 V
     - 70
     - 236.4
     - 240.4
     - 1.652
     - 39.65
     - 39.92
     - 26.17
     - 26.62
     - 4.482
   * - ss, 1.62 V
     - 0
     - 234.2
     - 234.6
     - 0.1786
     - 39.71
     - 39.78
     - 26.33
     - 28.03
     - 3.894
   * - ss, 1.62 V
     - 27
     - 223.6
     - 225.3
     - 0.7942
     - 39.7
     - 39.86
     - 26.27
     - 27.54
     - 4.037
   * - ss, 1.62 V
     - 70
     - 206.9
     - 209.9
     - 1.435
     - 39.68
     - 39.91
     - 25.75
     - 26.65
     - 4.305
   * - ff, 1.98 V
     - 0
     - 308.7
     - 309.3
     - 0.2014
     - 39.6
     - 39.69
     - 26.83
     - 27.76
     - 4.272
   * - ff, 1.98 V
     - 27
     - 294.7
     - 297.8
     - 1.043
     - 39.6
     - 39.83
     - 26.81
     - 27.12
     - 4.428
   * - ff, 1.98 V
     - 70
     - 271.8
     - 277.4
     - 2.001
     - 39.58
     - 39.9
     - 26.46
     - 26.37
     - 4.716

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
     - 0.500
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
     - 10.420
     - 1.978
     - 0.156
     - 0.701
     - 0.000
     - 13.255
   * - ss
     - 10.414
     - 1.972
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
     - 6.00
   * - OTA alone
     - 10.420
     - 5.32

NEF = v_ni sqrt(2 I / (pi U_T 4kT BW)), with the tt corner's input-referred
noise (4.235 uVrms), U_T and kT at 27 C, and BW = 9.8 kHz, the band
over which the noise row integrates.
