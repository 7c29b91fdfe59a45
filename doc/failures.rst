Design failures
===============

Each note records a failure met while the channel was built, its cause and its
fix. Figures marked "block run" come from block-level decks at the typical
corner on the schematic that were used while the cell was sized and are not
kept in the project, and those marked "scratch run" from copies of the channel
netlist with one change, also not kept; the others name the project's bench.

OTA mirror noise
----------------

With plain nfet mirrors the OTA alone gave 6.4 uVrms (block run, 200 Hz to
10 kHz), each of the four nfet mirror devices adding 2.85 uV. The kit's nfet
channel noise is about 2.5 times the long-channel value, so the plan's 1000 um2
mirrors could not reach the budget by area alone. Every mirror device now has a
res_high_po in its source (about 54 kOhm on the nfet side, 0.13 V, the most the
0.40 V output floor allows, and 85 kOhm on the lvt side). The OTA alone then
gives 3.80 uVrms at 27 C and 4.03 uVrms at 70 C (block run).

OTA output mirror headroom
--------------------------

An lvt output mirror of W/L 4/20 needed 1.23 V of Vsg at ss_cold, which put
its cascode gate at 0.11 V and pushed the nfet cascode below it into triode
(block run). The mirror is now 30/4 with a source resistor.

OTA gain at ff_hot
------------------

Shortening the nfet cascode bias resistors from 58 to 50 um for headroom cut
the open-loop DC gain to 79.9 dB at ff_hot (block run). Lengthening the nfet
cascodes from 40/2 to 60/3 restored 81.9 dB.

Narrow pfet fingers
-------------------

pfet_01v8 fingers of 1 um land in a model bin with negative vsat, which stops
ngspice, and they carry 2.4 to 5 times the current per um of a wide device, so
a trim code of 1 gave 0.94 of code 4 instead of 0.7 (block run). The bias
diode and every trim source in replica_bias are now identical 2 um
single-finger units, and the mid-rail buffer and bias tree use nf=1 units
repeated by instance.

Bias tree output resistance
---------------------------

Plain long nfet mirrors in the bias tree moved their outputs by 4 to 5 %/V of
pin voltage (block run). Low-voltage cascodes bring this to 0.11 to 0.14 %/V at
every corner.

Buffer bias headroom
--------------------

A pfet_01v8 bias diode in the mid-rail buffer left its ibias pin 1.06 to 1.13 V
below vdd, too low for the bias tree's cascoded sink at 1.62 V (block run). The
buffer's bias devices are pfet_01v8_lvt, and the diode is 2 % wider than the
tail units to offset channel-length modulation.

Level shifter type
------------------

An nfet source follower as level shifter needed a follower current that moved
about 500:1 over the corners, because nfet and lvt pfet thresholds do not
track (block run). The shifter is now an lvt follower going up and two lvt
diodes going down, which leaves exactly one lvt threshold in the output, so
the shift follows the replica and the loop trims it by a few percent.

Replica divider spread
----------------------

A wide diode against narrow stacked devices in the divider from ibias to I_F
spread I_F by 17 % either way over the corners (block run). Identical units on
both sides bring this to about 4 %.

Replica control collapse after settle
-------------------------------------

While the replica drain slewed back after settle, the control current fell to
zero and gate0 jumped to 0.52 V (block run). A 1.2 nA floor current into the
control node keeps half of it, and gate0 now peaks at 0.38 V against its
tracked 0.31 V.

Reference filter leakage
------------------------

A 1 um settle switch on vfilt leaked 0.13 pA at ff_hot (block run); a 0.42 um
switch leaks 0.07 pA. With ngspice's default gmin of 1e-12 S the same node
shows 0.57 pA, of which 0.50 pA is gmin across the switch's drain junction.

Replica current above the plan
------------------------------

The kit gives R I_F = 0.114 V for the chain, against 4 UT = 0.103 V, an
effective factor of 0.91 where the plan took Abulk as 1.25 (block run).
I_F0 is therefore about 37 pA, not 27 pA. The chain bench gives 3.05 GOhm
and 37.2 pA at tt and 3.15 GOhm and 39.4 pA at ff_hot (schematic, gmin of
1e-15 S).

Symbol and schematic pin directions
-----------------------------------

