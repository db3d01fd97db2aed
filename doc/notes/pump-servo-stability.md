# Matching servo stability

The servo that sets nbias and the replica sink form a two-stage amplifier, with the replica sink (Nrsnk) as the second stage and Cmil as its Miller capacitor. Its loop gain was taken from an AC run on the schematic with the loop broken at the servo's replica input by a large inductor, the real bias cell, out held by a source and the steering idle. Large-signal behaviour was checked with a transient in which out steps by 20 mV and later by 60 mV with 20 ps edges.

## What was seen

After the pump currents were lowered to Ip = 33 µA and Ii = 2.0 µA, the 20 mV step on out at 0.35 V drove nbias of cp_int from 0.277 V to 0.03 V at tt, where it stayed for more than 12 ns. In a pulse transient at fast the same collapse followed the end of a 1 ns down pulse. The loop gain of cp_int at tt no longer fell below 0 dB above 100 MHz, and its phase passed −180° there. The first design, with a 3.9 µA replica, already had only 4 to 6 dB of gain margin, and at fast the same step pulled its nbias down to 0.058 V.

## Cause

There were two separate faults. The right-half-plane zero of the Miller stage lies at gm/Cmil of Nrsnk. With the replica sink carrying about as much current as one servo input device, that zero fell below crossover, so the gain flattened near 0 dB while the phase kept falling. A nulling resistor alone (20 kΩ in series with Cmil) gave a clean single-pole response, but the step still latched nbias at ground. In a large step the servo's output current exceeds the 2 µA that the replica sink carries, so the current drawn through Cmil pulls the replica node the wrong way, and the servo drives nbias to the rail until the source recharges Cmil.

## Fix

The replica of cp_int now runs at four times the pump current (7.9 µA at tt), and a resistor of about 1/gm of Nrsnk is placed in series with each Cmil (7 kΩ in cp_prop, 5 kΩ in cp_int). The values were chosen from runs at 3, 5, 7 and 10 kΩ over every corner and output level.

## Results

Loop gain on the schematic, worst over out = 0.15, 0.35 and 0.55 V:

| corner | cell | crossover (MHz) | phase margin | gain margin |
|---|---|---|---|---|
| tt | cp_prop | 24 to 40 | 89° | 34 dB |
| tt | cp_int | 24 to 42 | 89° | 32 dB |
| slow | cp_prop | 12 to 24 | 86° | 23 dB |
| slow | cp_int | 13 to 25 | 86° | 25 dB |
| fast | cp_prop | 45 to 75 | 93° | 26 dB |
| fast | cp_int | 45 to 75 | 92° | 27 dB |

In the step transients at every corner nbias moves by at most 7 mV for the 20 mV step and 22 mV for the 60 mV step, and the replica follows out with a time constant of about 4 ns at tt. Note that the servo does not follow the fine node's ripple within a cycle, because its crossover is far below the reference rate.
