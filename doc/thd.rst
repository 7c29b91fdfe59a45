.. made by flow/records.tcl (make thd); edit the script, not this file

Distortion records
==================

The specification limits THD to 1 % at 1 kHz and 2 mVpp only. The two sweeps
below record how far the channel stands from that point in input amplitude and
in frequency. They gate nothing, and every point over 1 % is marked as over.
Over 1 % are the points at 3, 4 and 5 mVpp and at 250 Hz at tt, and the points
at 3, 4 and 5 mVpp and at 100, 250, 500 and 5000 Hz at ss_cold.

THD grows steeply with the swing and is highest near the 250 Hz corner, where
the pseudo-resistor chain across C2 carries as much of the feedback current as
C2 itself. Out's mean moves down as the swing and the frequency grow, which
takes up part of the output range, so the tables give it beside THD and gain.
The design review of the first channel, on that channel's schematic, found the
1 % limit reached near 2.8 mVpp at ss_cold and 0.98 % at 250 Hz at tt. This
channel reaches 1 % near 2.4 mVpp at ss_cold and gives 1.13 % at 250 Hz at tt.

Every figure was simulated on the transistors by `make thd` (flow/records.tcl,
`signoff sim` on flow/records.toml with benches/records/thd.sp), with the ota,
pseudo_resistor and replica_bias from their extracted layout and the other
cells from their schematics, at trim code 4 with a 2 pF load. The tone starts
at the operating point. THD (ten harmonics) and gain come from ngspice's
fourier over one whole period that begins at 11 ms or after two periods,
whichever is later, with a largest step of 2 us or 1/500 of the period. At
1 kHz and 2 mVpp this is the sign-off tran bench's run. Out's mean moved by at
most 0.24 mV between the window and the period before it (ss_cold, 5 mVpp and
1000 Hz).

At 1 kHz and 2 mVpp the five corners give 0.643 % (tt), 0.768 % (ss_cold),
0.694 % (ss_hot), 0.686 % (ff_cold), 0.743 % (ff_hot). The sweeps were run at
tt and at the worst of these, ss_cold, and not at the other corners.

Amplitude
---------

THD and gain at 1 kHz. THD reaches 1 % near 2.9 mVpp at tt and near 2.4 mVpp at
ss_cold.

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

The plot shows the same runs (`make plots`, flow/plot_thd.py on
build/records/thd.txt).

.. image:: thd_amplitude.png
   :width: 600

Frequency
---------

THD and gain at 2 mVpp. Below 1 kHz the gain follows the high-pass response.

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