xschem exited with status 10 while netlisting pseudo_resistor, although the
netlist was complete, because the symbol declared gate as an input and the
schematic drew it as an inout pin. The schematic pin is now an input, and the
Makefile fails on any non-zero status from xschem.

Loop gain by double injection
-----------------------------

Middlebrook's ratio form divides by 1 + i2, which is zero to ten digits at low
frequency where the OTA takes all of the injected current, so the first loop
bench stopped with a division by zero. The measurement now uses the same
expression multiplied out, -(x1 + i2)/(1 + x1 + i2), and was checked against
a two-pole loop with a known margin (tests/measure.test.tcl).

Settle through the chain
------------------------

With settle pulling only the chain gates to vss, the chain was a few megohms
from out to x. With C1 this put a pole at 1 to 3 kHz ahead of C2's zero, and
the OTA loop kept 22.9 deg of margin at tt and 4.6 deg at ff_hot (loop bench,
settle high, schematic). At ss_cold and ss_hot the channel rang during the
pulse, out fell to its floor, and with the gates at vss the chain units near
ground had no Vsg left to pull it back, so the channel never started
(startup bench, schematic). settle_switch now holds x on vfilt and out on vmid
while settle is high, which opens the OTA loop, and the channel starts within
6.99 to 7.99 ms at every corner.

Settle loop through the buffer
------------------------------

With the x switch at W/L 0.42/0.5 the OTA loop, meant to be open during settle,
still reached -10.0 dB at ss_cold near 100 kHz (loop bench, schematic). The
OTA's output current enters vmid through the out switch and the buffer's output
impedance passes it to vfilt directly, but to x only through the x switch
against C1, so the two inputs differ. A wider x switch (1.26/0.15) brought this
to -21.6 dB but leaked 0.16 pA into x and into vfilt at ff_hot.

The same pulse hung C1 and the filter's 20 pF on vmid through low-resistance
switches, and the buffer loop kept only 40.0 to 57.0 deg while settle was high.
The filter's settle switch is now 0.42/8, whose resistance isolates both
capacitors from the buffer and feeds vfilt and x through the same path. The
buffer loop then keeps 78.9 to 98.5 deg and the OTA loop stays at -26.3 to
-31.2 dB with the x switch at 0.42/0.15. The switches are off with their gates
0.5 V below source and drain, so the short channel adds no leakage. At ff_hot
0.07 pA reaches x and 0.14 pA reaches vfilt (operating point, schematic).

Start-up measure and gmin
-------------------------

After settle, vfilt starts from vmid and moves to its operating point only
through the 0.3 Hz reference filter. With ngspice's default gmin, 0.50 pA of
the 0.57 pA that reaches vfilt at ff_hot is gmin across the filter switch's
junction, which puts the operating point 12 mV from where the channel sits after
settle and failed the start-up measure at every corner. Every simulation now
runs with gmin of 1e-15 S, and out's operating point lies within 2 mV of vmid.

Gain with floating chain nodes
------------------------------

Without settle_switch, the 1 kHz gain at ff_hot moved from 39.83 to 39.69 dB
when gmin was changed from 1e-15 to 1e-12 S, while with the switch present it
stays at 39.57 to 39.58 dB (ac runs in a copy of the project). The chain's
midpoints float between gigaohm devices, and the earlier 5.96 uVrms at ff_hot
rested on the sensitive solution. The figures in this project come from the
netlist with the switch.

Replica loop noise
------------------

The replica loop crossed over at 1.0 to 2.2 kHz. Its devices carry picoamps and
nanoamps, and their channel noise within the loop's bandwidth lands on all
three chain gates, moves the floating wells and midpoints, and reaches x. It
added 3.98 uVrms at ff_hot, and the channel reached 6.08 uVrms against 6
(noise bench, schematic, with the sweep that stopped at 9.57 kHz, see below).
Two attempts were made:

1. Four replica stacks in parallel at four times I_F, for half the gate noise
   voltage at the same Vsg. The loop crossed over at 5 kHz, its margin fell
   to 25 deg, and the noise rose to 7.52 uVrms. Withdrawn.
