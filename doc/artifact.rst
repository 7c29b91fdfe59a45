.. made by flow/records.tcl (make artifact); edit the script, not this file

Artifact records
================

A disturbance at the input that drives out to a rail opens the channel's loop
and leaves x away from its operating point, and only the pseudo-resistor chain
across C2 brings it back. Settle does it at once. While settle is high, x is
tied to out and the reference filter is shorted, and when it falls the filter's
short opens first and out starts from its operating point (Chain wells and
settle). These records show what each path takes on the transistors. They gate
nothing.

Every figure was simulated by `make artifact` (flow/records.tcl, `signoff sim`
on flow/records.toml with the decks in benches/records/), with every leaf cell
from its extracted layout and the wiring between them from the estimates in
spice/wires.spice, at trim code 4 with a 2 pF load and the pins driven as in
benches/fixture.spice. The recovery time is the time after the disturbance from
which out stays within 10 mV of its operating point (out's .op value with
settle low and no input), measured by the release measure of
benches/measure.tcl. "never" means that out was still outside the band at the
end of the run.

The worst corner is the one where out takes longest to come back from a 50 mV
step without settle, because that recovery rests on the chain alone. The five
corners give 29.4 ms (tt), 37.3 ms (ss_cold), 32.7 ms (ss_hot), 25.9 ms
(ff_cold), 24.6 ms (ff_hot), so every case was run at tt and at ss_cold. The
other corners ran only that step. In the first channel ss_cold took longest,
38 ms.

Settle timing
-------------

The chip must assert settle after every power-up. With a 1 ms pulse the channel
starts 4.89 ms (tt) and 2.09 ms (ss_cold) after the supply ramp. Without it the
channel did not start within the 3 s run at any corner recorded, and out stood
at 0.326 V (tt) and 0.095 V (ss_cold) at its end.

The chip must also assert settle together with its stimulator, with the pulse
starting at the step. With a 1 ms pulse from a 50 mV step, out was back within
10 mV 1.19 us (tt) and 1.14 us (ss_cold) after the step and stayed there
through the release. After a -1 V step with the same pulse, out was back within
10 mV 7.12 us (tt) and 9.84 us (ss_cold) after the step and stayed there
through the release. Without settle a 50 mV step keeps out outside the band for
the times given above. Not run: a step of the other sign, a pulse shorter than
1 ms or later than the step, a disturbance that returns while settle is high,
and the -1 V step without settle.

Step while running
------------------

A 50 mV step with a 1 us edge reaches the input at 2 ms, with the channel at
its operating point and no tone (benches/records/step.sp). Without settle out
is driven to its floor and comes back through the chain. With settle, a 1 ms
pulse starts with the step, and out's extremes come within the first
microseconds, while the step and the settle edge are still moving. The runs
last 100 ms without settle and 20 ms with it, with a largest step of 1 us.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - Operating point of out (V)
     - 0.500
     - 0.500
   * - Recovery without settle (ms)
     - 29.4
     - 37.3
   * - Lowest out without settle (V)
     - 0.093
     - 0.097
   * - Recovery with settle (us)
     - 1.19
     - 1.14
   * - Lowest out with settle (V)
     - 0.488
     - 0.478
   * - Highest out with settle (V)
     - 0.516
     - 0.515

Stimulator artifact
-------------------

A -1 V step with a 1 us edge reaches the input at 2 ms, with the same 1 ms
settle pulse from the step (benches/records/step.sp). C1 pulls x below vss, and
out with it through the closed settle switch. The run lasts 60 ms with a
largest step of 1 us.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - Lowest x (V)
     - 0.055
     - -0.026
   * - Lowest out (V)
     - 0.082
     - 0.029
   * - Highest out (V)
     - 0.715
     - 0.722
   * - Recovery (us)
     - 7.12
     - 9.84
   * - Out at the end of the run (V)
     - 0.500
     - 0.500

Power-up
--------

The supply ramps to its corner voltage in 10 us with settle held low and no
input (benches/records/powerup.sp). The design review of the first channel
(finding R4) found out at 0.17 V after 1 s at tt, creeping up by about 50 mV/s.
The run lasts 3 s with a largest step of 1 ms. The same deck at tt over 0.2 s
with a largest step of 20 us gave out within 0.004 mV of the long run at 10,
100 and 200 ms. The start is the time after the ramp from which out stays
within 10 mV of its operating point. The start with the 1 ms pulse is the
sign-off startup bench (benches/startup.sp, measured from the end of the ramp
to the first one-period window of a 1 kHz tone after which out's mean and the
tone's gain stay within their limits), run under the same configuration.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - Out at 10 ms (V)
     - 0.003
     - 0.018
   * - Out at 100 ms (V)
     - 0.027
     - 0.031
   * - Out at 0.5 s (V)
     - 0.109
     - 0.051
   * - Out at 1 s (V)
     - 0.196
     - 0.061
   * - Out at the end of the run (V)
     - 0.326
     - 0.095
   * - Creep from 0.5 to 1 s (mV/s)
     - 175
     - 19.1
   * - Creep from 1 s to the end (mV/s)
     - 64.9
     - 16.9
   * - Start without settle (ms)
     - never
     - never
   * - Start with the 1 ms pulse (ms)
     - 4.89
     - 2.09
