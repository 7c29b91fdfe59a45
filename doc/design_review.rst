Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below is a case that failed in the
plan, the fix that was taken into the architecture, and the bench or run that
now covers it. Severity is serious where a specification limit would have been
missed at some corner, moderate where a function or a figure would have been
wrong without missing a limit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A pfet_01v8 input pair biased at vdd/2 has no headroom at ss, 1.62 V,
       0 C: its Vsg at 2.5 uA is 0.87 to 1.06 V, so the tail leaves
       saturation, f_lp falls to a few kHz and the gain to 37.9 dB.
     - serious
     - vref is a fixed 0.50 V, the pair is wide (W/L near 1000) with its
       n-well on its sources, and the tail keeps about 0.19 V at ss_cold.
     - ac bench: gain_1k_db, f_lp_hz and the tail's Vsd (tail_vsd_v) at
       every corner; noise at ss_cold
   * - 2
     - The noise budget assumed gm/Id of 30 and left out mirror flicker and
       the kit's nfet channel noise; recomputed it reached 6.1 to 7.6 uVrms
       at 70 C, and the buffer's noise reached the + input undivided.
     - serious
     - Mirror ratio B = 1 with mirrors sized for flicker, a reference filter
       between vmid and the OTA's + input, and the buffer cut to 2 uA.
     - noise bench: vn_in_uvrms with the OTA, chain and filter shares
       (noise_ota_uvrms, noise_chain_uvrms, noise_filter_uvrms);
       supply_current
   * - 3
     - In the kit's BSIM4 the chain's resistance is 4 UT/(Abulk I_F) with
       Abulk about 1.25, so I_F set from 4 UT/I_F puts the corner at 313 Hz
       at tt and near 450 Hz at ff_cold, and a model built on the formula is
       17 to 33 % off.
     - serious
     - I_F of about 27 pA, set from a block run of the chain's resistance
       at zero bias; the model takes that run's resistance.
     - chain bench (r_chain_ohm, i_f_pa): 3.05 GOhm with 37.2 pA at tt, so
       I_F0 is about 37 pA in this kit; hp_corner and gain_1k at ff_cold
   * - 4
     - A pfet_01v8 output mirror needs 1.31 V of Vsg at ss_cold, which drives
       the nfet mirror and its cascode into triode (Gm 13 uS, f_lp near
       8 kHz).
     - serious
     - Output mirror and its cascodes in pfet_01v8_lvt.
     - ac bench: f_lp_hz and gain_1k_db at ss_cold
   * - 5
     - With pfet_01v8 chain units, pulling the gates to vss during settle
       leaves them subthreshold at ss_cold, so the settle pulse does not
       bring x back.
     - moderate
     - Chain and replica units in pfet_01v8_lvt.
     - startup bench at every corner
   * - 6
     - An input step of 20 to 50 mV drives out to its floor, and the chain's
       current limit brings x back only after 9 to 35 ms.
     - moderate
     - settle is asserted by the chip in step with its stimulator; the
       recovery time is recorded with and without the pulse.
     - artifact record outside sign-off (not built yet, listed as pending)
   * - 7
     - A diode-connected lvt replica of W/L 0.1 at 27 pA has only 11 mV of
       Vsg at ff and 70 C, so it sits out of saturation and sets I_F about
       three times too high.
     - serious
     - The replica unit is held in saturation by a low-current loop, and the
       level shifters reproduce a Vsg from -0.05 V to 0.35 V.
     - chain bench (replica Vsd and Vsg); hp_corner at ff_hot and ss_cold
   * - 8
     - The fixed-gate corner lies below 1 Hz at ss and 0 C and at or above
       f_lp at ff and 27 to 70 C, so a 1 Hz to 1 MHz sweep finds nothing.
     - moderate
     - Sweep 10 mHz to 10 MHz, take the corner 3 dB below 40 dB, and let
       f_hp_fixed_hz fail to measure without voiding the run.
     - fixedgate bench
   * - 9
     - The buffer's load is 3 to 4 pF including its own inn gate, not
       1.5 pF.
     - moderate
     - Miller capacitor of 6 to 8 pF with a kit poly nulling resistor.
     - loop bench: pm_buffer_deg at every corner
   * - 10
     - A 100 MOhm shunt across the bench's reference current adds about 2 %
       to every mirrored branch.
     - moderate
     - 1 GOhm across the reference current source.
     - every bench (fixture); supply_current

