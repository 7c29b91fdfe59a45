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
     - The midpoint MIM is 3 um x 3 um (3.5 um since the resize for R7;
       since the fix of R9 two 3.5 um MIMs from the midpoint to the pair's
       ends), and the midpoint bench takes the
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

Review of the drawn core
------------------------

The channel with the ota, pseudo_resistor and replica_bias drawn and
extracted was read as at a design review: the extracted netlists, the layout,
the waveforms around the settle pulse, and `signoff sim` runs at conditions
that sign-off does not use (mismatch at the extreme corners, six crossings, a
5 pF load, an electrode source, a spike train, THD against amplitude, a settle
pulse while running). Unless a case says otherwise, its figures are from the
extracted core. Sign-off had passed on every configuration before this review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - Over the 20 fixed-seed samples the high-pass corner spans 148.7 to
       257.3 Hz at ss_hot (one sample under 150 Hz), 210.9 to 393.3 Hz at
       ff_cold and 179.3 to 325.3 Hz at tt, with sigma 13 to 15 % of the mean
       at every corner. The mismatch row ran its samples at tt only, so it
       passed. Runs with one group of devices free at a time put most of the
       variance in the level-shifter path: the followers 44 %, the shifter
       diodes 15 %, the follower sources and the replica unit 10 % each, the
       taps 9 %. The schematic gives the same spread, so extraction did not
       cause it.
     - serious
     - Followers and their current sources of 4 times the area (9.6/8 and
       240/4), the sources' current scaled with it, the replica as two
       halves in parallel, and the three shifters interleaved in one
       common-centroid array; the diodes and taps keep their sizes (Chain
       wells and settle, Corner over mismatch). The midpoint loop is run
       again, because the larger followers load mid1 and mid2.
     - hp_corner_mismatch with its 20 samples at every corner;
       hp_corner_3sigma (own row, mean and 3 sigma of 20 samples within 150
       to 450 Hz at every corner); midpoint_return
   * - R8
     - The replica unit was not drawn like the chain units: 0.31 um from its
       n-well edge against 0.74 um, in a two-unit row against a four-unit row
       over a tap strip. The kit's models have no well-proximity or stress
       term, so no simulation shows the offset between replica and chain.
       The 1 um metal3 channel also coupled the picoamp nets (gate0 73 fF,
       19.3 fF of it to gate1; mid1 23.9 fF).
     - moderate
     - The replica is drawn as the same four-unit row as a chain pair, with
       dummy end units and the same well, taps and spacing. Each dummy has
       both diffusions on the stripe it shares and its gate on the well, so
       it carries no current. vss tracks run between the picoamp tracks of
       different shifters; a shifter's own midpoint, well and gate run side
       by side, because a shield beside a midpoint track loads it (Design
       failures, Midpoint capacitance).
     - the replica_bias layout script, and Layout of the core with the well
       edge distances of replica and chain units read from the GDS
   * - R9
     - THD at 2 mVpp was 0.64 to 0.78 % on the extracted core. At ss_cold
       HD2 was 0.60 % and HD3 0.47 %, and HD2 did not fall with the square of
       the amplitude, so more sections alone cannot bring THD near 0.3 %.
       With the chain replaced by a linear resistor THD was 0.11 %. A pair
       that tracks its own midpoint should make odd harmonics only.
     - moderate
     - The second harmonic was traced (one pair and its shifter swept
       differentially, the gate's tracking gain on each polarity, the well's
       offset from the midpoint, ideal substitutes one at a time): the taps'
       knee at ss_cold and the chain's stored charge. On the resized core two
       more causes were found and fixed: dummy gates on the end stripes, and
       midpoint capacitance to vss, which made the pair rectify the tone. The
       midpoint MIMs now go from the midpoint to the pair's ends. HD2 is
       reduced, not removed (Chain wells and settle, Second harmonic).
     - thd at every corner (0.68 to 0.87 % in the last sign-off run); THD
       against amplitude and frequency in the Distortion records (make thd);
       startup at every corner, which reads out's level under the tone
   * - R10
     - settle_switch's load node floated at 64 mV between pulses, so closing
       the switch pulled out to 0.30 V (tt) and kicked vfilt by -15 mV. The
       release row started its pulse at the operating point with no input,
       so out never left its 10 mV band and the row would have read 0 ms for
       a release ten times worse.
     - moderate
     - The load node is held at vmid while the switch is open, and the
       release bench gets a case with a 50 mV input step during the pulse.
     - release_peak_mv (own row, largest deviation of out after release, at
       every corner) and release_peak_mismatch (20 samples), both on the
       case with the input step; release_ms and release_mismatch
   * - R11
     - The OTA's input pair takes 4.96 uA of the channel's 13.2 uA and the
       B = 1 output branches as much again. The OTA makes 4.07 of the
       4.22 uVrms at tt, and NEF is 5.97 for the channel. No limit is
       missed.
     - minor
     - None in this round. Current-starved mirrors (degenerated, cascoded
       sinks taking about 7/8 of each input drain current, the buffer at
       about 1 uA) stay open as a design option. The review's hand estimate
       of 7.3 uA, 3.8 uVrms and NEF 4.0 has not been simulated.
     - noise and supply_current at every corner; NEF of the channel and of
       the OTA in the datasheet (Electrical characteristics)
   * - R12
     - `make sim`, the first command of the README, failed on a fresh clone
       because the channel benches need the drawn cells and sim did not
       depend on layout. After `make layout` it took 21 minutes, because it
       also ran the mismatch samples, left out the model bench and ended
       with no verdict.
     - serious for users
     - sim depends on layout and on the model's testbench, runs every bench
       once at one corner (CORNER=, tt by default) with no samples unless
       SAMPLES= asks for them, includes the model bench, and ends with one
       line that counts the rows met and missed and the benches that failed.
       A bench that exits with an error or prints no row counts as failed.
     - tests/sim.test.tcl: sim_makes_layout (a dry run with every target out
       of date, as in a fresh clone, draws the three cells and builds the
       model before the benches), sim_default_corner, sim_corner_samples, and
       the reading of the printout on known, missed, garbled and empty
       runs; `make sim` on a fresh clone, timed in the README

