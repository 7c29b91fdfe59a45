.. made by flow/model_records.tcl (make records-model); edit the script, not this file

Model records
=============

Every figure here comes from the real-number model (model/saitrak.sv) unless it
is named as the transistors' own. The model runs in its testbench
(build/model/saitrak_tb) on parameters that the model bench (benches/model.tcl)
takes from block runs on every leaf cell's extracted layout, with the wiring
between the cells from the estimates in spice/wires.spice. The records are
made by `make records-model` outside CI, with seed 1 for ngspice and for the
model's noise generator.

Input-referred noise
--------------------

The parameters come from
`signoff sim flow/model_records.toml model_noise --corner tt` (tt, 1.8 V, 27 C). The testbench
then recorded the model's output with the tone off in eight Hann-windowed
segments of 2^21 steps of 1 us (16.8 s in all) and referred it to the input bin
by bin through the model's own response. The density is averaged in twenty
bands a decade and read between bands at the frequencies below. The expected
density is the closed form for the same parameters, the ota's white and 1/f
noise times the noise gain |C1 + C_x + C2' + 1/(j 2 pi f R)|/C1 together with
the chain's noise current over 2 pi f C1, where C2' is C2 with the capacitance
that the chain, wiring and switch add across it. Near 1 Hz a band holds a
single bin, so the recorded density scatters there by about 20 %.

.. list-table::
   :header-rows: 1

   * - Frequency (Hz)
     - Model, recorded (nV/rtHz)
     - Model, expected (nV/rtHz)
   * - 1
     - 17003
     - 13874
   * - 10
     - 1247
     - 1403
   * - 100
     - 168
     - 173
   * - 1000
     - 50.3
     - 50.5
   * - 10000
     - 38.2
     - 38.3
   * - 20000
     - 37.5
     - 37.6

Over 200 Hz to 10 kHz the record integrates to
4.26 uVrms, and the model bench's
shorter run (two records of 131 ms) gives 4.18 uVrms.
The transistors' figure from .noise over the same band is 4.22 uVrms
(`signoff sim signoff/saitrak.toml noise --corner tt`, with the same cells
extracted). The model carries the ota and the chain only, so the buffer,
filter, replica and source shares are missing from it.

The datasheet, section Noise, shows the recorded and the expected density as a
plot (`make plots`, flow/plot_noise.py on build/model_records/noise_density.txt).

.. list-table:: Model parameters at tt, 1.8 V, 27 C
   :header-rows: 1

   * - Parameter
     - Value
   * - C1 (pF)
     - 20.998
   * - C2 (fF)
     - 209.45
   * - Added to C2 by the chain, wiring and switch (fF)
     - 1.9066
   * - Shunt at x (pF)
     - 1.8984
   * - Shunt at out besides the load (fF)
     - 297.01
   * - Chain resistance (GOhm)
     - 2.9538
   * - OTA gm (uS)
     - 44.989
   * - OTA output conductance (nS)
     - 2.4086
   * - OTA white noise (nV/rtHz)
     - 33.577
   * - OTA 1/f corner (Hz)
     - 734.6
   * - Chain noise current (fA/rtHz)
     - 1.7995

High-pass corner over trim and temperature
------------------------------------------

The model's high-pass corner at every trim code from 0 to 70 C, from the same
block runs and testbench, is the trim table in the datasheet, section Trim.

Failures
--------

Every run completed.