2. The replica drain capacitor raised from 51 fF (5 um x 5 um) to 465 fF
   (15 um x 15 um), which moves the crossover to 120 to 280 Hz, below the
   band. The replica share is now 1.48 to 2.46 uVrms, the channel 4.14 to
   5.28 uVrms and the loop margin 88 to 92 deg (whole signoff run,
   schematic, integrated to 10 kHz).

Noise integration range
-----------------------

The noise bench swept 50 points a decade from 200 Hz, whose last point falls
at 9.57 kHz, so the integral stopped short of 10 kHz. The bench's test on an
ideal stand-in with only the 1 kohm source noisy read 0.396 uVrms against the
known 0.403 uVrms. The bench now sweeps linearly in 10 Hz steps from 200 Hz to
exactly 10 kHz, and the channel's figures rose by about 1.7 % (5.28 uVrms at
ff_hot, whole signoff run, schematic).

Well junctions on the midpoints
-------------------------------

With each pair's n-well on its midpoint and the well's junction to the
substrate added as an estimated load (the kit's p+ to n-well diode of 250 um2
and 110 um, about 160 fF), the gain at 1 kHz rose to 41.14 dB at ss_cold,
41.22 dB at tt and 41.26 dB at ff_hot, and f_lp fell to 17 to 19 kHz (scratch
run, schematic). The well took about 3/16 of its capacitance from C2 at each
midpoint. The wells now sit on a shifter copy of the midpoint (see the chain
notes), and the gain is 39.83 to 40.13 dB over the corners (signoff run,
schematic).

Well on the shifter follower
----------------------------

The first place tried for the wells was the level shifter's follower output
(node up), 0.36 V above the midpoint at tt. The replica, with its well on its
own follower, then needed more Vsg than its loop could give: its drain sat at
7 mV at tt and 1.4 mV at ss_cold, and the corner fell to 51 Hz and 11 Hz
(scratch run, schematic). The wells moved to the node between the shifter's two
diodes, a smaller lift whose figures are in Chain wells and settle, section
Wells of the chain and the replica.

Midpoint loop with the wells moved
----------------------------------

With gate and well both following the midpoint, the midpoint loop still
returned 0.53 at tt and 0.51 at ff_hot, broken at the shifter input, because
the units' weak-inversion gate-to-channel capacitance and their junctions to
the well, about 20 fF, stay bootstrapped against only 5 fF of wiring to ground
(scratch run, schematic). A 2.5 um x 2.5 um MIM from each midpoint to vss
brought the return ratio to 0.31 to 0.44 over the corners (midpoint bench,
signoff run, schematic), and the review of the change showed that it rises
with the trim code. The MIM then became 3 um x 3 um, and the worst of both
pairs at codes 4, 0 and 7 was 0.25 to 0.41 over the corners (signoff run,
extracted core). The resize of the shifters (Chain wells and settle, section
Corner over mismatch) took it to 3.5 um x 3.5 um.

Filter short charge at release
------------------------------

With the x to out switch and the filter short both driven by settle, the
filter short's channel charge moved vfilt by 0.3 to 0.8 mV just as x was let go,
and out kicked by 33 to 76 mV and took 0.9 to 1.3 ms to come back within 10 mV
(scratch run of a 1 ms pulse while running, schematic, all five corners). The
x to out switch now opens 4 to 10 us after the filter short, and out stays
within 4.4 mV (scratch run) and 0 ms outside the band (release bench).

Narrow long pfet at ss
----------------------

A pfet_01v8 of W/L 0.42/20 in the release delay stopped ngspice at ss_cold and
ss_hot: its model bin has a negative Pclm there. The pull-up is now eight
0.42/8 units in series.

Transient step in the release run
---------------------------------

Run with a 2 us step and a 5 us largest step, the release deck showed out
drifting by up to 9 mV after release, while the same circuit with a 1 us
largest step stayed within 2.3 mV at tt (scratch runs). The release bench runs
with a largest step of 1 us.

Unity loop during settle
------------------------

With the x to out switch closed, C1 hangs on out and the OTA's unity loop
crossed at 230 to 260 kHz, close to its mirror poles, with 53.7 deg at ss_hot
and 54.4 deg at tt (loop bench, schematic). Sixteen pfet_01v8 gate capacitors
of 10 um x 10 um (9 to 12 pF) on out through a second switch while settle is
high gave 58.7 to 62.9 deg on the schematic, but only 56.6 deg at ss_hot once
the OTA's extraction was simulated (signoff run with the core extracted). There
are now twenty-four (13 to 18 pF), and the loop keeps 59.9 deg at ss_hot and
ss_cold and 63.0 deg at tt (loop bench, extracted core).

