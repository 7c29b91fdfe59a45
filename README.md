# Saitrak

Saitrak is a neural spike amplifier channel for wearable recording chips on SKY130 (sky130A). It is a single-ended capacitive-feedback amplifier with 40 dB of midband gain (C1 = 20 pF over C2 = 206 fF, both from one MIM unit cell) and a 250 Hz high-pass corner that holds from 0 to 70 C over a 1.62 to 1.98 V supply.

The corner is set by a pseudo-resistor chain across C2 whose gates track their own sources. A replica unit carries a set current I_F in saturation, and level shifters hold each chain pair's gate one replica Vsg below the pair's midpoint. Each pair's n-well, and the replica's, sits on a low-impedance copy of its midpoint taken from the same shifter. The chain's conductance then follows I_F as Abulk I_F / 4 UT rather than a threshold voltage, and the corner follows a current that the chip sets and trims.

```
              gate1 | mid1             gate2 | mid2
        +--[pseudo_resistor]-- n --[pseudo_resistor]--+
        |        well1                    well2       |
        +---------------- C2 206 fF ------------------+
        |                                             |
 in --- C1 20 pF --- x ---(-)                         |
                          ota ------------------------+--- out
 vref --> midrail_buffer -- vmid -- reference_filter -- vfilt --(+)
 iref --> bias_tree --> ota, midrail_buffer, replica_bias
 vmid, mid1, mid2, trim[2:0] --> replica_bias --> gate0, gate1, gate2, well0, well1, well2
 settle --> reference_filter: vfilt to vmid
 settle --> settle_switch: x to out, released after the filter short
```

## Results

Every figure below comes from `signoff run signoff/saitrak.toml`, with the ota, pseudo_resistor and replica_bias simulated from their extracted layout and the other cells from their schematics (marked extracted), at trim code 4 with a 2 pF load. The tt column is at 1.8 V and 27 C. The worst-corner column covers the five corners of the locked limits (tt, ss and ff at 0 and 70 C, 1.62 and 1.98 V). Every row of the specification is met except the model's agreement, which waits for the model. Everything not met or not built yet is listed, with its reason, in signoff/pending.

| Row | Limit | tt, extracted | Worst corner, extracted | Bench |
|---|---|---|---|---|
| Midband gain at 1 kHz | 39 to 41 dB | 40.07 dB | 40.18 dB (ss_cold) | ac |
| High-pass -3 dB corner | 150 to 450 Hz | 246.8 Hz | 198.8 to 296.0 Hz | ac |
| High-pass corner, 20 mismatch samples | 150 to 450 Hz | 179.3 to 325.3 Hz | | ac |
| Low-pass -3 dB corner | at least 8 kHz | 26.3 kHz | 25.5 kHz (ss_hot) | ac |
| Input-referred noise, 200 Hz to 10 kHz | at most 6 uVrms | 4.22 uVrms | 4.73 uVrms (ff_hot) | noise |
| THD at 1 kHz, 2 mVpp input | at most 1 % | 0.64 % | 0.77 % (ss_cold) | tran |
| Transient gain at 1 kHz | 39 to 41 dB | 40.15 dB | 40.21 dB (ss_cold) | tran |
| OTA loop phase margin | at least 55 deg | 86.6 deg | 86.2 deg (ss_hot) | loop |
| Buffer loop phase margin | at least 55 deg | 106.0 deg | 95.6 deg (ff_hot) | loop |
| OTA loop phase margin while settle is high | at least 55 deg | 63.0 deg | 59.9 deg (ss_cold) | loop |
| Buffer loop phase margin while settle is high | at least 55 deg | 91.4 deg | 79.7 deg (ff_hot) | loop |
| Replica loop phase margin in the channel, codes 4, 0, 7 | at least 55 deg | 100.1, 99.8, 100.6 deg | 99.5 deg (ff_cold, code 0) | replica_loop |
| Midpoint loop return ratio, codes 4, 0, 7 | at most 0.5 | 0.32 | 0.41 (ff_hot) | midpoint |
| Out outside 10 mV after a 1 ms settle pulse while running | at most 1 ms | 0 ms | 0 ms; 0 ms over 20 mismatch samples | release |
| Supply current at 1.8 V, 27 C | at most 15 uA | 13.2 uA | 13.2 uA | supply |
| Start-up after the supply ramp | at most 10 ms | 2.04 ms | 4.59 ms (ff_hot) | startup |
| Start-up, 20 mismatch samples | at most 10 ms | 1.99 to 2.14 ms | | startup |
| High-pass corner after trim (stretch) | 200 to 320 Hz | 246.8 Hz (code 4) | 238.1 Hz (ff_cold) | trim |
| Supply rejection at 1 kHz (stretch) | at least 40 dB | 82.8 dB | 81.3 dB (ff_hot) | psrr |

The same runs show what the replica bias buys. With the chain gates on one fixed voltage, chosen for 250 Hz at tt and 27 C, the corner spans 3.4 Hz (ss, 0 C) to 6.9 kHz (ff, 70 C). The replica-biased channel spans 190 to 281 Hz over the same process corners and temperatures (fixedgate bench, 37 dB crossing, extracted core).