A second review of the plan, again by reading only, added three cases. Each
was then run on the first-cut channel.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - While settle is high the chain is a few megohms from out to x, which
       with C1 puts a pole at 1 to 3 kHz well ahead of C2's zero, so the OTA
       loop rings during every settle pulse; the loop bench ran only with
       settle low. Confirmed: 22.9 deg at tt and 4.6 deg at ff_hot before
       the fix.
     - serious
     - settle_switch holds x on vfilt and out on vmid while settle is high,
       so the OTA loop is open during the pulse. The loop bench probes it with
       settle high and holds its highest loop gain to -20 dB, about the
       peaking that 55 deg allows; it reaches -26.3 dB at worst. Later
       replaced by the reset of finding R1, which closes the loop through a
       switch instead.
     - loop bench: pm_ota_settle at every corner (own row, replacing
       settle_loop_gain)
   * - 12
     - The start-up row compared out with its own value at 30 ms, so a
       channel stuck at a rail, or one whose chain gates never returned from
       settle, passed. Confirmed in effect: with the new measure the channel
       does not start at ss_cold and ss_hot.
     - serious
     - A 1 kHz, 2 mVpp tone starts at 2 ms, and the channel counts as started
       from the first period after which every period has its mean within
       10 mV of the operating point and a tone gain of 39 to 41 dB.
     - startup bench (settle_ms): it showed the channel locked at its floor
       at ss_cold and ss_hot before settle_switch, and 5.99 to 6.99 ms at
       every corner after it in the first channel
   * - 13
     - The replica loop, which sets the chain's gates, had no stability
       check. The predicted margin of a few degrees did not appear: the
       loop's dominant pole is the replica drain, and it crossed at 1 to
       2 kHz with 71 to 82 deg.
     - moderate
     - A command bench broke the loop at the gate of its sense device in a
       copy of the signed-off netlist and measured it by double injection,
       with the channel's loads on gate0, gate1 and gate2. It is now broken
       inside the whole channel (R6).
     - replica_loop bench: pm_replica, pm_replica_code0 and pm_replica_code7
       (88.5 to 92.2 deg at every corner, after the loop was slowed below the
       band for noise)

Review of the settle change
---------------------------

settle_switch, which holds x on vfilt and out on vmid during the settle pulse,
changes the plan, so it was reviewed in the same way by a reviewer who saw only
the specification, the plan and a description of the change. The reviewer ran
small decks on the kit's devices and made hand calculations, and did not run
the channel. The channel figures in the last column come from the project's
benches on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - An x switch of W 1.26 um leaks 0.16 pA from each junction at ff_hot,
       and ngspice's default gmin adds 0.5 pA more, so a leakage check reads
       0.66 pA into vfilt against 0.5 pA.
     - moderate
     - The x switch is back at minimum width (0.42/0.15), and every run uses
       gmin of 1e-15 S. At ff_hot 0.07 pA reaches x and 0.14 pA reaches
       vfilt.
     - operating point at ff_hot (recorded in Design failures); no row
   * - 15
     - A negative input step of more than about 0.6 V with settle low pulls
       x below vss, and the x switch then conducts from vfilt (1.8 nA at
       x = -0.2 V), which can pull vfilt down by up to 0.2 V for about
       0.5 s.
     - moderate
     - Not fixed. The specification gives no artifact amplitude. settle must
       be asserted over any artifact larger than 0.5 V, and the artifact
       record gets a -1 V step.
     - artifact records, Stimulator artifact (make artifact, extracted
       core, not gated)
   * - 16
     - settle no longer stores the OTA's offset, so out steps by about 98
       times the offset at release and then recovers through the chain.
     - minor
     - Checked over mismatch at first; fixed with R1, where the OTA holds x
       at its own offset during settle and out no longer steps.
     - release_mismatch (20 samples at tt) and startup_mismatch
   * - 17
     - During the pulse C1 and the filter's 20 pF hang on vmid through
       low-resistance switches, and the buffer loop loses its margin.
       Confirmed: 40.0 to 57.0 deg.
     - moderate
     - The filter's settle switch is lengthened to 0.42/8, which isolates
       both capacitors from the buffer.
     - loop bench: pm_buffer_settle (78.9 deg at worst)
   * - 18
     - The loop gain offered as evidence was measured at another x switch
       size than the one proposed.
     - minor
     - Every figure is now from the final sizes.
     - loop bench: pm_ota_settle, which replaced settle_loop_gain