Model high-pass corner
----------------------

The model's corner was compared with the channel's ac at tt, 27 C, where the
transistors give 246.8 Hz (scratch decks on the same header and netlists as
the model bench, extracted core). Three steps led to the present bench:

1. The chain bench's resistance (3.10 GOhm) with C2 alone gave
   1/(2 pi R C2) = 249 Hz, 1 % high, but only because two errors cancelled.
2. An ac run on the chain showed that the midpoint MIMs and the chain's
   wiring remove 7.9 fF from C2 (C R_a R_b / R_T^2 at each midpoint, see
   Chain wells and settle). With that the corner rose to 256 Hz, 3.6 % high.
3. The chain bench sinks its 40 nA with a 1 GOhm shunt beside the source, so
   the replica draws 41.1 nA, while the bias tree gives it 40.1 nA in the
   channel. Fed from the tree, the chain gives 3.17 GOhm, as it does inside
   the channel (scratch run with an ammeter in the chain), and the corner
   253 Hz at first order. The OTA's finite
   gain adds (C1 + C_x)/A0 to C2, and the corner taken 3 dB under a peak that
   the low-pass lowers lies about 2 % under 1/(2 pi R C2). The model now
   solves the node equations of x and out rather than two separate poles, and
   reads 249.5 Hz, 1.1 % high (model bench, tt).

The remaining 0.7 to 1.2 % is the same sign at every process corner and
temperature (model bench at tt, ss and ff, 0, 27 and 70 C) and was not traced
further.

Model OTA transconductance and noise
------------------------------------

With both OTA inputs on sources the block run gave gm = 48.9 uS, and the
model's low-pass corner 27.6 kHz against 26.3 kHz for the transistors. In the
channel inp sits on vfilt, and the pair's gate capacitance moves vfilt against
the reference filter's 20 pF, which takes about 8 % off gm. With inp on vfilt
the block run gives 44.8 uS and the model 25.5 kHz (model bench, tt).

The same block run referred the OTA's noise to inn gave 4.9 uVrms over 200 Hz
to 10 kHz for the OTA alone, and the model 5.37 uVrms against 4.22 uVrms for
the channel, because the tail's noise then reaches only the floating input. The
bench now takes the output noise current of a second OTA with every port on a
source and divides it by the model's gm, and the model gives 4.19 uVrms
(model bench, tt).

Model tone window
-----------------

The model's testbench first measured each tone over four periods rounded to
whole steps. At 25 kHz a period is 40 steps, so the window could end half a
step away from a whole number of periods, and the low-pass corner read 0.4 %
under the model's own equations. The window now
holds whole periods over at least 2 ms, and the corners agree with the
equations to 1e-4.

Model spectrum band
-------------------

The model records read the noise density at 20 kHz between two of the
testbench's bands, twenty a decade. The last band lay at 19.95 kHz, so the first
`make records-model` stopped with "spectrum does not reach 20000 Hz". The
testbench now writes one more band, at 22.4 kHz, and the records read 37.7
nV/rtHz at 20 kHz (model records, tt, 27 C).

Shifter area against tracking speed
-----------------------------------

The first resize of the level shifters for the corner's spread kept their
currents and grew every device (followers 16/20 in two fingers, diodes 64/16,
taps 48/20, follower sources 180/6) with a 4 um midpoint MIM. On the chain
bench it brought the corner's sigma from 14 % to 5.1 % (100 samples at tt), but
the channel then gave 1.52 % THD at ss_cold, a midpoint return ratio of 0.78 at
ff_hot and no start-up at ss_cold and ss_hot, because out's mean under the tone
drifted with the second harmonic (signoff sim on the schematic, scratch runs).
Larger devices at the same nanoamps slow the shifter nodes, so each gate lags
its midpoint, and a large follower's gate, bootstrapped by its own source,
feeds the midpoint loop. Growing only the diodes, taps and sources at the same
W/L also gave 1.01 % THD at ss_cold. The follower and its source are now
scaled in current with their area (W/L four times, area four times), which
keeps every shifter node as fast as before, and the diodes and taps keep their
sizes. The corner's sigma is then 6.5 % on the chain bench (100 samples) and
THD 0.68 to 0.79 %.

