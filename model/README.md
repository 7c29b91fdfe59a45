# Real-number model

model/saitrak.sv is a SystemVerilog model of one channel for the chip's own simulations. It is stepped once per rising edge of `clock`, and `in` and `out` are the pin signals around their operating points (out is inverted, about 40 dB up). Every circuit value is read at start from a parameter file named by the plusarg `+saitrak_parameters=PATH`. A missing file, a missing or unknown name, a name given twice or a value that is not a plain number stops the run with a non-zero exit.

## Equations

The model solves the node equations of x and out with the trapezoidal rule at a fixed step (module parameter STEP, 1 us by default):

```
x:   (C1 + C_x + C2') dx/dt - C2' dout/dt = C1 din/dt + (out - x)/R + i_n
out: (C2' + C_L + C_out) dout/dt - C2' dx/dt = gm (v_n - x) - gout out - (out - x)/R - i_n
```

C2' is C2 plus c_bridge, which carries what the chain, its wiring, the settle switch and the OTA add across x and out. The chain's midpoint capacitors make c_bridge negative (about -8 fF). v_n is the OTA's noise at its + input and i_n the chain's noise current. The midband gain, both corners and the noise gain (C1 + C_x + C2')/C1 follow from these two equations, and the low-pass corner is read at the frequency that the trapezoidal rule maps onto it (0.2 % under the continuous one at 26 kHz with a 1 us step).

For reference the model also states the first-order figures: (C1/C2') A0 beta/(1 + A0 beta) with A0 = gm/gout and beta = C2'/(C1 + C_x + C2'), 1/(2 pi R C2'), and beta gm / (2 pi (C_L + C_out + C2' (1 - beta))).

The OTA noise is white noise plus a 1/f part made of first-order sections two a decade from 0.1 Hz, each of equal variance, whose sum follows vn_white^2 f_flicker / f. The generator is a 64-bit linear congruential one, with Gaussian values by Box-Muller, seeded by `+saitrak_seed=N` (1 by default), so runs repeat.

## Parameters

benches/model.tcl writes the file from one block deck (benches/model_blocks.sp) at the corner and temperature of the run. The blocks share one bias tree fed from 0.5 uA as in the channel, so the replica and the OTA see the channel's own bias currents.

| Name | Unit | From |
|---|---|---|
| c1, c2 | F | input_network, ac at 1 kHz with every port on a source |
| c_bridge | F | transfer capacitance of the chain with its replica bias, reference filter and wire loads, of settle_switch and of the OTA, ac at 1 kHz |
| c_x | F | shunt capacitance at x: OTA inn, chain, settle_switch, input_network |
| c_out | F | shunt capacitance at out besides the load: OTA out, chain, settle_switch, input_network |
| c_load | F | cload in benches/fixture.spice |
| r_chain | Ohm | chain at zero bias, 2 mV step, trim code 4 |
| gm, gout | S | OTA with inp on the reference filter's vfilt, inn and out on sources, ac at 1 kHz |
| vn_white | V/rtHz | output noise current of a second OTA with every port on a source, over gm, fitted as white plus 1/f from 10 Hz to 10 kHz |
| f_flicker | Hz | the same fit |
| in_chain | A/rtHz | noise current of the chain into a held end, at 200 Hz |

## Testbench

model/saitrak_tb.sv measures the model with 1 mV tones: the gain at 1 kHz, the peak by a golden-section search, and each -3 dB corner 3 dB under the peak by bisection, as the transistor ac bench takes it. The input-referred noise over 200 Hz to 10 kHz comes from two 131 ms records with the tone off, each bin referred to the input through the measured response. Every figure is checked against the closed-form response of the same node equations (to 0.1 %, and the noise to 10 %), and the run exits non-zero if one disagrees. `make model` builds it into build/model/saitrak_tb.

```
build/model/saitrak_tb +saitrak_parameters=PATH [+measure=hp] [+saitrak_seed=N]
build/model/saitrak_tb +saitrak_parameters=PATH +spectrum=FILE +segments=8 +segment_log2=21
```

## Agreement with the transistors

The model bench (`signoff sim signoff/saitrak.toml model --corner CORNER`, ota, pseudo_resistor and replica_bias extracted, the other cells from their schematics) runs the block deck, the model and the channel's ac deck at the same corner and temperature, and prints hp_error_pct with both sides' gain and corners. `signoff run signoff/saitrak.toml` runs it at every corner at 0, 27 and 70 C for the agreement row. The figures of that run are in the datasheet, section Electrical characteristics (Model against the transistors), and the model's long noise spectrum is in the model records.
