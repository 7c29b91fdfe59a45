Layout of the channel
=====================

Every leaf cell is drawn by one short Magic Tcl script under layout/ with the
kit's device procedures, and layout/saitrak.tcl places the eight leaf cells
and wires them into the channel. `make layout` writes build/layout/CELL.gds for
each and build/layout/saitrak.gds for the channel. Each device type is drawn
once in its own subcell and placed, and the wiring is straight metal in rows
with one routing channel a cell.

Every channel bench of signoff/saitrak.toml simulates the extraction of all
eight leaf cells (their [[cell]] keys), with the wiring between the cells from
the estimates that remain in spice/wires.spice. signoff/channel.toml judges the
drawn channel as one cell and simulates its whole extraction, wiring included.
Each leaf cell also has a configuration of kind analog with one row from its
block bench at tt, ss_cold and ff_hot. The figures below come from `signoff
run` on each configuration in `make test`, every one of which ends in SIGNOFF
PASS (zero DRC errors in KLayout's deck and Magic's full rules, and an LVS
match).

.. list-table::
   :header-rows: 1

   * - Cell
     - Own row (block bench)
     - tt, ss_cold, ff_hot (extracted layout)
   * - input_network
     - capacitor_ratio: C1 over C2 with the array's wiring, 39.83 to
       40.17 dB, the gain budget for 4 fF bridging x and out
       (block_input_network)
     - 40.021, 40.018, 40.024 dB
   * - ota
     - ota_ugf: unity-gain frequency into 2.3 pF at least 0.8 MHz
       (block_ota)
     - 0.952, 0.921, 0.968 MHz
   * - pseudo_resistor
     - pair_resistance: 1.05 to 2.0 GOhm with the gate on a bench replica
       at 37.2 pA (block_pseudo_resistor)
     - 1.546, 1.448, 1.706 GOhm
   * - replica_bias
     - replica_current: I_F of the two halves in parallel, 60 to 90 pA
       (block_replica_bias)
     - 79.90, 77.40, 83.96 pA
   * - reference_filter
     - filter_capacitance: 12 to 40 pF at vfilt (block_reference_filter)
     - 20.93, 23.37, 18.66 pF
   * - bias_tree
     - ota_bias: 0.475 to 0.525 uA with 0.5 uA sunk from iref
       (block_bias_tree)
     - 0.5011, 0.5003, 0.5019 uA
   * - midrail_buffer
     - pm_buffer_block: phase margin into 3.5 pF at least 60 degrees
       (block_midrail_buffer)
     - 89.94, 99.68, 79.20 deg
   * - settle_switch
     - release_delay_us: settle falling to the x-to-out switch opening, 2 to
       100 us (block_settle_switch)
     - 5.26, 9.23, 3.42 us
   * - saitrak (channel)
     - gain_1k: midband gain of the whole extraction, 39 to 41 dB
       (channel_ac)
     - 39.894, 39.813, 39.943 dB

The filter's 12 pF floor keeps its noise share under 0.92 uVrms at 70 C with
the 19.6 GOhm it shows at tt, and its 40 pF ceiling lets the settle short
bring vfilt within 10 uV of vmid in 0.1 ms. A 5 % error in the bias tree moves
the supply by about 0.63 uA, inside the 1.6 uA left under 15 uA. The buffer
keeps 5 degrees for the top's wiring and the settle switch over the channel's
55. The areas are given in the datasheet, section Area.

The channel
-----------

.. image:: layout_saitrak.png

The input array sits at the bottom left, with the OTA turned on its side to
its right so that the ends of the OTA's routing tracks face the array. x
leaves the array's right edge straight into the OTA's inverting input (4 um),
and out leaves the array 12.4 um lower into the OTA's output. The array has two
more x exits: one on its top edge into the first chain pair's end MIM, and one
on its bottom edge into the settle switch below the array. out runs from the
gap between the array and the OTA down to the settle switch, where it crosses
x's strap to the OTA once, and up to the second pair's far end. At the settle
switch x and out arrive on neighbouring tracks with the switch's vss track
between them. No wire of out or in runs beside x.

