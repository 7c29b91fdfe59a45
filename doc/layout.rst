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
     - replica_current: I_F of 30 to 45 pA (block_replica_bias)
     - zero errors, match

The figures come from `signoff run` on signoff/ota.toml,
signoff/pseudo_resistor.toml and signoff/replica_bias.toml, each ending in
SIGNOFF PASS. The cells' areas are given in the datasheet, section Area.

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

The chain units and the replica unit are drawn with the same call
(pfet_01v8_lvt, W 2.25, L 11.25, one finger, no guard ring, no bottom gate
contact), unrotated, in a row along x at a pitch of L + 0.29 um so that
neighbouring units share their source and drain stripes. A pair is four units
over one n-tap along its whole length. The replica is two units in its own
n-well with a tap at each end. In replica_bias the input diode and the trim
sources are 2 um x 4 um fingers in three shared rows with the trim units spread
among the diode units, the divider and the sink are one 28-finger array, and
the three level shifters are drawn alike side by side.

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
     - 163 um2, 101 um
     - 20.9 fF
   * - replica unit (well0)
     - 130 um2, 62 um, 82 fF
     - 76 um2, 56 um
     - 40.0 fF, which includes the well of the shifter's output diode on
       the same node

The extracted values come from `signoff extract` of each cell.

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
