.. made by flow/records.tcl (make thd); edit the script, not this file

Distortion records
==================

The channel's distortion comes from the pseudo-resistor chain across C2, whose
conductance depends on the voltage across it, and from the OTA's output stage
at large swings. The specification limits THD to 1 % at 1 kHz and 2 mVpp only.
The sweeps below record how far the channel stands from that limit in amplitude
and in frequency, and are not rows. A point over 1 % is marked as over.

Every figure was simulated on the transistors by `make thd` (flow/records.tcl,
`signoff sim` on flow/records.toml with benches/records/thd.sp), with the ota,
pseudo_resistor and replica_bias from their extracted layout and the other cells
from their schematics, at trim code 4 with a 2 pF load. The tone is applied
from the operating point, the run lasts 11 ms plus one period, and THD and
gain come from ngspice's fourier over that last period (ten harmonics). The
largest change of out's mean between the last two periods was
0.83 mV, so every window was settled.

At 1 kHz and 2 mVpp the five corners give 0.643 % at tt, 0.768 % at ss_cold, 0.694 % at ss_hot, 0.686 % at ff_cold, 0.743 % at ff_hot. The
worst corner, ss_cold, is recorded beside tt.

Amplitude
---------

THD and gain at 1 kHz. THD reaches 1 % near 2.9 mVpp at tt and near 2.4 mVpp at ss_cold.

.. list-table::
   :header-rows: 1

   * - Input (mVpp)
     - THD tt (%)
     - Gain tt (dB)
     - Mean of out tt (V)
     - THD ss_cold (%)
     - Gain ss_cold (dB)
     - Mean of out ss_cold (V)
   * - 0.5
     - 0.492
     - 40.13
     - 0.500
     - 0.351
     - 40.20
     - 0.500
   * - 1
     - 0.484
     - 40.13
     - 0.499
     - 0.428
     - 40.20
     - 0.498
   * - 2
     - 0.643
     - 40.15
     - 0.495
     - 0.768
     - 40.21
     - 0.492
   * - 3
     - 1.04 (over 1 %)
     - 40.14
     - 0.486
     - 1.36 (over 1 %)
     - 40.16
     - 0.477
   * - 4
     - 2.54 (over 1 %)
     - 39.97
     - 0.472
     - 3.47 (over 1 %)
     - 39.91
     - 0.459
   * - 5
     - 6.29 (over 1 %)
     - 39.56
     - 0.460
     - 8 (over 1 %)
     - 39.37
     - 0.444

.. image:: thd_amplitude.png
   :width: 600

Frequency
---------

THD and gain at 2 mVpp. The gain below the 250 Hz corner falls with the
high-pass response, and harmonics above the low-pass corner are filtered.

.. list-table::
   :header-rows: 1

   * - Frequency (Hz)
     - THD tt (%)
     - Gain tt (dB)
     - Mean of out tt (V)
     - THD ss_cold (%)
     - Gain ss_cold (dB)
     - Mean of out ss_cold (V)
   * - 100
     - 0.787
     - 31.83
     - 0.500
     - 1.32 (over 1 %)
     - 32.63
     - 0.499
   * - 250
     - 1.13 (over 1 %)
     - 37.68
     - 0.499
     - 1.68 (over 1 %)
     - 38.18
     - 0.497
   * - 500
     - 0.879
     - 39.60
     - 0.498
     - 1.17 (over 1 %)
     - 39.79
     - 0.495
   * - 1000
     - 0.643
     - 40.15
     - 0.495
     - 0.768
     - 40.21
     - 0.492
   * - 2000
     - 0.653
     - 40.21
     - 0.487
     - 0.738
     - 40.21
     - 0.481
   * - 5000
     - 0.937
     - 39.87
     - 0.463
     - 1.14 (over 1 %)
     - 39.86
     - 0.458