Checked and found sound by the reviewer: the out switch's leakage into vmid
(0.07 pA with out at 0.40 to 0.60 V), the x switch's off state with x near
vfilt, the noise of the switch leakage, on-resistance and settling at the
1.62 V corners, charge injection at the fall of settle (out moves 0.15 to
0.19 mV), the buffer holding vmid against the OTA's output current, settle held
high for a long time, and settle toggled with a stimulator. Not checked: the
window after release while the chain gates climb back from vss, and stray
capacitance from x to out in a layout.

Review of the first channel
---------------------------

The first channel, with every leaf cell as transistors, was read as at a
design review: its netlists, its operating points at the worst corners and its
waveforms around the settle pulse. Its findings are taken in below with the
row, test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - When settle fell the three gates climbed from vss, each gate coupled
       into its pair's well, which was the midpoint, and the shifter followed
       that midpoint, so the step regenerated. At tt out fell to 0.22 V and
       came back within 10 mV only about 6 ms after release.
     - serious
     - The gates are no longer pulled down. settle_switch ties x to out
       while settle is high and opens after the filter short, and the wells
       move off the midpoints (R2).
     - release bench: release_ms at every corner and release_mismatch over
       20 samples (own rows, at most 1 ms); midpoint bench:
       midpoint_return (own row, at most 0.5)
   * - R2
     - No netlist carried the n-well junctions of the chain pairs. With a
       well of 250 um2 on each midpoint the gain reached 40.81 dB at ss_cold
       and THD 0.93 %, and the start-up measure never counted the channel as
       started.
     - serious
     - Every n-well on a picoamp node carries its junction as an estimated
       load in wires.spice until the cell is drawn, and the wells of the
       chain and the replica sit on a shifter copy of the midpoint (see
       Chain wells and settle).
     - gain_1k, thd, lp_corner and startup at every corner with the
       junctions in; extracted well capacitance against the estimate in
       Layout of the core
   * - R3
     - The filter's settle short dumped its channel charge on vfilt as
       settle fell, and out kicked 34 mV low at tt.
     - moderate
     - The short opens 3.6 to 7.8 us before the x to out switch, so x and out
       move with vfilt.
     - release bench: release_ms and release_peak_mv
   * - R4
     - With no settle pulse at power-up the channel had not started after
       1 s.
     - moderate
     - The chip asserts settle after power-up and over artifacts; the case
       is recorded rather than gated.
     - artifact records, Power-up (make artifact, extracted core, not
       gated)
   * - R5
     - The start-up measure stepped in whole 1 ms windows, so a change under
       1 ms could not show, and it did not say which reference the mean is
       compared with.
     - moderate
     - The windows slide by 50 us, and the mean is compared with out's
       operating point with settle low and no tone.
     - tests/measure.test.tcl: startup_later_release (5.70 ms against
       5.30 ms, both 6 ms under the old measure) and the deck test on a
       stand-in
   * - R6
     - The replica loop bench held the chain's ends on sources, so it never
       saw the midpoint loop.
     - moderate
     - The replica loop is broken at a port between gate0 and the replica's
       gates inside the whole channel, with the chain and both midpoint loops
       closed, at trim codes 4, 0 and 7.
     - replica_loop bench: pm_replica, pm_replica_code0, pm_replica_code7