The supply current at tt divides into the OTA 10.42 uA, the mid-rail buffer 1.98 uA, the bias tree 0.70 uA and the replica bias with its reference filter 0.10 uA, each including the bias current that the tree draws from it (supply bench with an ammeter in each block's supply on the first channel's schematic, run outside the project's configuration). settle_switch draws no static current.

The block benches and the channel's ac, tran, noise and loop benches were also run at four crossings of the specification's ranges outside sign-off (`make crossings`), with every row met; doc/crossings.rst keeps the figures.

## Layout

The core is drawn in Magic from one short Tcl script a cell under layout/ (`make layout`): the OTA with a common-centroid input pair, dummies and a guard ring, the chain pair, and the replica bias with a replica unit drawn exactly like the chain units. Each drawn cell passes DRC and LVS under its own configuration (signoff/ota.toml, signoff/pseudo_resistor.toml, signoff/replica_bias.toml, each SIGNOFF PASS). The capacitors stay kit devices in the schematic. doc/layout.rst has the areas, the matching and the extracted wells against their estimates.

| ota | pseudo_resistor | replica_bias |
|---|---|---|
| ![ota](doc/layout_ota.png) | ![pseudo_resistor](doc/layout_pseudo_resistor.png) | ![replica_bias](doc/layout_replica_bias.png) |

## Departures from the plan

The channel follows the architecture of the plan with these changes, each found by simulation and kept in doc/failures.rst, and the first two reviewed as in doc/design_review.rst.

- While settle is high, settle_switch ties x to out and the OTA runs at unity feedback, which holds x at vfilt plus the OTA's own offset and empties C2. The reference filter's short opens first when settle falls, and the x to out switch follows 3.6 to 7.8 us later, so out starts from its operating point. The chain gates are no longer pulled down. A second switch on the same gate hangs 13 to 18 pF of gate capacitance on out during the pulse for the unity loop's margin. doc/chain.rst explains the sequence.
- The n-wells of the chain pairs, of the replica unit and of the reference filter sit on the node between each level shifter's two diodes, 70 to 90 mV above their midpoint, rather than on the midpoint. Their junctions to the substrate then load the shifters and not the picoamp nodes. A 3 um MIM from each midpoint to vss holds the midpoint loop's return ratio under 0.5.
- The replica loop crosses over at 120 to 280 Hz, below the signal band, because with a faster loop the channel noise of its picoamp and nanoamp devices reached the chain gates.
- I_F0 is about 37 pA, not 27 pA. The chain bench gives 3.10 GOhm and 37.1 pA at tt on the schematic (crossings configuration), so the kit's effective factor in R = 4 UT/(k I_F) is about 0.9, not the 1.25 the plan assumed.

All simulations run with gmin of 1e-15 S. At the default of 1e-12 S, the conductance ngspice adds across every junction is several times the kit's own leakage at the picoamp nodes and shifted vfilt by about 10 mV.

The channel has no clocked logic: trim and settle are static pins, so there is no logic bench, reset test or digital flow.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | input | electrode, AC coupled through C1; it must not be left open, because the OTA's loops rely on C1 reaching a source of low impedance near 200 kHz |
| out | output | amplified signal around 0.50 V, 2 pF load |
| vref | input | 0.50 V reference for the mid-rail buffer |
| iref | bias | 0.5 uA drawn from the pin by the chip's reference |
| trim[2:0] | static input | high-pass trim, code 4 nominal |
| settle | static input | high ties x to out and shorts the reference filter; asserted for 1 ms after power-up and over artifacts, and out is back within 10 mV of its operating point when it falls |

## Running it

The tools are xschem, ngspice, Magic, netgen, KLayout, Tcl and `signoff`, the project's sign-off command, which must be on PATH. The kit is found through PDK_ROOT (default /opt/pdk).

```
make sim        # netlists the leaf cells and runs every bench once at tt (CORNER=ss_cold for another)
make layout     # draws the core cells into build/layout/
make test       # the project's own tests, then signoff run on every configuration
make crossings  # block and channel benches at the crossings, outside sign-off
make thd        # THD against amplitude and frequency at tt and ss_cold, outside sign-off
make characteristics  # the datasheet's tables from the last signoff run of the channel
make plots      # the layout pictures in doc/
```

`make sim` prints each bench's figures and the rows they meet or miss. `make test` runs `signoff run` on signoff/saitrak.toml and on each drawn cell's configuration, and ends with the pending list and the count of the project's own tests. Only a run whose last signoff line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is listed, with its reason, in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf-cell schematics and symbols; xschem/generate/ holds the scripts that type out the generated ones |
| spice/ | the hand-written channel top (saitrak.spice) and estimated wire and well loads (wires.spice) |
| layout/ | Magic Tcl for the drawn cells and the few painting procedures they share |
| benches/ | ngspice decks, one per figure group, their fixture and the measurement script for figures that ngspice does not compute |
| signoff/ | the channel's sign-off configuration, one for each drawn cell, the locked limits and the pending list |
| tests/ | tests of the project's own measurements, and of the decks that compute figures of their own, run on ideal stand-in circuits with known answers (tests/cases/ holds their inputs, tests/faults/ the planted faults) |
| doc/ | design review, chain and settle notes, layout notes and pictures, crossings, failure notes |
| flow/ | make-target scripts and the crossings configuration |
