# Saitrak

Saitrak is a neural spike amplifier channel for wearable recording chips on SKY130 (sky130A). It is a single-ended capacitive-feedback amplifier with 40 dB of midband gain (C1 = 20 pF over C2 = 206 fF, both from one MIM unit cell) and a 250 Hz high-pass corner that holds from 0 to 70 C over a 1.62 to 1.98 V supply.

The corner is set by a pseudo-resistor chain across C2 whose gates track their own sources. A replica, two chain units in series twice over in parallel, carries a set current I_F in saturation, and level shifters hold each chain pair's gate one replica Vsg below the pair's midpoint. Each pair's n-well, and the replica's, sits on a low-impedance copy of its midpoint taken from the same shifter. The chain's conductance then follows I_F as Abulk I_F / 4 UT rather than a threshold voltage, and the corner follows a current that the chip sets and trims.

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

`signoff run signoff/saitrak.toml` judges every row below at the five corners of the locked limits (tt, ss and ff at 0 and 70 C, 1.62 and 1.98 V), with every leaf cell simulated from its extracted layout and the wiring between the cells from the estimates in spice/wires.spice, at trim code 4 with a 2 pF load. Each row gives the value nearest its limit over every corner and sample with the run where it was taken, and the value at tt. The datasheet, section Electrical characteristics, gives every corner, the mismatch ranges and the runs against temperature. Both tables are typed out by `make characteristics` from the values of the same sign-off run.

<!-- results: typed out by flow/characteristics.tcl (make characteristics) from the last signoff run of signoff/saitrak.toml; edit the script, not this table -->
| Row | Worst | Worst at | tt | Limit | Source |
|---|---|---|---|---|---|
| Midband gain at 1 kHz | 39.72 dB | ff_cold | 39.87 dB | at least 39, at most 41 dB | extracted cells |
| High-pass -3 dB corner | 209.6 Hz | ss_hot | 253.7 Hz | at least 150, at most 450 Hz | extracted cells |
| High-pass -3 dB corner, 20 mismatch samples at every corner | 193.8 Hz | ss_hot, sample 18 | 232.6 to 291.6 Hz | at least 150, at most 450 Hz | extracted cells |
| Low-pass -3 dB corner | 26212 Hz | ff_hot | 27264 Hz | at least 8000 Hz | extracted cells |
| Input-referred noise, 200 Hz to 10 kHz | 4.735 uVrms | ff_hot | 4.217 uVrms | at most 6 uVrms | extracted cells |
| THD at 1 kHz, 2 mVpp input | 0.8585 % | ff_hot | 0.6686 % | at most 1 % | extracted cells |
| Phase margin of the OTA loop | 85.7 deg | ss_cold | 86.14 deg | at least 55 deg | extracted cells |
| Phase margin of the buffer loop | 89.56 deg | ff_hot | 99.24 deg | at least 55 deg | extracted cells |
| Supply current at 1.8 V and 27 C | 13.27 uA | ff, 1.8 V, 27 C | 13.26 uA | at most 15 uA | extracted cells |
| Transient gain of the whole channel at 1 kHz, typical corner | 39.77 dB | tt | 39.77 dB | at least 39, at most 41 dB | extracted cells |
| Transient gain of the whole channel at 1 kHz | 39.73 dB | ff_hot | 39.77 dB | at least 39, at most 41 dB | extracted cells |
| Output within 10 mV of its final level after the supply ramp | 4.89 ms | tt | 4.89 ms | at most 10 ms | extracted cells |
| High-pass corner of the model against the transistors | 1.996 % | ff, 1.98 V, 70 C | 0.8839 % | at most 10 % | model against the extracted cells |
| High-pass corner after trim | 243.8 Hz | ff_cold | 253.7 Hz | at least 200, at most 320 Hz | extracted cells |
| Input-referred supply rejection at 1 kHz | 83.27 dB | ff_hot | 85.41 dB | at least 40 dB | extracted cells |
| High-pass corner with the pseudo-resistor gate at a fixed voltage | 3.516 to 6433 Hz |  | 254 Hz | no limit | extracted cells |
| High-pass corner with the replica-biased gate, same runs | 209.1 to 303.8 Hz |  | 252.1 Hz | no limit | extracted cells |
| High-pass -3 dB corner, mean plus and minus three sigma of 20 mismatch samples at each corner | 175 Hz | ss_hot, 3 sigma of 20 samples | 207.3 to 305.5 Hz | at least 150, at most 450 Hz | extracted cells |
| Phase margin of the OTA loop while settle is high and the reset switch ties x to out | 60.28 deg | ss_hot | 63.4 deg | at least 55 deg | extracted cells |
| Phase margin of the buffer loop while settle is high | 79.57 deg | ff_hot | 91.23 deg | at least 55 deg | extracted cells |
| Start-up after the supply ramp, 20 mismatch samples | 5.29 ms | tt, sample 1 | 4.44 to 5.29 ms | at most 10 ms | extracted cells |
| Time after a 1 ms settle pulse while running until out stays within 10 mV of its operating point | 0 ms | tt | 0 ms | at most 1 ms | extracted cells |
| Settle release, 20 mismatch samples | 0 ms | tt, sample 1 | 0 to 0 ms | at most 1 ms | extracted cells |
| Largest distance of out from its operating point from 20 us after settle falls, with a 50 mV input step 0.2 ms into the pulse | 2.27 mV | ss_hot | 0.5763 mV | at most 10 mV | extracted cells |
| Largest distance of out after settle release with an input step, 20 mismatch samples | 1.464 mV | tt, sample 10 | 0.4639 to 1.464 mV | at most 10 mV | extracted cells |
| Highest return ratio of either midpoint loop, broken at its level shifter input | 0.3215 | ff_hot | 0.2564 | at most 0.5 | extracted cells |
| Phase margin of the replica loop in the channel, trim code 4 | 97.95 deg | ff_cold | 98.62 deg | at least 55 deg | extracted cells |
| Phase margin of the replica loop, trim code 0 | 98.06 deg | ff_cold | 98.22 deg | at least 55 deg | extracted cells |
| Phase margin of the replica loop, trim code 7 | 98.62 deg | ff_cold | 99.68 deg | at least 55 deg | extracted cells |
<!-- end of results -->