Review of the chain and settle change
-------------------------------------

Moving the wells off the midpoints and resetting the OTA through x to out
change the plan, so the change was reviewed by a reviewer who saw only the
specification, the plan and a description of the change. The reviewer ran
small decks on the kit's devices, with an ideal stand-in for the level shifter
and the OTA, and made hand calculations, and did not run the channel. The
figures in the last column come from the project's benches, with the ota,
pseudo_resistor and replica_bias extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The midpoint loop's return ratio depends on I_F and temperature,
       because most of it comes through the inner nodes between each half's
       two units, which follow gate and well. With the 2.5 um MIM the
       reviewer's stand-in reached 0.495 at ff_hot and 0.51 at ff_hot with
       trim code 7.
     - moderate
     - The midpoint MIM is 3 um x 3 um, and the midpoint bench takes the
       worst of both pairs at trim codes 4, 0 and 7.
     - midpoint bench: midpoint_return at every corner and three codes
   * - 20
     - The 80 to 90 mV of reverse body bias raises the replica's Vsg by
       about 23 mV, so at ss_cold the chain gates sit 0.13 V above vss and
       the shifter must reach up to 0.37 V of Vsg at trim code 7, beyond the
       plan's 0.35 V.
     - moderate
     - None needed: the chain still follows the trim code at ss_cold
       (290 Hz at code 7 against 226 Hz at code 4), and the replica loop
       keeps its margin at code 7.
     - trim bench (f_hp_code0 to f_hp_code7 at every corner);
       pm_replica_code7
   * - 21
     - gate0 also sets the reference filter's pseudo-resistor, whose well
       stayed on vmid, so its conductance rose by about 1.7 times with the
       replica's Vsg, and the filter's noise share with it.
     - moderate
     - The filter's well moves onto the replica's shifter copy of vmid
       (well0), so the filter again runs at the replica's density. Its noise
       share is 0.30 uVrms at tt, against 0.55 uVrms before.
     - noise bench: noise_filter_uvrms at every corner
   * - 22
     - If the load switch on out opened when settle falls, the unity loop
       would run without it until the x to out switch opens, at 54 deg.
     - moderate
     - None needed: both switches take the same delayed gate (hold), so the
       load leaves out together with the reset.
     - the settle_switch schematic
   * - 23
     - The settle loop's margin rests on C1 being grounded through the
       source. With an open input the reviewer's stand-in gave 49 deg, and
       31 deg in the window of finding 22.
     - moderate
     - Not changed. With the channel's own OTA the settle loop keeps 59.8
       and 59.0 deg with a 100 kOhm source (tt, ss_hot, loop bench with
       the source resistor changed), and an electrode's impedance is far
       lower near the 200 kHz crossover. An open input also takes the
       normal loop to 54 to 58 deg, so the datasheet will say that the
       input must not be left open.
     - loop bench runs with 100 kOhm, 1 MOhm and 1 GOhm sources (recorded
       here, not gated)

Checked and found sound by the reviewer: the leakage of the chain's diffusions
into x with the wells 80 mV above them (30 fA at 70 C), the absence of forward
bias on the chain's junctions with large signals, the tracking of the corner
with the new wells (within 1.1 % of the old scheme at all five corners in an
ideal-amplifier channel), the gain cost of the midpoint MIM, the x to out
switch's release step (1.0 to 3.1 mV), its on resistance and its off leakage,
the delay cell at each corner with fast and slow settle edges, settle held high
or pulsed twice, and the offset argument for tying x to out. Noted, not a
fault: an offset at a shifter's well node moves gate and well together, which
changes a pair's conductance by 3.2 %/mV against 2.4 %/mV for a gate offset;
the hp_corner_mismatch row covers it. Not run by the reviewer: start-up, THD,
noise and f_lp, which need the real shifter, OTA and filter.
