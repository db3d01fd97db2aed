# Trim plates held at the output's common mode

The open plates of the trim bank were pulled up to vdd through 200 kΩ to 1.6 MΩ (`div-trim-open-plate.md`). With the divider's 80-fin pairs the outputs swing 0.42 V, so an open plate rose above the supply. In a nominal run at tt (8.0 GHz, trim 4, scratch replay deck described in `quad-spacing-attempts.md`, commit c1e5790) the open plates of I swung from 0.419 to 0.838 V (bit 3) and from 0.428 to 0.832 V (bit 0). Each switch then held up to 0.84 V from drain to gate while off, and the plate's mean was set by the switch's leakage against the pull-up, which differs from switch to switch under mismatch and settles with the 5.6 ns time constant.

Each pull-up now goes from the output above its capacitor to the plate instead of to vdd. The open plate sits at the output's common mode with the output's swing on it, from 0.238 to 0.643 V at bit 3 in the same run with the new design (commit 5e48a0a, but with 21 fF instead of 25 fF of fixed load on I, IB, Q and QB). The resistor lies across its capacitor, so it carries no signal current while the switch is open. With the switch closed it draws at most 2.6 µA (bit 3) from the output, which lowers the output's common mode by about 2 mV. vtail carries none of it.

## Drift after settling

The replay deck measures the spacing error over the last 16 clock cycles of a 12 ns cold run, and again over the 16 cycles that end 2 ns earlier. The difference is the drift left at that time. Mismatch was on the bias, the divider, the converters and the drivers, schematic, tt.

| design | runs | drift, rms | drift, largest |
|---|---|---|---|
| before (c1e5790), 8.0 GHz | 19 seeds | 0.035° | 0.100° |
| 5e48a0a with the plates pulled to vdd, 8.0 GHz | seeds 0 to 7 | 0.006° | 0.014° |
| 5e48a0a, 8.0 GHz | 19 seeds | 0.004° | 0.009° |
| 5e48a0a, 6.5 GHz | 19 seeds | 0.006° | 0.012° |

The plates are not what drifted. With the rest of 5e48a0a in place, pulling the plates to vdd instead of the outputs left the drift at 0.006° rms and changed no seed's spacing error by more than 0.017° (seeds 0 to 7, 500 CPU s). The drift fell with the other changes of the same commit. Among them the converters' self-bias now settles with a time constant of about 2.2 ns against 2.8 ns before (feedback resistor times coupling and gate capacitance), which may account for it, but that was not split out. The plate change is kept because it holds every off switch inside the supply, and it does not move the spacing error.

The warm starts of the quad bench read up to 0.24° low (`quad-bench-settling.md`). That bench was not rerun with this design.
