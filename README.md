# Saitrak

Saitrak is a neural spike amplifier channel for wearable recording chips on SKY130 (sky130A). It is a single-ended capacitive-feedback amplifier with 40 dB of midband gain (C1 = 20 pF over C2 = 206 fF, both from one MIM unit cell) and a 250 Hz high-pass corner that holds from 0 to 70 C over a 1.62 to 1.98 V supply.

The corner is set by a pseudo-resistor chain across C2 whose gates track their own sources. A replica unit carries a set current I_F in saturation, and level shifters hold each chain pair's gate one replica Vsg below the pair's midpoint. The chain's conductance then follows I_F as Abulk I_F / 4 UT rather than a threshold voltage, and the corner follows a current that the chip sets and trims.

```
              gate1 | mid1             gate2 | mid2
        +--[pseudo_resistor]-- n --[pseudo_resistor]--+
        |                                             |
        +---------------- C2 206 fF ------------------+
        |                                             |
 in --- C1 20 pF --- x ---(-)                         |
                          ota ------------------------+--- out
 vref --> midrail_buffer -- vmid -- reference_filter -- vfilt --(+)
 iref --> bias_tree --> ota, midrail_buffer, replica_bias
 vmid, mid1, mid2, trim[2:0], settle --> replica_bias --> gate0, gate1, gate2
 settle --> settle_switch: x to vfilt, out to vmid
```

## Results at the typical corner

Every figure below comes from `signoff run signoff/saitrak.toml` on the schematic netlists (the leaf cells as transistors, wire loads estimated in spice/wires.spice), at trim code 4 with a 2 pF load. The tt column is at 1.8 V and 27 C. The worst-corner column covers the five corners of the locked limits (tt, ss and ff at 0 and 70 C, 1.62 and 1.98 V). No layout has been extracted yet. Everything not met or not built yet is listed, with its reason, in signoff/pending.

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| Midband gain at 1 kHz | 39 to 41 dB | 39.73 dB | 39.58 dB (ff_hot) | ac |
| High-pass -3 dB corner | 150 to 450 Hz | 245.5 Hz | 202.6 to 295.5 Hz | ac |
| High-pass corner, 20 mismatch samples | 150 to 450 Hz | 212.8 to 304.3 Hz | | ac |
| Low-pass -3 dB corner | at least 8 kHz | 30.0 kHz | 29.2 kHz (ss_cold) | ac |
| Input-referred noise, 200 Hz to 10 kHz | at most 6 uVrms | 4.57 uVrms | 5.28 uVrms (ff_hot) | noise |
| THD at 1 kHz, 2 mVpp input | at most 1 % | 0.49 % | 0.60 % (ss_cold) | tran |
| Transient gain at 1 kHz | 39 to 41 dB | 39.84 dB | 39.75 dB (ff_hot) | tran |
| OTA loop phase margin | at least 55 deg | 86.7 deg | 86.3 deg (ss_hot) | loop |
| Buffer loop phase margin | at least 55 deg | 106.8 deg | 96.5 deg (ff_hot) | loop |
| OTA loop gain while settle is high | at most -20 dB | -30.0 dB | -26.3 dB (ss_hot) | loop |
| Buffer loop phase margin while settle is high | at least 55 deg | 89.0 deg | 78.9 deg (ff_hot) | loop |
| Replica loop phase margin, codes 4, 0, 7 | at least 55 deg | 89.0, 90.3, 88.7 deg | 88.5 deg (ff_cold, code 7) | replica_loop |
| Supply current at 1.8 V, 27 C | at most 15 uA | 13.2 uA | 13.2 uA | supply |
| Start-up after the supply ramp | at most 10 ms | 6.99 ms | 7.99 ms (ss_hot) | startup |
| Start-up, 20 mismatch samples | at most 10 ms | 5.99 to 7.99 ms | | startup |
| High-pass corner after trim (stretch) | 200 to 320 Hz | 245.5 Hz (code 4) | 239.0 Hz (ff_cold) | trim |
| Supply rejection at 1 kHz (stretch) | at least 40 dB | 83.5 dB | 81.7 dB (ff_hot) | psrr |

The same runs show what the replica bias buys. With the chain gates on one fixed voltage, chosen for 250 Hz at tt and 27 C, the corner spans 4.8 Hz (ss, 0 C) to 7.5 kHz (ff, 70 C). The replica-biased channel spans 207 to 299 Hz over the same process corners and temperatures (fixedgate bench, 37 dB crossing).

The supply current at tt divides into the OTA 10.42 uA, the mid-rail buffer 1.98 uA, the bias tree 0.70 uA and the replica bias with its reference filter 0.10 uA, each including the bias current that the tree draws from it (supply bench with an ammeter in each block's supply, run outside the project's configuration).

## Departures from the plan

The channel follows the architecture of the plan with three changes, each found by simulation and kept in doc/failures.rst.

- While settle is high, settle_switch holds x on vfilt and out on vmid, so the OTA loop is open during the pulse and C2 is discharged. Pulling the chain gates to vss alone made the chain a few megohms from out to x, which left the OTA loop with 5 to 23 degrees of margin and locked the channel at its floor after power-up at 1.62 V. The reference filter's own settle switch is long (L of 8 um), so that the 40 pF that hang on vmid through it and the x switch do not load the buffer during the pulse.
- The replica loop crosses over at 120 to 280 Hz, below the signal band. Its devices work at picoamps and nanoamps, and with a faster loop their channel noise reached the chain gates and added 2.3 to 4.0 uVrms at the input (1.5 to 2.5 uVrms now).
- I_F0 is about 37 pA, not 27 pA. The chain bench gives 3.05 GOhm and 37.2 pA at tt, so the kit's effective factor in R = 4 UT/(k I_F) is about 0.91, not the 1.25 the plan assumed.

All simulations run with gmin of 1e-15 S. At the default of 1e-12 S, the conductance ngspice adds across every junction is several times the kit's own leakage at the picoamp nodes and shifted vfilt by about 10 mV.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | input | electrode, AC coupled through C1 |
| out | output | amplified signal around 0.50 V, 2 pF load |
| vref | input | 0.50 V reference for the mid-rail buffer |
| iref | bias | 0.5 uA drawn from the pin by the chip's reference |
| trim[2:0] | static input | high-pass trim, code 4 nominal |
| settle | static input | high holds x and out at the reference and pulls the chain gates to vss; asserted for 1 ms after power-up and over artifacts |

## Running it

The tools are xschem, ngspice, Tcl and `signoff`, the project's sign-off command, which must be on PATH. The kit is found through PDK_ROOT (default /opt/pdk).

```
make sim     # netlists the leaf cells and runs every bench once at tt
make test    # the project's own tests, then signoff run on every configuration
```

`make sim` prints each bench's figures and the rows they meet or miss. `make test` ends with the verdict of `signoff run signoff/saitrak.toml` and the count of the project's own tests. Only a run whose last signoff line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is listed, with its reason, in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf-cell schematics and symbols; xschem/generate/ holds the scripts that type out the generated ones |
| spice/ | the hand-written channel top (saitrak.spice) and estimated wire loads (wires.spice) |
| benches/ | ngspice decks, one per figure group, their fixture and the measurement script for figures that ngspice does not compute |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the project's own measurements, and of the decks that compute figures of their own, run on ideal stand-in circuits with known answers (tests/cases/ holds their inputs) |
| doc/ | design review, design notes and failure notes |
| flow/ | make-target scripts |
