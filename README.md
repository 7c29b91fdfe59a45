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

`signoff run signoff/saitrak.toml` judges every row below at the five corners of the locked limits (tt, ss and ff at 0 and 70 C, 1.62 and 1.98 V), with the ota, pseudo_resistor and replica_bias simulated from their extracted layout and the other cells from their schematics, at trim code 4 with a 2 pF load. Every row is met at every corner and sample, and the last run ends SIGNOFF PASS. The figures themselves, at each corner and over mismatch and temperature, are in the datasheet, section Electrical characteristics, typed out from that run by `make characteristics`.

| Row | Limit | Bench |
|---|---|---|
| Midband gain at 1 kHz | 39 to 41 dB | ac |
| High-pass -3 dB corner, and over 20 mismatch samples | 150 to 450 Hz | ac |
| Low-pass -3 dB corner | at least 8 kHz | ac |
| Input-referred noise, 200 Hz to 10 kHz | at most 6 uVrms | noise |
| THD at 1 kHz, 2 mVpp input | at most 1 % | tran |
| Transient gain at 1 kHz | 39 to 41 dB | tran |
| OTA and buffer loop phase margins, with settle low and high | at least 55 deg | loop |
| Replica loop phase margin in the channel, codes 4, 0, 7 | at least 55 deg | replica_loop |
| Midpoint loop return ratio, codes 4, 0, 7 | at most 0.5 | midpoint |
| Out outside 10 mV after a 1 ms settle pulse while running, and over 20 mismatch samples | at most 1 ms | release |
| Supply current at 1.8 V, 27 C | at most 15 uA | supply |
| Start-up after the supply ramp, and over 20 mismatch samples | at most 10 ms | startup |
| Model high-pass corner against the transistors, at 0, 27 and 70 C | at most 10 % | model |
| High-pass corner after trim (stretch) | 200 to 320 Hz | trim |
| Supply rejection at 1 kHz (stretch) | at least 40 dB | psrr |

The datasheet also gives the fixed-gate corner beside the replica-biased one from 0 to 70 C, the supply current by block, the noise efficiency factor, the model against the transistors, the trim table and the area. The Distortion records (`make thd`), the Artifact records (`make artifact`) and the Model records (`make records-model`) are run outside CI and gate nothing. The block benches and the channel's ac, tran, noise and loop benches were also run at four crossings of the specification's ranges outside sign-off (`make crossings`), with every row met, and Crossings keeps the figures.

## Layout

The core is drawn in Magic from one short Tcl script a cell under layout/ (`make layout`): the OTA with a common-centroid input pair, dummies and a guard ring, the chain pair, and the replica bias with a replica unit drawn exactly like the chain units. Each drawn cell passes DRC and LVS under its own configuration (signoff/ota.toml, signoff/pseudo_resistor.toml, signoff/replica_bias.toml, each SIGNOFF PASS). The capacitors stay kit devices in the schematic. Layout of the core gives the matching and the extracted wells against their estimates.

| ota | pseudo_resistor | replica_bias |
|---|---|---|
| ![ota](doc/layout_ota.png) | ![pseudo_resistor](doc/layout_pseudo_resistor.png) | ![replica_bias](doc/layout_replica_bias.png) |

## Changes from the architecture

The channel follows the Saitrak architecture with the changes below. Each was found by simulation and is described in Design failures, and the first two are taken up in Design review.

- While settle is high, settle_switch ties x to out and the OTA runs at unity feedback, which holds x at vfilt plus the OTA's own offset and empties C2. The reference filter's short opens first when settle falls, and the x to out switch follows a few microseconds later, so out starts from its operating point. The chain gates are no longer pulled down. A second switch on the same gate loads out with gate capacitance during the pulse, for the unity loop's margin. Chain wells and settle explains the sequence.
- The n-wells of the chain pairs, of the replica unit and of the reference filter sit on the node between each level shifter's two diodes, 70 to 90 mV above their midpoint, rather than on the midpoint. Their junctions to the substrate then load the shifters and not the picoamp nodes. A 3 um MIM from each midpoint to vss holds the midpoint loop's return ratio under 0.5.
- The replica loop crosses over at 120 to 280 Hz, below the signal band, because with a faster loop the channel noise of its picoamp and nanoamp devices reached the chain gates.
- I_F0 is about 37 pA, not 27 pA, because the kit's effective factor in R = 4 UT/(k I_F) is about 0.9, not the 1.25 that the architecture assumed (Design failures, Replica current above the plan).

All simulations run with gmin of 1e-15 S. At the default of 1e-12 S, the conductance ngspice adds across every junction is several times the kit's own leakage at the picoamp nodes and shifted vfilt by about 10 mV.

The channel has no clocked logic: trim and settle are static pins, so there is no logic bench, reset test or digital flow.

## Pins

The datasheet, section Pins, lists the pins with the settle timing that the chip must provide and the compliance that the iref pin needs. settle must be asserted for 1 ms after every power-up and from the start of every stimulation artifact.

## Running it

The tools are xschem, ngspice, Magic, netgen, KLayout, Verilator with g++, Tcl and `signoff`, the project's sign-off command, which must be on PATH. The kit is found through PDK_ROOT (default /opt/pdk).

```
make sim        # netlists the leaf cells and runs every bench once at tt (CORNER=ss_cold for another)
make layout     # draws the core cells into build/layout/
make test       # the project's own tests, then signoff run on every configuration
make crossings  # block and channel benches at the crossings, outside sign-off
make thd        # THD against amplitude and frequency at tt and ss_cold, outside sign-off
make characteristics  # the datasheet's tables from the last signoff run of the channel
make plots      # the datasheet's plots in doc/ (response, corner against temperature, noise density, THD, layout)
make model      # builds the real-number model's testbench (Verilator)
make artifact   # the artifact records at tt and the worst corner, outside sign-off
make records-model  # the model's long noise spectrum and the trim table, outside sign-off
```

`make sim` prints each bench's figures and the rows they meet or miss. `make test` builds the model's testbench, runs the project's tests (tests/run.tcl), then `signoff run` on signoff/saitrak.toml and on each drawn cell's configuration, and ends with the pending list and the count of the project's own tests. Only a run whose last signoff line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is listed, with its reason, in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf-cell schematics and symbols; xschem/generate/ holds the scripts that type out the generated ones |
| spice/ | the hand-written channel top (saitrak.spice) and estimated wire and well loads (wires.spice) |
| layout/ | Magic Tcl for the drawn cells and the few painting procedures they share |
| benches/ | ngspice decks, one per figure group, their fixture and the measurement script for figures that ngspice does not compute |
| signoff/ | the channel's sign-off configuration, one for each drawn cell, the locked limits and the pending list |
| tests/ | tests of the project's own measurements, and of the decks that compute figures of their own, run on ideal stand-in circuits with known answers (tests/cases/ holds their inputs, tests/faults/ the planted faults) |
| doc/ | the datasheet (datasheet.rst, with characteristics.rst typed out from the sign-off run), Design review, Design failures, Chain wells and settle, Layout of the core, Crossings, the Distortion, Artifact and Model records, and the plots |
| model/ | the real-number model of the channel (saitrak.sv), its self-checking Verilator testbench and its README |
| flow/ | make-target scripts, the crossings, records and plots configurations, and the plotting scripts |