The high-pass after trim and the supply rejection are stretch rows, and the two fixed-gate rows are recorded with no limit. The datasheet also gives the fixed-gate corner beside the replica-biased one from 0 to 70 C, the supply current by block, the noise efficiency factor, the model against the transistors, the trim table and the area. The Distortion records (`make thd`), the Artifact records (`make artifact`) and the Model records (`make records-model`) are run outside CI and gate nothing. The block benches and the channel's ac, tran, noise and loop benches were also run at four crossings of the specification's ranges outside sign-off (`make crossings`), with every row met, and Crossings keeps the figures.

## Layout

The whole channel is drawn in Magic from short Tcl scripts under layout/ (`make layout`), one for each leaf cell and one, layout/saitrak.tcl, that places the eight leaf cells and wires them with straight straps inside a vdd and a vss ring, with every pin labelled on metal. The input array holds C1's 100 units and C2 at its centre inside a ring of dummy units, with the bottom plates on in and out and the top plates on x. x leaves the array by short straps to the OTA beside it, the chain above it and the settle switch below it, and out crosses x once. The replica bias sits over the chain, so its picoamp nets drop straight onto the two pairs between vss shields. Each leaf cell passes DRC and LVS under its own configuration with one row from its block bench (signoff/CELL.toml), and the channel passes DRC and LVS as one cell under signoff/channel.toml, whose row takes the gain from the ac of the whole extraction. Layout of the channel gives the matching, the extracted capacitance against the estimates and the whole channel's figures.

![saitrak](doc/layout_saitrak.png)

## Changes from the architecture

The channel follows the Saitrak architecture with the changes below. Each was found by simulation and is described in Design failures, and the first two are taken up in Design review.

- While settle is high, settle_switch ties x to out and the OTA runs at unity feedback, which holds x at vfilt plus the OTA's own offset and empties C2. The reference filter's short opens first when settle falls, and the x to out switch follows a few microseconds later, so out starts from its operating point. The chain gates are no longer pulled down. A second switch on the same gate loads out with gate capacitance during the pulse, for the unity loop's margin. Chain wells and settle explains the sequence.
- The n-wells of the chain pairs, of the replica unit and of the reference filter sit on the node between each level shifter's two diodes, a little above their midpoint (Chain wells and settle gives the lift), rather than on the midpoint. Their junctions to the substrate then load the shifters and not the picoamp nodes. Two 3.5 um x 3.5 um MIMs from each midpoint to the two ends of its pair hold the midpoint loop's return ratio under 0.5 and the midpoint at the mean of its ends, so that the pair does not rectify a tone.
- The replica loop crosses over at 120 to 280 Hz, below the signal band, because with a faster loop the channel noise of its picoamp and nanoamp devices reached the chain gates.
- I_F0 is about 37 pA, not 27 pA, because the kit's effective factor in R = 4 UT/(k I_F) is about 0.9, not the 1.25 that the architecture assumed (Design failures, Replica current above the plan).

