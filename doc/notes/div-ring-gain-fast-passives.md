# Divider ring gain with fast passives at ss and 125 °C

At the `ss_fast_rc` crossing (ss, 0.665 V, 125 °C, rscale 0.85, cscale 0.90) the divider divides no input of the grid from 6.5 to 8.0 GHz at any code, at the oscillator's full swing. The `div` bench prints `gap_mhz = 1500` and no `flow_ghz` or `fhigh_ghz`, so `div_low`, `div_high` and `div_gap` are missed there. The 69 driven runs of the search all show a small output at an unrelated rate (1.9 to 8.6 GHz), and the swing of I at 7.0 GHz and trim 8 is 0.092 V against 0.29 to 0.40 V at the chosen code at the other three crossings. The figures come from `signoff sim build/crossings/weiqpll-crossings.toml div --corner ss_fast_rc` (schematic, `make crossings`).

The ring barely runs on its at this condition. Free-running runs of the div bench's deck, with header files written as signoff writes them (`build/crossings/debug/`, schematic, outside signoff), give the differential swing of I−IB between 2 and 4 ns:

| condition | trim 0 | trim 15 | stage 1 tail current |
|---|---|---|---|
| ss, 125 °C, rscale 1.15, cscale 1.10 (slow) | ±0.11 V, 4.70 GHz | ±0.11 V, 2.26 GHz | 364 µA |
| ss, 125 °C, rscale 0.85, cscale 1.10 | ±0.045 V, 5.25 GHz | ±0.03 V, does not run | 419 µA |
| ss, 125 °C, rscale 1.15, cscale 0.90 | ±0.12 V, 5.18 GHz | ±0.09 V, 2.64 GHz | 364 µA |
| ss, 125 °C, rscale 0.85, cscale 0.90 (`ss_fast_rc`) | ±0.04 V, 6.51 GHz | ±0.03 V, does not run | 419 µA |
| ss, −40 °C, slow passives (`ss_cold`) | ±0.16 V | ±0.18 V | 321 µA |
| ff, −40 °C, 0.735 V, slow passives (`ff_slow_rc`) | ±0.16 V | ±0.19 V | 320 µA |

The resistors, not the capacitors, stop the ring. The load resistors follow rscale, while the tail current from the bias cell rises only 15% when they fall by 26% from slow passives to fast, so the stage gain falls. At 125 °C on ss devices the gain is already low. The slow corner's ring swings ±0.11 V against ±0.16 V at the cold crossings, and still divides over the whole grid. With the resistors 15% low the ring drops below its oscillation threshold at the higher codes, and the tail-injected clock then has no oscillation to lock.

The pairs were then widened from 40 to 80 fins, which lifts the stage gain at this crossing from 1.41 to 2.04, and the div bench meets its rows here (Divider ring gain over corners). The figures above are from the 40-fin pairs.

The `div` bench used to stop when an end code did not run free, because its first trim guess comes from the self-oscillation at codes 0 and 15. It now prints `free_ends_stalled` (how many of the two end codes do not run free, 0 at `ff_slow_rc`, where it was first printed), leaves out the missing `fself_` figure and starts the search from code 8, so that the rows are judged by the driven runs. The characterisation of the `model` bench still needs every code's self-oscillation, so the `model` bench cannot run at this crossing.
