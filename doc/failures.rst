Design failures
===============

Each note records a failure met while the first cut of the channel was built,
its cause and its fix. Figures marked "block run" come from block-level decks
at the typical corner on the schematic that were used while the cell was sized
and are not kept in the project; the others name the project's bench.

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
effective factor of 0.91 where the plan took Abulk as 1.25. I_F0 is therefore
37.7 pA, not 27 pA. The chain bench gives 3.01 GOhm and 37.7 pA at tt and
3.11 GOhm and 40.1 pA at ff_hot (schematic).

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
