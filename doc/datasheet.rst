Saitrak neural amplifier channel
================================

Saitrak is one channel of a neural spike recorder on SKY130 (sky130A). It
amplifies the signal of an electrode by 40 dB between a high-pass corner of
250 Hz and a low-pass corner above 8 kHz, and holds both over 0 to 70 C and a
1.62 to 1.98 V supply. A recording chip places one channel per electrode and
feeds every channel from its own current and voltage references.

The channel is a single-ended capacitive-feedback amplifier. The input
capacitor C1 (100 MIM units, 20 pF) couples the electrode to the inverting
input x of a current-mirror OTA, and the feedback capacitor C2 (one unit,
206 fF) sets the midband gain. A chain of two pseudo-resistor pairs across C2
sets the high-pass corner. Each pair's gate is held one replica Vsg below the
pair's own midpoint by a level shifter, so the chain's conductance follows a
set current I_F as Abulk I_F / 4 U_T instead of a threshold voltage. I_F is
scaled down from the iref pin and trimmed by a 3-bit static code.

Block diagram
-------------

.. code-block:: text

                 gate1 | mid1             gate2 | mid2
           +--[pseudo_resistor]-- n --[pseudo_resistor]--+
           |        well1                    well2       |
           +---------------- C2 206 fF ------------------+
           |                                             |
    in --- C1 20 pF ----- x ---(-)                       |
                               ota ----------------------+--- out
    vref --> midrail_buffer -- vmid -- reference_filter -- vfilt --(+)
    iref --> bias_tree --> ota, midrail_buffer, replica_bias
    vmid, mid1, mid2, trim[2:0] --> replica_bias --> gate0, gate1, gate2,
                                                    well0, well1, well2
    settle --> reference_filter: vfilt to vmid
    settle --> settle_switch: x to out, released after the filter short

.. list-table::
   :header-rows: 1

   * - Block
     - Function
   * - input_network
     - C1 and C2, cap_mim_m3_1 units of 10 um x 10 um
   * - ota
     - current-mirror OTA with cascodes, pfet_01v8 input pair of
       1000 um x 1 um a side in weak inversion, lvt output mirror
   * - pseudo_resistor
     - one chain pair: four pfet_01v8_lvt units of 2.25 um x 11.25 um in
       series in one n-well between dummy units, with a 3.5 um x 3.5 um MIM
       from the midpoint to each end
   * - replica_bias
     - the replica (two halves of two chain units in parallel, drawn as a
       chain pair's row) held in saturation by its own loop, the trim
       sources and three level shifters that set gate0, gate1 and gate2 and
       drive the wells
   * - reference_filter
     - a pseudo-resistor on gate0 and 11 MIM units that keep the buffer's
       noise out of vfilt, with a short to vmid during settle
   * - midrail_buffer
     - Miller two-stage amplifier that copies vref to vmid
   * - bias_tree
     - mirrors of the iref pin to the OTA, the buffer and the replica
   * - settle_switch
     - ties x to out while settle is high, and releases it after the
       filter short

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - in
     - analog input
     - electrode, AC coupled through C1. It must not be left open, because
       the OTA's loops rely on C1 reaching a source of low impedance near
       200 kHz.
   * - out
     - analog output
     - amplified signal around vref, for a load of up to 2 pF
   * - vref
     - analog input
     - 0.50 V reference for the mid-rail buffer, a gate input
   * - iref
     - bias
     - 0.5 uA drawn from the pin into the chip's reference. The pin is a
       pfet diode to vdd, so the reference must keep working with the pin as
       low as iref_v at ss_cold (Voltages at the operating point, under
       Electrical characteristics).
   * - trim[2:0]
     - static digital input
     - high-pass trim, code 4 nominal (see Trim)
   * - settle
     - static digital input
     - high resets the amplifier (see Settle and start-up)

The digital inputs swing between vss and vdd. The benches drive them through
1 kOhm with 1 us edges.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - 0 to 70 C
   * - vref
     - 0.50 V
   * - iref
     - 0.5 uA
   * - Load on out
     - 2 pF
   * - Source at in
     - the benches drive in through 1 kOhm
   * - Trim code
     - 4, or the code chosen by trim

Electrical characteristics
--------------------------

Every figure in this section comes from one run of
`signoff run signoff/saitrak.toml`, at trim code 4 with a 2 pF load, and is
typed out from that run's values by `make characteristics`. Every leaf cell is
simulated from its layout extracted by Magic (capacitance only), and the
wiring between the cells from the estimated loads in spice/wires.spice. These
runs are marked extracted cells here. The whole channel's extraction, wiring
included, is compared with them in Layout of the channel. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
0 C), ss_hot (ss, 1.62 V, 70 C), ff_cold (ff, 1.98 V, 0 C) and ff_hot (ff,
1.98 V, 70 C), with the resistors and capacitors at their high values at ss
and low at ff. A row held at 1.8 V and 27 C runs each process once, and a row
swept in temperature replaces the corner's own temperature, so those rows
are given by process and supply. The mismatch rows run 20 fixed-seed samples
at the corners that they name.