All simulations run with gmin of 1e-15 S. At the default of 1e-12 S, the conductance ngspice adds across every junction is several times the kit's own leakage at the picoamp nodes and shifted vfilt by about 10 mV.

The channel has no clocked logic: trim and settle are static pins, so there is no logic bench, reset test or digital flow.

## Pins

The datasheet, section Pins, lists the pins with the settle timing that the chip must provide and the compliance that the iref pin needs. settle must be asserted for 1 ms after every power-up and from the start of every stimulation artifact.

## Running it

The tools are xschem, ngspice, Magic, netgen, KLayout, Verilator with g++, Tcl and `signoff`, the project's sign-off command, which must be on PATH. The kit is found through PDK_ROOT (default /opt/pdk).

```
make sim        # draws the channel, builds the model and runs every bench once at tt
make layout     # draws every cell and the channel into build/layout/
make test       # the project's own tests, then signoff run on every configuration
make crossings  # block and channel benches at the crossings, outside sign-off
make thd        # THD against amplitude and frequency at tt and ss_cold, outside sign-off
make characteristics  # the datasheet's tables and the results above, from the last signoff run of the channel
make plots      # the datasheet's plots in doc/ (response, corner against temperature, noise density, THD, layout)
make model      # builds the real-number model's testbench (Verilator)
make artifact   # the artifact records at tt and the worst corner, outside sign-off
make records-model  # the model's long noise spectrum and the trim table, outside sign-off
```

`make sim` netlists the leaf cells, draws every cell and the channel and builds the model's testbench, then runs every bench of signoff/saitrak.toml once at one corner, four benches at a time with `signoff sim -j 2` each. `CORNER=ss_cold` picks another corner of the locked limits, and `SAMPLES=20` adds 20 fixed-seed mismatch samples to the rows that have them. It prints each bench's figures and the rows they meet or miss, and ends with one line that counts the rows met and missed and the benches that failed. A bench that exits with an error, or prints no row (no figure, for the chain bench, which has no row), counts as failed. Each bench keeps its runs and its printout (sim.log) in build/sim/BENCH/. From a fresh clone with an empty HOME, `make sim` took 2 min 26 s at tt on 8 cores with no other job running, drawing every cell and the channel first, and ended with "sim at tt: 22 rows met, 0 missed, 2 recorded with no limit, 0 of 14 benches failed".

`make test` builds the model's testbench, runs the project's tests (tests/run.tcl), then `signoff run` on signoff/saitrak.toml, on each leaf cell's configuration and on the drawn channel's (signoff/channel.toml), and ends with the pending list and the count of the project's own tests. Only a run whose last signoff line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is listed, with its reason, in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf-cell schematics and symbols; xschem/generate/ holds the scripts that type out the generated ones |
| spice/ | the hand-written channel top with the estimated loads between the cells (saitrak.spice, wires.spice), and the drawn channel's netlist for its LVS (channel.spice) |
| layout/ | Magic Tcl for each leaf cell, the channel that places them, and the few painting procedures they share |
| benches/ | ngspice decks, one per figure group, their fixture and the measurement script for figures that ngspice does not compute |
| signoff/ | the channel's sign-off configuration, one for each leaf cell, one for the drawn channel, the locked limits and the pending list |
| tests/ | tests of the project's own measurements, and of the decks that compute figures of their own, run on ideal stand-in circuits with known answers (tests/cases/ holds their inputs, tests/faults/ the planted faults) |
| doc/ | the datasheet (datasheet.rst, with characteristics.rst typed out from the sign-off run), Design review, Design failures, Chain wells and settle, Layout of the channel, Crossings, the Distortion, Artifact and Model records, and the plots |
| model/ | the real-number model of the channel (saitrak.sv), its self-checking Verilator testbench and its README |
| flow/ | make-target scripts, the crossings, records and plots configurations, and the plotting scripts |
