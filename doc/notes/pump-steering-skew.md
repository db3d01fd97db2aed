# Steering gate skew

Each steering switch is driven by its tristate inverter, and en acts on the inverters' stacks and clamps, not on the detector signals. The two gates of a complementary pair (steer_upb and steer_up, steer_dn and steer_dnb) are built alike, so the pair keeps the alignment of the detector's outputs. The skew of a pair is taken as the time of the rising gate's mid-supply crossing minus that of the falling gate.

## What was seen

With equal stacks (4 and 8 fins on both sides in cp_prop, 1 and 2 fins in cp_int), a pulse transient on the schematic with detector sources of 20 ps edges behind 1 kΩ, aligned exactly, showed the rising gate late in every pair. The up pair of cp_prop reached +3.5 ps at out = 0.55 V at tt and +3.7 ps at slow. The skew grows with out, since the switches' gate charge depends on their source voltage.

## Fix

The PMOS stacks were made stronger than the NMOS stacks: in cp_prop 6 and 12 fins for the up pair and 5 and 10 fins for the down pair against 4 and 8, in cp_int a 4-fin (up pair) or 3-fin (down pair) PMOS enable device against 1-fin NMOS devices.

## Results

Skew of the steering gates with aligned inputs, over out = 0.15 to 0.55 V, and the output current's response, on the schematic. The delay runs from the detector input's mid-supply crossing to 50% of the pump current.

| corner | cell | up pair skew (ps) | down pair skew (ps) | delay, on and off (ps) | 10 to 90% (ps) |
|---|---|---|---|---|---|
| tt | cp_prop | −1.1 to +1.3 | −1.7 to +0.9 | 6.4 to 12.3 | 21 |
| tt | cp_int | 0.0 to +0.9 | −0.8 to +0.2 | 10.3 to 18.2 | 27 |
| slow | cp_prop | −1.5 to +0.9 | −1.7 to +0.7 | 7.0 to 15.2 | 25 |
| slow | cp_int | −0.1 to +0.8 | −0.8 to +0.2 | 12.2 to 21.7 | 31 |
| fast | cp_prop | −0.7 to +1.4 | −1.9 to +1.0 | 5.6 to 11.0 | 20 |
| fast | cp_int | +0.1 to +0.9 | −0.9 to +0.3 | 8.7 to 15.9 | 25 |

Driven by the real detector in the closed-loop enable testbench, where the detector's pairs differ by up to 1.3 ps at slow, the steering gates stay within −1.1 to +2.2 ps at every corner.