The high-pass and low-pass corners are the frequencies at which the gain
falls 3 dB below its own peak in the ac bench.

.. include:: characteristics.rst

Frequency response
~~~~~~~~~~~~~~~~~~

Gain against frequency at the five corners from 10 Hz to 1 MHz, with the
limits of the gain, high-pass and low-pass rows marked, from `make plots`
(flow/plots.tcl, `signoff sim` of benches/plots/response.sp on
flow/plots.toml, extracted cells, trim code 4, 2 pF load).

.. image:: response.png
   :width: 600

High-pass corner against temperature
------------------------------------

The corner is set by a current and not by a threshold voltage. The same
channel with the chain gates on one fixed voltage, chosen for 250 Hz at tt and
27 C, moves by more than three decades over process and temperature, while
the replica-biased corner stays within the limits. The plot gives both from 0
to 70 C in 10 C steps at tt (1.8 V), ss (1.62 V, resistors and capacitors
high) and ff (1.98 V, low), from the fixedgate bench (`make plots`,
flow/plots.tcl, `signoff sim` on flow/plots.toml, extracted cells). The table
under Electrical characteristics (Against temperature) gives the same bench's
figures at 0, 27 and 70 C from the sign-off run. The fixed-gate corner is
recorded, not gated.

The fixedgate bench reads both channels where the gain crosses 37 dB, 3 dB
below the nominal 40 dB, and not 3 dB below each response's own peak
(Design review, finding 8). The replica-biased channel peaks at 40.03 dB at tt,
so its corner in this comparison lies close to the high-pass corner row at the
same corner and temperature (252.1 Hz against 253.7 Hz at tt and 27 C, last
sign-off run, extracted cells). The high-pass corner row is the channel's
figure.

.. image:: corner_temperature.png
   :width: 600

Noise
-----

The input-referred noise over 200 Hz to 10 kHz is a row under Electrical
characteristics, with the noise efficiency factor of the whole channel and of
the OTA alone beside it. The OTA's input pair makes most of it. The reference
filter keeps the mid-rail buffer's noise out of the band.

The plot gives the real-number model's input-referred density from 1 Hz to
20 kHz at tt and 27 C, recorded from the model over 16.8 s and expected from its
parameters (`make records-model`, then `make plots`). The model records give
the densities and the run.

.. image:: noise_density.png
   :width: 600

Linearity
---------

The chain across C2 makes most of the distortion, and it grows quickly above
the 2 mVpp of the THD row. The distortion records give THD against input
amplitude (0.5 to 5 mVpp) and against frequency (100 Hz to 5 kHz) at tt and
ss_cold, with the 1 % crossing in amplitude (`make thd`, extracted cells).

.. image:: thd_amplitude.png

Trim
----