Replica loop range
------------------

A follower of W/L 0.3 with diodes of W/L 4 needed more tap current than the
replica loop's control branch can give, so the loop ran to its end: the
replica loop bench found no unity crossing and the corner fell to 116 Hz at
ss_hot (scratch run). Followers and diodes of standard threshold did the same
(replica drain at 0.48 V below vmid, 78 Hz at ss_hot). The shifter ratios now
stay as they were, with the follower density unchanged, and the tap current
stays inside the loop's range at every corner.

Model bins for long lvt devices
-------------------------------

pfet_01v8_lvt and the other 1.8 V devices of the kit have no model bin above
L = 20 um, and ngspice stops with "could not find a valid modelname" for a
follower of L = 24 um. Long devices are therefore at most 20 um, with more
width or fingers for area.

Dummy gates on the chain row
----------------------------

Dummy end units with their gates on the well and both diffusions on the shared
stripe first failed LVS (six devices in the layout, four in the schematic),
because the sign-off's LVS drops only dummies whose source, drain and gate sit
on one net. Their gates were then put on the shared stripe, which passed LVS
and left them without channel current, but hung each dummy's whole gate
capacitance, nonlinear in weak inversion, between the end stripe (x, n or out)
and the pair's well, which follows the midpoint. THD at 1 kHz and 2 mVpp rose to
2.09 to 2.69 % over the five corners (full sign-off run of the extracted core),
where every cell from its schematic gave 0.68 % at tt. Scratch runs of the tran
bench at tt on the extracted core with the dummy gates moved in the netlist:

.. list-table::
   :header-rows: 1

   * - Dummy gates
     - THD (%)
     - Gain (dB)
   * - on the end stripe (as drawn then)
     - 2.356
     - 40.09
   * - on the well
     - 1.076
     - 40.57
   * - on a 1.8 V source (vdd)
     - 1.229
     - 40.58

The dummies are now devices of the schematics (MDA and MDB in pseudo_resistor,
MDUM in replica_bias) with gate and body on the well and both diffusions on the
end stripe, so LVS matches them and they still carry no channel current. A gate
on vdd was not taken: the cell has no supply pin, and it gave the higher THD.
Even on the well, the dummies cost 0.15 % of THD at ff_hot (1.011 against
0.858 % without them, scratch runs with the midpoint MIMs to vss), because the
dummy at n loads the node between the pairs; the midpoint MIMs to the pair's
ends (next note) took the rest.

Midpoint capacitance
--------------------

With the dummies fixed, THD was still 1.08 % at tt and ss_cold, and the
start-up row read 1000 ms (never started) at ss_cold, ss_hot, ff_cold and at
15 of the 20 samples at tt. The channel did start within about 2 ms; out then
settled 7.7 to 15.1 mV below its operating point without a tone (scratch run of
the startup bench, 20 samples at tt), outside the row's 10 mV band. Each pair
rectifies the 100 mV tone on out. A capacitance from the midpoint to vss keeps
the midpoint from following the mean of its ends at 1 kHz, so the half whose
far end is higher conducts more, the midpoint's mean rises (mid2 sat 10.5 mV
above the mean of n and out at ss_cold), and out moves down until the chain's
mean current is zero again. The same even-order term is most of the second
harmonic. The layout had added to the 3.5 um midpoint MIM: the vss shields on
both sides of each midpoint track of replica_bias and the shield between the
two mid2 follower buses gave mid1 30.2 fF and mid2 23.3 fF to vss. Before the
resize, out settled 5.3 mV (tt) and 8.6 mV (ss_cold) below its operating point.

Scratch runs on the extracted core (dummy gates on the well; tran and startup
benches at one corner each, midpoint bench at ff_hot, its worst corner):

