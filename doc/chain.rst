Chain wells and settle
======================

Wells of the chain and the replica
----------------------------------

Each chain pair is four pfet_01v8_lvt units of W/L 2.25/11.25 in series in one
n-well. The well is not tied to the pair's midpoint. It is driven from the node
between the two diodes of the pair's own level shifter (MDOWN and MOUT in
replica_bias), which is a low-impedance copy of the midpoint lying above it by
88.0 mV at tt and 82.7 (ss_cold) to 96.4 mV (ff_hot) over the five corners
(chain bench, well_lift_v, trim code 4, extracted core at the sizes of Corner
over mismatch; `signoff sim signoff/saitrak.toml chain --samples 0`). The
replica's well sits on the same node of its own shifter, whose input is vmid,
so the replica and the pair units see the same reverse body bias at the same
current density and the chain still follows I_F. The reference filter's
pseudo-resistor takes its gate from gate0, so its well sits on the replica's
node too.

The well's junction to the substrate, 160 fF for a pair in the design estimate,
therefore loads the shifter and not the midpoint, and its leakage at 70 C comes
from the shifter's nanoamps. Gate and well both follow the midpoint, so the
large gate-to-body capacitance of the units no longer couples into it. The
midpoint loop (midpoint, shifter, gate and well, back to the midpoint) is still
there: the inner node between each half's two units has almost no capacitance
to ground, follows gate and well, and drives the midpoint through the channel.
Two 3.5 um x 3.5 um MIM capacitors (about 27 fF each), from each midpoint to
the two ends of its pair, keep its return ratio below 0.5 at every corner and
trim code, and hold the midpoint at the mean of its ends at high frequency. A
single MIM from the midpoint to vss did the first as well, but kept the
midpoint from following its ends at 1 kHz, so that the pair rectified the tone
on out (failures note "Midpoint capacitance"). In series across the chain the
MIMs add to C2, which lowers the gain by about 0.7 dB.

Two other ways were weighed. More and shorter sections shrink each well, but a
capacitance C at a point that splits the chain into R_a and R_b removes
C R_a R_b / R_T^2 from C2, and the sum over N equal sections tends to C_total/6
rather than falling with N, while shorter units spread the corner further over
mismatch. A well held on vmid, or on a fixed node, leaves the units' body
potential behind by a quarter or three quarters of the output swing, which
modulates their threshold and adds distortion. The follower itself (node up in
replica_bias) was tried first: it lies 0.2 to 0.5 V above the midpoint, and the
extra body bias left the replica out of saturation (its drain at 7 mV at tt) and
the corner at 11 to 51 Hz (scratch runs, see Design failures).

The change costs some distortion. The first channel, whose wells carried no
junction, gave THD of 0.49 % at tt and 0.60 % at ss_cold at 1 kHz with 2 mVpp
in. This channel's THD at every corner is in the datasheet, section Electrical
characteristics.

The well junctions are estimated in spice/wires.spice from the kit's p+ to
n-well diode, since the kit has no n-well to substrate diode. Once a cell is
drawn its own extraction replaces the estimate. The estimates and the extracted
values are compared in Layout of the core.

Settle sequence
---------------

While settle is high, settle_switch ties x to out and the OTA runs at unity
feedback. It holds x and out at vfilt plus its own offset, and C2 is empty. The
reference filter's short holds vfilt on vmid. The chain gates are not pulled
down, and the replica loop keeps running through the pulse.

When settle falls, the filter short opens first. Its channel charge moves
vfilt by about half a millivolt, and x and out follow it together because they
are still tied. The x to out switch opens 3.6 to 7.8 us later (eight pfet 0.42/8
in series charge a 0.8 pF MIM, then an inverter turns the switch off). x is
then already at the point where the OTA holds it, so out starts from its
operating point and stays within a few millivolts of it. The release row asks
that out stay within 10 mV of its operating point no later than 1 ms after
settle falls.

Holding x on vfilt and out on vmid, as the first channel did, releases out with
a jump of (C1 + C2)/C2 times the OTA's input offset. The OTA's offset is about
3 mV sigma over mismatch, so that jump is about 0.3 V, and it decays only with
the high-pass corner.

While settle is high, C1 hangs on out through the reset switch, and the unity
loop crosses at about 260 kHz, close to the OTA's mirror poles (54 deg of
margin at tt on the schematic). A second switch on the same delayed gate adds
13 to 18 pF of pfet gate capacitance on out for the duration of the pulse, and
the loop then crosses near 160 kHz with about 60 deg at every corner (loop
bench, pm_ota_settle).

