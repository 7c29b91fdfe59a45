Layout of the core
==================

The OTA, the chain pair and the replica bias are drawn, one short Magic Tcl
script a cell under layout/, with the kit's device procedures. `make layout`
writes build/layout/CELL.gds. Each device type is drawn once in its own subcell
and placed by the script, and the wiring is straight metal in rows and one
routing channel a cell. The capacitors of the input network, the reference
filter and settle_switch stay kit devices in the schematic.

Every channel bench simulates the extraction of the three cells (their
[[cell]] keys in signoff/saitrak.toml), and the wire and well loads that their
extraction replaces are gone from spice/wires.spice. Each cell also has a
configuration of kind analog with one row on the cell alone.

.. list-table::
   :header-rows: 1

   * - Cell
     - Own row (block bench)
     - DRC, LVS
   * - ota
     - ota_ugf: unity-gain frequency into 2.3 pF at least 0.8 MHz
       (block_ota)
     - zero errors (KLayout and Magic), match
   * - pseudo_resistor
     - pair_resistance: 1.05 to 2.0 GOhm with the gate on a bench replica
       at 37.2 pA (block_pseudo_resistor)
     - zero errors, match
   * - replica_bias
     - replica_current: I_F of the two halves in parallel, 60 to 90 pA
       (block_replica_bias)
     - zero errors, match

The figures come from `signoff run` on signoff/ota.toml,
signoff/pseudo_resistor.toml and signoff/replica_bias.toml, each of which ends
in SIGNOFF PASS. The replica is two halves in parallel, and the bench reads the
current of both, 79.9 pA at tt, 77.4 pA at ss_cold and 84.0 pA at ff_hot on the
extracted layout (chain bench, i_f_pa, `signoff sim signoff/saitrak.toml chain
--samples 0`). The cells' areas are given in the datasheet, section Area.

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

The extracted values come from `signoff extract` of each cell. The replica's
well is now the chain pair's, so its drawn area is above its estimate.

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

Planted layout fault
--------------------

tests/faults/well_strapped_to_mid.patch straps the pair's well tap to its
midpoint stripe on metal1, the first channel's connection, which a layout
could keep by habit. The [[fault]] in signoff/pseudo_resistor.toml rebuilds the
GDS from the patched script, and LVS catches it.

.. image:: layout_ota.png
.. image:: layout_pseudo_resistor.png
.. image:: layout_replica_bias.png

The pictures are written by `make plots` (flow/plot_layout.py in KLayout) from
the GDS.