.. list-table::
   :header-rows: 1

   * - Midpoint capacitance
     - THD ss_cold / ff_cold / ff_hot (%)
     - out below its operating point, ss_cold (mV)
     - Midpoint return, ff_hot
   * - shields beside every midpoint track, 3.5 um MIM to vss
     - 1.082 / 1.155 (tt 1.076) / -
     - 14.3
     - 0.347
   * - a shifter's own nets side by side, no shield in the middle row
       (mid1 25.7 fF, mid2 8.6 fF to vss), 3.5 um MIM to vss
     - 0.949 / 0.972 / -
     - 10.5
     - 0.355
   * - the same, 3.0 um MIM to vss
     - 0.915 / 0.934 / 1.039
     - 8.7
     - 0.391
   * - the same, 2.5 um MIM to vss
     - 0.891 / 0.905 / 1.011
     - 7.3
     - 0.429
   * - the same, no shield between the vmid and mid1 follower buses
       (mid1 11.7 fF to vss, 7.5 fF to vmid), 3.5 um MIM to vss
     - 0.978 / 1.004 / -
     - 10.2
     - 0.355
   * - own nets side by side, two 2.5 um MIMs, mid to each end
     - 0.751 / - / 0.901
     - 4.6
     - 0.408
   * - own nets side by side, two 3.5 um MIMs, mid to each end
     - 0.697 / - / 0.855
     - 4.6
     - 0.331

A MIM from mid to vss lowers the return ratio and raises the rectification;
the two are tied as long as the capacitance goes to vss. Coupling to vmid is
worse than to vss, because the replica loop carries vmid to every gate. The
fix takes the midpoint's capacitance to the pair's own ends: two 3.5 um MIMs,
mid to a and mid to b, which hold the midpoint at the mean of its ends at high
frequency, and the shifter's own well and gate tracks beside its midpoint track
in place of vss shields. The MIMs in series across the chain add to C2 where
the MIM to vss took from it, so the gain at 1 kHz falls by 0.7 dB (40.45 to
39.75 dB at ss_cold in the same scratch runs).

Output track beside the C1 units
--------------------------------

In the input array, out first left C2 along an ordinary 1.2 um row gap. The
kit's rule capm.11 keeps a MIM 1.34 um from unrelated metal3, and the out track
sat 0.65 um from the C1 units on both sides of the gap (72 Magic errors,
`signoff run signoff/input_network.toml`). The gap below C2 is now 2.8 um, so
the track keeps 1.45 um from both rows. The other row gaps keep the kit's
array pitch.

MIM top plate counted twice
---------------------------

Magic's deck counts metal4 over metal3 at about 0.12 fF/um2 even where the
MIM's own top plate (capm) lies between them. With the kit's full top-plate
contact each 10 um unit of the input array carried 11.4 fF from x to its
bottom plate beside the device, 1.14 pF on x for C1 and 11.4 fF across C2
(`signoff extract signoff/input_network.toml input_network`), which would lower
the simulated high-pass corner by about 5 %. The array's units now contact
their top plate over a fifth of the MIM (ccov 20), which leaves 3.9 fF a unit,
the same share on C1 and C2. The reference filter, the buffer's Miller
capacitor and the settle switch's delay capacitor keep full contact, where the
extra capacitance is harmless (vfilt, the buffer's zero and the delay node).

Pair fingers of the midrail buffer
----------------------------------

The first drawing of the midrail buffer's input pair used two fingers of
W 4 um a side in each of two rows, twice the schematic's W 8 um, and LVS
refused it. The pair is now four fingers of W 2 um a side. W 2 um falls in
another model bin than W 8 um; a schematic copy with four W 2 um units moved
the buffer's phase margin by 0.3 degrees at most (block bench), so the finger
width was kept.

Bus spacing in the bias tree
----------------------------

At a mirror row pitch of 3.8 um the 0.5 um via2 pads of the gate buses came
within 0.11 um of the next tap bus (KLayout m2.2, Magic met2.2). The rows are
now 3.9 um apart.

Channel via from metal4 to metal5
---------------------------------

The first channel layout drew its via4 cuts 0.8 um square, the size of the
cut, but Magic's via4 type is the cut with its metal4 enclosure, 1.18 um, so
no cut was written and every metal5 line (settle, vmid to the settle switch,
the replica bias) was open (LVS, `signoff extract signoff/channel.toml
saitrak`). The via is now drawn 1.18 um square.
