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
A 3.5 um x 3.5 um MIM capacitor (about 27 fF) from each midpoint to vss keeps
its return ratio below 0.5 at every corner and trim code. It takes about 3/16 of
its value from C2 in the band, which raises the gain by about 0.3 dB.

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