The two chain pairs lie in one row above the array, joined by n on their
midpoint MIMs' bottom plates. The replica bias stands above them, turned over so
that the ends of its port tracks face down, and its tracks carry on down out of
its bottom edge. The gate, well and midpoint of each pair fan out on metal2
between three vss shields and drop onto the pair on metal3 (mid on metal2),
and gate0 and well0 run on to the reference filter beside the replica bias,
where replica_gate joins gate0. The reference filter's vfilt runs down the
OTA's far end to its non-inverting input, whose vdd, vss and bias are taken at
the same end. The bias tree and the midrail buffer sit above the filter. vmid
leaves the buffer for the replica's vmid track, which carries it through the
replica bias to the filter, and goes round the far side on metal5 to the
settle switch. settle comes from its pin on metal5, down the gap between the
replica bias and the filter to the filter's short and round the far side to
the settle switch. The replica's bias crosses the top on metal5.

The vdd and vss rings are metal4, vss outside vdd, and a connection to the vss
ring passes under the vdd ring on metal3. The pins are labelled in the top
cell: in on the left, out on metal2 at the right, vref, iref, trim[2:0] and
settle at the top, and vdd and vss on their rings.

Extracted capacitance against the estimates
-------------------------------------------

spice/wires.spice keeps the estimated loads of the wiring between the cells,
which signoff/saitrak.toml still uses. The whole channel's extraction
(`signoff extract signoff/channel.toml saitrak`, capacitance only) gives each
net's wiring, here taken as the net's total in the channel less the totals on
the same net in the leaf cells' own extractions, in fF:

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate (wires.spice)
     - Extracted wiring between the cells
     - Extracted total in the channel
   * - x
     - 25 to vss, 2 to out
     - 1.3
     - 615.0, of which 393.9 to in, 30.7 to vss and 3.9 to out
   * - out
     - 30 to vss
     - 16.5
     - 103.9, of which 22.5 to vss
   * - in
     - 20 to vss, and 450 for C1's bottom plate
     - 2.7
     - 741.7, of which 330.0 to vss
   * - vfilt
     - 15 to vss
     - 10.5
     - 1126.0, of which 939.4 to vss
   * - vmid
     - 20 to vss
     - 115.0
     - 675.7, of which 210.8 to vss
   * - n
     - 4
     - 3.4
     - 15.0
   * - gate0
     - 10
     - 33.8
     - 241.0
   * - gate1
     - 8
     - 10.9
     - 138.0
   * - mid1
     - 5
     - 8.3
     - 55.4