Checked and holding in the same review: the input pair is common-centroid both
ways with dummies, an n-tap ring and a middle strip, and the nfet mirrors are
checkerboards. Mismatch in the OTA, buffer, filter, settle switch and loop
amplifier moves the corner by 0.1 to 0.3 Hz. A settle pulse while running
leaves out within 1.2 mV at every corner, and a 50 mV step with a 1 ms settle
pulse is recovered when settle falls. Six held-out crossings hold every row,
and trim brings each within 200 to 320 Hz. A 5 pF load keeps f_lp at
11.2 kHz and the settle loop at 60.7 deg at ss_cold. The model agrees at
held-out conditions within 1.1 % on the high-pass corner, 0.02 dB on gain,
3.5 % on the low-pass corner and 1.1 % on noise.

Outcome of R7 to R12, from the last `signoff run signoff/saitrak.toml`
(extracted ota, pseudo_resistor and replica_bias, the other cells from their
schematics; SIGNOFF PASS, every row met at every corner): the corner's 20
samples span 181.7 to 332.8 Hz over the five corners with sigma 5.2 to 6.3 %
of the mean, and mean minus and plus three sigma stay within 174.7 and
362.4 Hz; THD is 0.68 to 0.87 %; start-up takes 2.09 to 5.69 ms at the
corners and 4.94 to 5.89 ms over the 20 samples at tt; release_peak_mv is at
most 6.2 mV; the midpoint return ratio is at most 0.32; the replica loop keeps
97.9 deg or more. The resize and the redrawn replica first broke THD (2.09 to
2.69 %) and start-up (out settled up to 15 mV below its operating point under
the tone); Design failures gives the two causes, the dummy gates and the
midpoint capacitance, and their fixes. The figures by corner are in the
README's results and in Electrical characteristics.
