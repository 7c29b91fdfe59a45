.. made by flow/records.tcl (make thd); edit the script, not this file

Distortion records
==================

The specification limits THD to 1 % at 1 kHz and 2 mVpp only. The two sweeps
below record how far the channel stands from that point in input amplitude and
in frequency. They gate nothing, and every point over 1 % is marked as over.
Over 1 % are the points at 4 and 5 mVpp and at 250 Hz at tt, and the points at
3, 4 and 5 mVpp and at 250 and 500 Hz at ff_hot.

THD grows steeply with the swing and is highest near the 250 Hz corner, where
the pseudo-resistor chain across C2 carries as much of the feedback current as
C2 itself. Out's mean moves down as the swing and the frequency grow, which
takes up part of the output range, so the tables give it beside THD and gain.
The design review of the first channel, on that channel's schematic, found the
1 % limit reached near 2.8 mVpp at ss_cold and 0.98 % at 250 Hz at tt. This
channel reaches 1 % near 2.9 mVpp at ff_hot and gives 1.04 % at 250 Hz at tt.

Every figure was simulated on the transistors by `make thd` (flow/records.tcl,
`signoff sim` on flow/records.toml with benches/records/thd.sp), with every
leaf cell from its extracted layout and the wiring between them from the
estimates in spice/wires.spice, at trim code 4 with a 2 pF load. The tone
starts at the operating point. THD (ten harmonics) and gain come from ngspice's
fourier over one whole period that begins at 11 ms or after two periods,
whichever is later, with a largest step of 2 us or 1/500 of the period. At
1 kHz and 2 mVpp this is the sign-off tran bench's run. Out's mean moved by at
most 0.091 mV between the window and the period before it (tt, 5 mVpp and
1000 Hz).

At 1 kHz and 2 mVpp the five corners give 0.669 % (tt), 0.7 % (ss_cold),
0.695 % (ss_hot), 0.733 % (ff_cold), 0.859 % (ff_hot). The sweeps were run at
tt and at the worst of these, ff_hot, and not at the other corners.

Amplitude
---------

THD and gain at 1 kHz. THD reaches 1 % near 3.1 mVpp at tt and near 2.9 mVpp at
ff_hot.

.. list-table::
   :header-rows: 1

   * - Input (mVpp)
     - THD tt (%)
     - Gain tt (dB)
     - Mean of out tt (V)
     - THD ff_hot (%)
     - Gain ff_hot (dB)
     - Mean of out ff_hot (V)
   * - 0.5
     - 0.516
     - 39.77
     - 0.500
     - 0.891
     - 39.73
     - 0.499
   * - 1
     - 0.536
     - 39.77
     - 0.499
     - 0.852
     - 39.73
     - 0.498
   * - 2
     - 0.669
     - 39.77
     - 0.497
     - 0.859
     - 39.73
     - 0.497
   * - 3
     - 0.921
     - 39.75
     - 0.493
     - 1.02 (over 1 %)
     - 39.72
     - 0.492
   * - 4
     - 1.61 (over 1 %)
     - 39.66
     - 0.486
     - 1.69 (over 1 %)
     - 39.63
     - 0.486
   * - 5
     - 3.8 (over 1 %)
     - 39.42
     - 0.480
     - 4 (over 1 %)
     - 39.38
     - 0.481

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
     - THD ff_hot (%)
     - Gain ff_hot (dB)
     - Mean of out ff_hot (V)
   * - 100
     - 0.672
     - 31.37
     - 0.500
     - 0.713
     - 30.71
     - 0.499
   * - 250
     - 1.04 (over 1 %)
     - 37.24
     - 0.499
     - 1.07 (over 1 %)
     - 36.80
     - 0.498
   * - 500
     - 0.868
     - 39.19
     - 0.499
     - 1 (over 1 %)
     - 39.03
     - 0.498
   * - 1000
     - 0.669
     - 39.77
     - 0.497
     - 0.859
     - 39.73
     - 0.497
   * - 2000
     - 0.602
     - 39.89
     - 0.493
     - 0.771
     - 39.88
     - 0.493
   * - 5000
     - 0.716
     - 39.77
     - 0.483
     - 0.789
     - 39.77
     - 0.482