Corner over mismatch
--------------------

The high-pass corner follows the chain's conductance, which the chain pair's
source-to-gate voltage sets, and that voltage is the difference of two level
shifters: the replica's, which turns I_F into a gate voltage, and the pair's
own, which carries it to the pair. The corner moves about one e-fold per
42 mV of that difference, so a few millivolts of mismatch in the shifters show
as several percent of corner.

Before the resize the corner spread more over mismatch than over process and
temperature (ac bench, 20 fixed-seed samples at each corner, extracted core of
that time):

.. list-table::
   :header-rows: 1

   * - Corner
     - Before: min to max, mean, sigma (Hz)
     - After: min to max, mean, sigma (Hz)
   * - tt
     - 179.3 to 325.3, 244.8, 34.6 (14.2 %)
     - 219.9 to 276.4, 254.9, 14.9 (5.9 %)
   * - ss_cold
     - 160.3 to 302.0, 223.8, 33.6 (15.0 %)
     - 197.7 to 252.6, 231.6, 14.5 (6.3 %)
   * - ss_hot
     - 148.7 to 257.3, 197.6, 25.7 (13.0 %)
     - 181.7 to 223.6, 207.7, 11.0 (5.3 %)
   * - ff_cold
     - 210.9 to 393.3, 293.3, 43.4 (14.8 %)
     - 261.0 to 332.8, 305.4, 19.0 (6.2 %)
   * - ff_hot
     - 195.9 to 335.2, 259.0, 33.1 (12.8 %)
     - 240.8 to 295.3, 274.4, 14.3 (5.2 %)

The after column is from the ac bench of the last `signoff run
signoff/saitrak.toml` (extracted core, trim code 4, the same 20 seeds). Mean
minus three sigma is 174.7 Hz at ss_hot and mean plus three sigma 362.4 Hz at
ff_cold, inside the 150 to 450 Hz of hp_corner_3sigma.

Sizes before and after, in replica_bias and pseudo_resistor:

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - After
   * - shifter followers MUP (pfet_01v8_lvt)
     - 2.4/8, one finger
     - 9.6/8, two fingers
   * - follower sources MSRC (pfet_01v8)
     - 60/4, 30 fingers
     - 240/4, 60 fingers, its current scaled with the follower's area
   * - shifter diodes MDOWN, MOUT (pfet_01v8_lvt)
     - 16/8, two fingers
     - unchanged
   * - taps MTAP (nfet_01v8)
     - 8/16
     - unchanged
   * - replica
     - one half (two units in series)
     - two halves in parallel, drawn as a chain pair's row (MREPS, MREPD)
   * - divider MSUM, sink MSINK (nfet_01v8)
     - 20 and 8 units of 1/4
     - 11 and 7 units of 3/12
   * - midpoint MIM
     - 3 um, midpoint to vss
     - two of 3.5 um, midpoint to each end

The three shifters are interleaved in one common-centroid array (Layout of
the core).

Variance by group, after the resize (chain bench, which measures the two
pairs' resistance at trim code 4; 100 samples at tt with every cell from its
schematic; in each run only one group's devices keep their mismatch, the
kit's mismatch term of every other device being divided by 10^6 through its
mult parameter; sigma of 1/R relative to its mean; scratch runs):

.. list-table::
   :header-rows: 1

   * - Group
     - Sigma alone (%)
     - Share of the summed variance after (%)
     - Share before, from the review (%)
   * - shifter followers
     - 4.66
     - 36.3
     - 44
   * - shifter diodes
     - 4.02
     - 26.9
     - 15
   * - taps
     - 2.89
     - 13.9
     - 9
   * - replica
     - 2.62
     - 11.5
     - 10
   * - chain units
     - 1.81
     - 5.4
     - 3
   * - bias mirror
     - 1.39
     - 3.2
     - 4 (bias tree)
   * - follower sources
     - 1.14
     - 2.2
     - 10
   * - sink and divider
     - 0.59
     - 0.6
     - 4 (divider)
   * - replica loop amplifier
     - 0.12
     - 0.0
     - 0

With every group free the sigma is 6.55 % over the 100 samples and 7.58 % over
the first 20. The followers and diodes still carry most of the variance; a
further halving of it would need about four times their area again, which
loads mid1 and mid2 (Design failures, the shifter area against tracking
speed). The review's shares were measured the same way on the schematics
before the resize. These runs were made before the dummy gates moved to the
well and the midpoint MIMs to the ends; neither carries current, so neither
moves the chain's resistance. In ac runs the MIMs did matter: with the two
MIMs to vss (scratch run at ss_hot, extracted core) the 20 samples spread from
180.9 to 265.1 Hz, sigma 9.8 % of the mean, against 5.3 % with them to the
ends in the sign-off run. The values of single samples do not follow each
other between the two runs, so the draws may differ, but a ratio of variances
of 3.4 is beyond what two sets of 20 samples give by chance (F test, p below
0.01). Why the MIMs to vss widen the ac spread was not traced.

