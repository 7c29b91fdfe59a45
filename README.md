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
```

## Results at the typical corner

Every figure below comes from `signoff run signoff/saitrak.toml` on the schematic netlists (the leaf cells as transistors, wire loads estimated in spice/wires.spice), at trim code 4 with a 2 pF load. The tt column is at 1.8 V and 27 C. The worst-corner column covers the five corners of the locked limits (tt, ss and ff at 0 and 70 C, 1.62 and 1.98 V). No layout has been extracted yet. Everything not met or not built yet is listed, with its reason, in signoff/pending.

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| Midband gain at 1 kHz | 39 to 41 dB | 39.76 dB | 39.69 dB (ff_cold) | ac |
| High-pass -3 dB corner | 150 to 450 Hz | 247.7 Hz | 204.8 to 299.3 Hz | ac |
| High-pass corner, 20 mismatch samples | 150 to 450 Hz | 213.9 to 308.0 Hz | | ac |
| Low-pass -3 dB corner | at least 8 kHz | 29.7 kHz | 28.2 kHz (ss_hot) | ac |
| Input-referred noise, 200 Hz to 10 kHz | at most 6 uVrms | 5.05 uVrms | 5.96 uVrms (ff_hot) | noise |
| THD at 1 kHz, 2 mVpp input | at most 1 % | 0.50 % | 0.66 % (ss_cold) | tran |
| Transient gain at 1 kHz | 39 to 41 dB | 39.84 dB | 39.75 dB (ff_hot) | tran |
| OTA loop phase margin | at least 55 deg | 86.8 deg | 86.4 deg (ss_hot) | loop |
| Buffer loop phase margin | at least 55 deg | 106.8 deg | 96.5 deg (ff_hot) | loop |
| Replica loop phase margin, codes 4, 0, 7 | at least 55 deg | 76.4, 81.3, 75.1 deg | 71.1 deg (ff_hot, code 7) | replica_loop |
| Supply current at 1.8 V, 27 C | at most 15 uA | 13.20 uA | 13.21 uA | supply |
| Start-up after the supply ramp | at most 10 ms | 4.99 ms | never at ss_cold and ss_hot (pending) | startup |
| OTA loop phase margin while settle is high | at least 55 deg | 22.9 deg (pending) | 4.6 deg (ff_hot) | loop |
| High-pass corner after trim (stretch) | 200 to 320 Hz | 247.7 Hz (code 4) | 242.9 Hz (ff_cold) | trim |
| Supply rejection at 1 kHz (stretch) | at least 40 dB | 82.8 dB | 81.1 dB (ff_hot) | psrr |

The same runs show what the replica bias buys. With the chain gates on one fixed voltage, chosen for 250 Hz at tt and 27 C, the corner spans 3.2 Hz (ss, 0 C) to 6.9 kHz (ff, 70 C). The replica-biased channel spans 206 to 300 Hz over the same process corners and temperatures (fixedgate bench, 37 dB crossing).

The supply current at tt divides into the OTA 10.43 uA, the mid-rail buffer 1.98 uA, the bias tree 0.70 uA and the replica bias with its reference filter 0.10 uA, each including the bias current that the tree draws from it (supply bench with an ammeter in each block's supply, run outside the project's configuration).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | input | electrode, AC coupled through C1 |
| out | output | amplified signal around 0.50 V, 2 pF load |
| vref | input | 0.50 V reference for the mid-rail buffer |
| iref | bias | 0.5 uA drawn from the pin by the chip's reference |
| trim[2:0] | static input | high-pass trim, code 4 nominal |
| settle | static input | high pulls the chain gates to vss for a fast reset |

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
| tests/ | tests of the project's own measurements (tests/cases/ holds their inputs) |
| doc/ | design review, design notes and failure notes |
| flow/ | make-target scripts |