x's wiring is shorter than the estimate's route, and vmid's longer, because
vmid goes round the far side to the settle switch (about 1.1 mm of metal5,
quiet and behind the buffer's 3.5 pF). Most of x's total is the input array's
own: 393.9 fF to in is Magic counting metal4 over metal3 inside the units
(failures note "MIM top plate counted twice") and sits on C1 in the same share
as the 3.4 fF on C2, so the ratio holds. The bottom plates of C1 put 330.0 fF
on in against the 450 fF estimate, and C2's bottom plate and out track 4.2 fF
on out. vfilt's total is mostly the same count inside the filter's MIM units
(869 fF), and the OTA's input pair carries most of the rest.

The whole extracted channel
---------------------------

The ac bench on the whole extraction (benches/channel_ac.sp, `signoff run
signoff/channel.toml`) against the channel's own ac bench with the leaf cells
extracted and the wiring estimated (benches/ac.sp, `signoff run
signoff/saitrak.toml`), at trim code 4:

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_1k, whole extraction
     - gain_1k, leaf cells and estimates
     - f_hp, whole / leaves
     - f_lp, whole / leaves
   * - tt
     - 39.894 dB
     - 39.874 dB
     - 255.4 / 253.7 Hz
     - 27369 / 27264 Hz
   * - ss_cold
     - 39.813 dB
     - 39.796 dB
     - 232.4 / 231.0 Hz
     - 27924 / 27818 Hz
   * - ff_hot
     - 39.943 dB
     - 39.919 dB
     - 278.6 / 276.1 Hz
     - 26292 / 26212 Hz

The drawn wiring adds about 0.02 dB of gain and moves both corners by under
1 % against the estimated loads, so the estimates in spice/wires.spice err on
the heavy side at x and out and are kept for the channel's own configuration.

Matching
--------

The OTA's input pair is 40 fingers of 25 um x 1 um a side in two rows sharing
the tail stripes, in ABBA order in the upper row and BAAB in the lower, which
is common centroid in both directions. Each row ends in a dummy finger at both
ends with drain, gate and source on the tail. Fingers of 25 um rather than the
schematic's 50 um leave room for an n-tap strip between the rows, which the
latch-up rule asks for. The pair sits in its own n-well with an n-tap guard
ring and a middle tap strip on the tail. The nfet mirrors are single fingers in
checkerboards (M3 with M5, M4 with M6), and the lvt output mirror runs ABBAAB.
The tail units surround the bias diode in one row.

The chain pair and the replica are one row drawn by the same procedure
(chain_row in layout/paint.tcl): four pfet_01v8_lvt units of W 2.25 um and
L 11.25 um (one finger, no guard ring, no bottom gate contact), unrotated, at a
pitch of L + 0.29 um so that neighbours share their source and drain stripes, a
dummy unit at each end, the gate bar along the top and an n-tap along the whole
bottom edge. The stripes are a, inner_a, mid, inner_b, b in pseudo_resistor and
drain, replica_mid[0], vmid, replica_mid[1], drain in replica_bias, whose well
and tap are on well0. Both diffusions of a dummy are on the end stripe that it
shares, so it carries no channel current, and its gate is on the well: the gate
bar runs over the outer stripe to a metal1 strap just outside it that drops to
the tap. The dummies are devices of the schematics (MDA and MDB in
pseudo_resistor, MDUM in replica_bias), so LVS matches them. The failures note
"Dummy gates on the chain row" gives the two placements tried before.

The well edge was measured on the GDS (KLayout, build/layout/*.gds) from the
diffusion of the outermost active unit. It is the same for the chain pair and
the replica:

.. list-table::
   :header-rows: 1

   * - Direction
     - Chain pair
     - Replica
   * - along the row, beyond the dummy
     - 11.72 um
     - 11.72 um
   * - across, on the tap side
     - 0.74 um
     - 0.74 um
   * - across, on the gate side
     - 0.50 um
     - 0.50 um

The three level shifters are interleaved so that they share one centroid. The
followers and the down diodes of a shifter sit in wells on up[k] and the output
diodes in wells on well[k], so each device is split over two wells, each with
its own tap strip along its bottom. The wells run in three rows, A B, C C, B A,
where A, B and C are the shifters 0, 1 and 2, and each half row holds the up
well of its shifter with the output well outside it. An up well holds one
follower finger of W 4.8 um and L 8 um at its outer end and one down-diode
finger of W 8 um and L 8 um, an output well one output-diode finger of the same
size, and the right half of a row is the mirror image of the left. The current
sources are six rows of 15 two-finger units of W 4 um and L 4 um, with unit j
of row r belonging to shifter (j + r) mod 3, so that every column holds two
units of each. The taps and the control diode are split into fingers of W 2 um
and L 16 um in two rows, two fingers of each tap in A B C order below and C B A
above at the same places, with the control diode at the right ends. Every row
of the source and tap arrays ends in a dummy finger on vdd or vss, the divider
row in dummies on vss and sum, and the sink row in dummies on vss and drain.
The input diode and the trim sources are 2 um x 4 um fingers in three shared
rows with the trim units spread among the diode units. The cell measures
203 um x 163 um, of which the routing channel takes the right 36 um.

Every net leaves its row on a metal2 bus for the metal3 routing channel at the
right of replica_bias. In the channel, vss tracks separate six groups: vmid;
well0 and gate0; well1, mid1 and gate1; well2, mid2 and gate2; replica_gate;
drain. Within a group a shifter's own nets run side by side, because its well
and gate follow its midpoint, so their coupling does not load it. In the rows,
vss buses separate the picoamp buses of different shifters, and a vss bus runs
between the follower gate buses of vmid and mid1 in the outer rows; the middle
row's two follower gate buses are both mid2 and have none. The coupling of the
picoamp nets, from `signoff extract` of replica_bias (extracted layout), in
fF:

.. list-table::
   :header-rows: 1

   * - Net
     - Before the resize
     - Resized, vss on both sides of every picoamp track
     - This layout
   * - mid1
     - 23.9 total, 9.8 to vmid, 6.3 to mid2
     - 40.4 total, 30.2 to vss, 0.4 to vmid, 0.1 to mid2
     - 39.5 total, 25.7 to vss, 0.4 to vmid, 0.1 to mid2
   * - mid2
     - not recorded
     - 35.4 total, 23.3 to vss
     - 20.9 total, 8.6 to vss
   * - gate0
     - 73.5 total, 19.3 to gate1
     - 113.5 total, 0.7 to gate1
     - 111.5 total, 0.7 to gate1
   * - gate1
     - 65.7 total, 16.5 to gate2
     - 115.3 total, 1.4 to gate2
     - 107.4 total, 1.2 to gate2

Most of the totals are to vss and to the net's own well (32.1 fF from gate0 to
well0, 23.2 fF from gate1 to well1). On mid1 5.3 fF is to up[1] and on mid2
5.7 fF to up[2], each the follower's own source. The midpoint's capacitance to
vss sets how far the chain rectifies a tone (failures note "Midpoint
capacitance"), which is why the midpoint tracks lost their shields. The figures
before the resize are from that layout, extracted against its own schematic.

Matching of the other cells
---------------------------

The input array is 17 x 9 units of 10 um x 10 um at the kit's array pitch
(13.06 um x 11.6 um). The outer ring and the four corners of the active
15 x 7 are dummies with both plates on in, C2 sits at the centre, and the other
100 units are C1. Every unit is the same cell with its top plate contacted on
one metal4 strip over a fifth of the MIM, so C1 and C2 see the same plate
parasitics. C1's bottom plates are joined on metal3 across the column gaps and
through the dummy ring, the top plates on metal4 down each column and along two
row gaps, and out leaves C2 along the row gap below it, which is widened to
2.8 um for capm.11. x crosses that gap only left of C2.

The reference filter's eight units of W 0.42 um and L 20 um lie in one row at a
pitch of L + 0.29 um sharing their stripes, unrotated, in one n-well on its
well net with a tap along the row. It has no dummies, so nothing but the
filter's own junctions touches vfilt or the filter[k] stripes. Its eleven MIM
units stand at the kit's array pitch in six columns of two, with the short in
the free place, their bottom plates one metal3 plane on vss.

The midrail buffer's input pair is two rows of six fingers of W 2 um and
L 4 um sharing stripes in their own well on tail, D A A B B D over D B B A A D,
so the pair is cross-coupled. The bias units are single fingers in two rows,
D A A B A A D over D B A C A B D (A the tail, B the second stage's source, C the
bias diode), and the nfet mirror is D M3 M4 M6 D with M3 and M4 side by side.
The nulling resistor is five series segments of 26 um, and the Miller
capacitor four 29.5 um MIMs on one metal3 plate on out.

The bias tree's 42 mirror units are seven rows of six with a dummy at each end,
in an order that is point-symmetric about the array's centre except for one
pair in the middle row, which puts every group's centroid within 2.1 um of the
centre. The cascodes are grouped by output, since their mismatch reaches the
output current only through the mirror's output conductance. MP1 sits among
MP0's five units with MP2 beside them, between dummies on vdd.

The settle switch's two switches are single nfet fingers at the end of the
nfet row next to the routing channel, so x and out take short buses to their
own tracks with the vss bus and track between them. The delay chain is one
pfet of eight fingers with only its end stripes wired, so the fingers are in
series, and the delay MIM stands over the MOS load.

Wells against the estimate
--------------------------

The design estimate of each n-well's junction comes from the kit's p+ to n-well
diode (the kit has none from n-well to substrate) with the area and perimeter
in spice/wires.spice, at 0.59 V and 27 C. Magic's sky130 deck extracts
0.12 fF/um2 of area and no perimeter term. The estimate stays the design value.
With every cell as schematic and all four well estimates in place (a copy of
the final netlists with the drawn wells' estimates put back, `signoff sim
--schematic` at the five corners), the gain is 39.92 to 40.23 dB, f_lp 26.3 kHz
or more, THD at most 0.87 %, start-up 1.99 to 4.84 ms and the midpoint return
ratio at most 0.40, so every row that R2 of the review named holds with the
heavier estimate too.

.. list-table::
   :header-rows: 1

   * - Well
     - Estimate: area, perimeter, capacitance
     - Drawn: area, perimeter
     - Extracted capacitance to vss
   * - chain pair (well1, well2)
     - 250 um2, 110 um, 158 fF
     - 244 um2, 147 um
     - 31.2 fF
   * - replica (well0)
     - 130 um2, 62 um, 82 fF
     - 244 um2, 147 um
     - 92.6 fF, which includes the wells of shifter 0's output diodes on
       the same node
   * - reference filter (well0)
     - 215 um2, 333 um, capacitance not recorded
     - 271 um2, 329 um
     - 44.5 fF

The extracted values come from `signoff extract` of each cell. The replica's
well is now the chain pair's, so its drawn area is above its estimate. The
reference filter's well was the last estimate in spice/wires.spice; it left
with the filter's layout.

Leakage at ff_hot
-----------------

At 70 C and the ff corner every junction leaks most. An operating point of the
channel at ff_hot with no input (ac bench's fixture, trim code 4, the three
drawn cells from their extraction, the others from their schematics; scratch
run of `op` with each device's channel current and junction currents read
through ngspice's device parameters) gives the current into each picoamp node.
Currents are in fA; a positive junction current enters the node.

.. list-table::
   :header-rows: 1

   * - Node
     - Chain or replica units (channel current)
     - Dummies and unit junctions of the same cell
     - Everything else, by Kirchhoff's law
   * - replica drain
     - +81 602 (both halves)
     - +275 (pfet dummies and units, from well0)
     - -81 877: the sink's channel 80 840, its junction 105 and its nfet
       dummy 933, all to vss
   * - x
     - -50 (pair 1 carries it to n)
     - +122 (dummy at a, from well1)
     - -72 (settle switch, OTA and wire estimates)
   * - n
     - +73 from pair 1, -289 into pair 2
     - +216 (the dummies and end junctions of both pairs)
     - 0
   * - out
     - +311 from pair 2
     - +94 (dummy at b, from well2)
     - -405, taken by the OTA's output
   * - vfilt
     - +61 from the filter's pseudo-resistor
     - +11 (its end junction)
     - -72 (the settle short's junction to vss)

These figures were taken while every dummy had drain, gate and source on one
stripe; it then leaked only through its junctions, 0.02 to 0.25 pA for a pfet
dummy and 0.93 pA for the largest nfet dummy, against the 59 pA of an lvt unit
with its gate on its well and 80 mV across it. The pfet dummies' gates have
since moved to the well with both diffusions still on the stripe, so they
still carry no channel current and their junctions are the same; the table has
not been run again on that layout, nor with the midpoint MIMs to the pair's
ends. The largest term is the nfet dummy of the sink row on
the replica drain, 0.93 pA to vss, so the replica carries 0.94 % more than the
sink's channel at ff_hot, and the chain follows the replica. At x the cell's
own well puts 0.12 pA in, and the chain's 0.05 pA away from x leaves x 97 uV
above n; out's operating point is 0.57 mV below x. vfilt loses 72 fA through the
short's junction, inside the reference filter's budget of 0.5 pA, and sits
0.21 mV above vmid. The junction figures are the kit's diode models on the
extracted areas; the kit has no n-well to substrate diode, so the wells' own
leakage to vss is not in them.

Planted layout faults
---------------------

tests/faults/well_strapped_to_mid.patch straps the pair's well tap to its
midpoint stripe on metal1, the first channel's connection, which a layout
could keep by habit. The [[fault]] in signoff/pseudo_resistor.toml rebuilds the
GDS from the patched script, and LVS catches it.

tests/faults/chain_gate_and_well_exchanged.patch exchanges the first pair's
gate and well drops in the channel's fan-out, so gate1 lands on the pair's well
tap and well1 on its gate bar. Both drops are drawn cleanly, so DRC passes; the
[[fault]] in signoff/channel.toml rebuilds the channel's GDS from the patched
script, and LVS catches it.

The picture of the channel is written by `make plots` (flow/plot_layout.py in
KLayout) from build/layout/saitrak.gds.