Second harmonic
---------------

The trace in this section was made on the core as it stood before the resize
for the corner's spread (Corner over mismatch), on that core's extraction or
schematics. The channel as it stands is in Distortion after the resize.

At 1 kHz and 2 mVpp the channel's second harmonic was as large as its third
(tran bench on the extracted core: HD2 0.601 % and HD3 0.474 % at ss_cold,
0.468 % and 0.434 % at tt). It had two causes of about equal weight. The
shifter taps let each pair's gate lag its midpoint, and the chain stores charge
that it returns unevenly at its two ends.

The tap current depends on the voltage of the chain gate, which is its drain.
The two diodes carry that current and the follower carries the rest of the
shifter supply, so a relative change of the tap current moves the pair's
source-to-gate voltage by about 2.8 nUT. The pair's conductance then rises
with its midpoint, and mid2 moves by three quarters of out. At ss_cold the
gate of the second pair sits 134 mV above vss and falls to 77 mV at -100 mV on
out (DC) and to about 70 mV at the negative peak of the tone, inside the weak
inversion knee of about 4 UT. At tt the gate sits at 282 mV, clear of the knee,
and the tap's output conductance alone does the same at a quarter of the
strength. A tap that is wider, shorter or lvt does not help, because in weak
inversion the knee and the output conductance hardly depend on W, L or the
threshold: at the same current every tap tried (nfet_01v8 8/16, 8/8, 8/4,
32/16, nfet_01v8_lvt 8/16 and 16/4) loses 5.9 to 6.4 % at 75 mV below the
ss_cold operating point and changes by about 1 % per 75 mV at tt.

The second cause lies in the chain itself. With the gates and wells driven
exactly from their midpoints by ideal sources, the current into x from a chain
driven with 200 mVpp on out still has a second harmonic of 0.21 % at 100 Hz,
2.1 % at 1 kHz and 12.6 % at 10 kHz (tt, without the midpoint capacitors). It
rises with frequency and is in phase with a charging current. It comes from the
channel charge of the long weak-inversion units, which the x-end unit gives
back unevenly as its gate and well move against x, and from the midpoint
capacitors. The shifter cannot remove it.

Tracking over the swing
~~~~~~~~~~~~~~~~~~~~~~~

DC sweeps of the two pairs with their replica_bias (extracted layout), x held at
0.50 V and out swept by 110 mV either way (scratch runs):

.. list-table::
   :header-rows: 1

   * - Corner
     - Chain current at -100 / +100 mV (pA)
     - n at -100 / +100 mV (V)
     - d(gate2)/d(mid2), negative / positive side
     - Well above mid2 at -100 / 0 / +100 mV (mV)
   * - tt
     - -25.70 / 27.38
     - 0.4513 / 0.5512
     - 0.978 / 0.979
     - 91.4 / 90.3 / 89.0
   * - ss_cold
     - -24.27 / 27.97
     - 0.4548 / 0.5518
     - 0.931 / 0.971
     - 88.1 / 85.2 / 83.4

At ss_cold the tap of the second pair carries 6.63, 6.83 and 6.94 nA with its
drain at 77, 134 and 216 mV, and the follower 8.65 to 8.25 nA. The replica
loop's control node does not move over the sweep, so the loop does not respond
to the swing. The pairs do not share out equally (n in the table) because the
lower pair is the more resistive one, which is the same effect seen from
outside.

Each DC law was put into a model of the channel with x held and an ideal
amplifier (C1 20.2 pF, C2 202 fF), which gives the HD2 that the static law
alone produces. Ideal substitutes, one at a time, show where it comes from:

.. list-table::
   :header-rows: 1

   * - Chain and shifter
     - HD2 tt (%)
     - HD2 ss_cold (%)
   * - as drawn
     - 0.21
     - 0.49
   * - taps held at their zero-point drain voltage
     - 0.05
     - 0.06
   * - follower sources ideal
     - 0.19
     - 0.47
   * - gates ideal, wells from the shifter
     - 0.04
     - 0.08
   * - wells ideal, gates from the shifter
     - 0.18
     - 0.41
   * - gates and wells ideal
     - 0.00
     - 0.00