I_F, and with it the chain's conductance, is I_F0 (0.6 + 0.1 b0 + 0.2 b1 +
0.4 b2), so code 4 gives I_F0 and codes 0 to 7 span 0.6 to 1.3 I_F0 in steps
of 0.1. The high-pass corner follows I_F in proportion. The chip measures the
corner once, for example with a test tone, and sets the code that brings it
nearest 250 Hz. The trim switches act on the nanoamp side of the scaling, so
no switch touches a picoamp node. The corner after trim is a stretch row under
Electrical characteristics (trim bench, transistors). The tables below give
the code nearest 250 Hz from 0 to 70 C at tt, ss and ff.

.. include:: trim_table.rst

Settle and start-up
-------------------

settle is the channel's reset. While it is high, settle_switch ties x to out
and the OTA runs at unity feedback, which empties C2 and holds x and out at
vfilt plus the OTA's own offset, and the reference filter's short holds vfilt
on vmid. The chain gates are not disturbed, and the replica loop keeps running.
When settle falls, the filter short opens first and the x to out switch a few
microseconds later, so out starts from its operating point.

The chip must provide:

* settle high for 1 ms once vdd is in range after power-up. Without it the
  chain's current limit of about I_F charges C1 so slowly that the channel
  does not start within a second (see the artifact record).
* settle high for 1 ms from the start of every stimulation artifact. out is
  back within 10 mV of its operating point when settle falls (the release rows
  under Electrical characteristics). Without it a large input step blinds the
  channel for tens of milliseconds.

The artifact records give the recovery from a 50 mV step with and without a
1 ms settle pulse, from a -1 V step, and the power-up without a settle pulse,
at tt and ss_cold (`make artifact`, extracted cells).

Real-number model
-----------------

model/saitrak.sv is a real-number SystemVerilog model of the channel for the
chip's own simulations, stepped at 1 us. It solves the node equations of x and
out with C1, C2 and what the chain and the switches add across C2, the shunt
capacitance at x and at out, the chain's resistance, the OTA's gm and output
conductance, and the noise of the OTA (white and 1/f) and of the chain. It
reads every value from a parameter file. The model bench (benches/model.tcl)
writes that file from block runs at the corner and temperature of its run,
with the ota, pseudo_resistor and replica_bias extracted, then runs the
model's Verilator testbench and the channel's ac deck on the same netlists.
The model's own README (Real-number model) gives the equations, the parameters
and the testbench.

The agreement row holds the model's high-pass corner to within 10 % of the
transistors' at 0, 27 and 70 C at every corner. The table under Electrical
characteristics (Model against the transistors) gives both sides from the
sign-off run, the model's figures from its testbench and the transistors' from
the channel's ac, extracted cells. The model's high-pass corner lies about 1 %
above the transistors' at every corner and temperature, and its low-pass
corner a few percent below. Neither offset was traced further (Design
failures, Model high-pass corner). The model carries only the OTA's and the
chain's noise.

Area
----

The channel is drawn as one cell, saitrak, of 447.0 um x 396.8 um
(0.177 mm2) between the outer edges of its vss ring. Its leaf cells take
0.109 mm2 of that, and the rest is the wiring between them, the two supply
rings and the long bias, vmid and settle lines that run round the outside of
the cells. Every figure is a bounding box of the GDS that `make layout`
writes.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width x height
     - Area
   * - input_network (C1, C2 and a ring of dummy units)
     - 220.8 um x 107.2 um
     - 23,672 um2
   * - ota
     - 107.1 um x 189.0 um
     - 20,249 um2
   * - pseudo_resistor, two instances
     - 70.3 um x 7.7 um each
     - 1,076 um2
   * - replica_bias
     - 198.1 um x 163.1 um
     - 32,306 um2
   * - reference_filter
     - 197.2 um x 64.9 um
     - 12,796 um2
   * - bias_tree
     - 179.0 um x 40.5 um
     - 7,251 um2
   * - midrail_buffer
     - 129.3 um x 54.7 um
     - 7,067 um2
   * - settle_switch
     - 78.6 um x 59.5 um
     - 4,674 um2
   * - Channel (saitrak)
     - 447.0 um x 396.8 um
     - 177,370 um2

.. image:: layout_saitrak.png