Channel runs
~~~~~~~~~~~~

The tran bench with the same substitutes in the extracted core (scratch runs):

.. list-table::
   :header-rows: 1

   * - Channel
     - HD2 / HD3 tt (%)
     - HD2 / HD3 ss_cold (%)
   * - as drawn
     - 0.468 / 0.434
     - 0.601 / 0.474
   * - ideal amplifier in place of the OTA
     - 0.458 / 0.395
     -
   * - taps held at their zero-point drain voltage
     - 0.400 / 0.449
     - 0.323 / 0.467
   * - gates and wells ideal
     - 0.283 / 0.442
     - 0.242 / 0.457
   * - gates and wells ideal, no midpoint capacitors
     - 0.208 / 0.372
     - 0.140 / 0.394

The OTA adds little. Because the stored-charge part is in quadrature with the
tap part, the two add roughly in power.


Trial of a split tap, not adopted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A tap split in two was tried on the schematics before the resize: four fifths
of each shifter's diode current left at the well through a cascoded tap
(nfet_01v8 8/16 with an nfet_01v8_lvt 8/4 cascode on vmid), and only a fifth
passed the second diode to a small gate tap (nfet_01v8 2/16), so that the gate
tap's knee reached the pair through one diode instead of two diodes and the
follower's share. Trial with every cell from its schematic (`signoff sim ... --schematic`, trim
code 4):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
   * - HD2 (%)
     - 0.471
     - 0.419
     - 0.623
     - 0.417
   * - HD3 (%)
     - 0.437
     - 0.441
     - 0.481
     - 0.471
   * - THD (%)
     - 0.650
     - 0.615
     - 0.791
     - 0.633
   * - High-pass corner (Hz)
     - 247.7
     - 248.0
     - 225.6
     - 225.7
   * - Replica loop margin, codes 4/0/7 (deg)
     - 100.3/100.1/100.8
     - 100.5/100.3/100.9
     - 100.6/100.1/101.2
     - 101.1/100.6/101.8
   * - Midpoint return ratio
     - 0.389
     - 0.390
     - 0.298
     - 0.308

It lowered HD2 at ss_cold by a third and did little at tt. It needs two more
devices in each of the three shifters and a new tap array, and the midpoint fix
below brought THD under the limit at every corner without it, so it was not
taken into the drawn core. It stays the next step if the tap's knee at ss_cold
has to go.

Distortion after the resize
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn core at the new sizes first gave 2.09 to 2.69 % of THD. Two causes
were found with scratch runs of the tran and startup benches on its extraction,
changing one thing at a time in the extracted netlists; both are in Design
failures:

- The dummy end units had their gates on the end stripe, which put each
  dummy's gate capacitance, nonlinear in weak inversion, between x, n or out
  and the pair's well (note "Dummy gates on the chain row"). Their gates are
  now on the well.
- A capacitance from a midpoint to vss keeps the midpoint from following the
  mean of the pair's ends at 1 kHz, so the pair rectifies the tone on out: out
  settled up to 15 mV below its operating point and HD2 grew with the
  capacitance. The vss shields beside the midpoint tracks had added 30 and
  23 fF to the 3.5 um MIM (note "Midpoint capacitance"). The midpoint
  capacitance now goes to the pair's own ends, two 3.5 um MIMs from mid to a
  and to b, and a shifter's own well and gate tracks run beside its midpoint
  track.

THD, HD2 and HD3 at 1 kHz and 2 mVpp after both fixes (tran bench of the last
`signoff run signoff/saitrak.toml`, extracted core, trim code 4, in %):

.. list-table::
   :header-rows: 1

   * - Corner
     - THD
     - HD2
     - HD3
   * - tt
     - 0.678
     - 0.550
     - 0.385
   * - ss_cold
     - 0.708
     - 0.580
     - 0.402
   * - ss_hot
     - 0.695
     - 0.597
     - 0.337
   * - ff_cold
     - 0.746
     - 0.559
     - 0.485
   * - ff_hot
     - 0.868
     - 0.774
     - 0.358

The second harmonic is smaller than before the fixes (0.87 % at ff_hot with a
2.5 um MIM to vss) but not gone: it is still larger than the third at every
corner. What remains comes from the chain's stored charge, which grows with
frequency, from the tap's knee at ss_cold, and at ff_hot from the dummies and
end junctions on n, the node between the pairs, which nothing drives: removing
both dummies from the netlist took THD at ff_hot from 1.011 to 0.858 % in a
scratch run with the midpoint MIMs still to vss.
