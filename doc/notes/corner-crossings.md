# Corner crossings

The specification's ranges allow combinations of process, supply, temperature and passives that the three sign-off corners do not cover. Four crossings are run once, outside CI, with the same benches and rows as the corners, on the schematic:

| crossing | process | supply | temperature | rscale | cscale |
|---|---|---|---|---|---|
| `ss_cold` | ss | 0.665 V | −40 °C | 1.15 | 1.10 |
| `ff_hot` | ff | 0.665 V | 125 °C | 0.85 | 0.90 |
| `ss_fast_rc` | ss | 0.665 V | 125 °C | 0.85 | 0.90 |
| `ff_slow_rc` | ff | 0.735 V | −40 °C | 1.15 | 1.10 |

Every crossing carries cwire 0.15f, avt_mv_um 1.2 and mismatch_seeds 20, as the limits file gives for the corners.

## Running them

`make crossings` runs `python3 -m pllsim.crossings build/crossings/weiqpll-crossings.toml`, which writes a configuration from `signoff/weiqpll.toml` and its limits with the four crossings as its only corners, and checks it with `signoff validate`. Rows held to named corners and the planted faults are left out, because neither applies at a crossing. The target then runs each bench at each crossing, one at a time and held to two processors:

    taskset -c 0,1 signoff sim build/crossings/weiqpll-crossings.toml BENCH --corner CROSSING --out build/crossings/BENCH.CROSSING

The printed figures go to `build/crossings/BENCH.CROSSING.log`, and each run keeps its decks, logs and `command.log` (every figure, CPU seconds included) in a folder of its own. Because `signoff sim` accepts the generated configuration, no header or cells file has to be written separately. The benches run in the order `vco`, `div`, `pfdcp`, `quad`, `model`. `make crossing-loop CROSSING=C` runs the `loop` bench at one crossing with the same command. It needs `tests/cases/params_C.txt` from the `model` bench at that crossing, which is kept for each of the four.

The four `vco` runs, the `div` run at `ff_hot` and the first `div` runs at `ss_cold` and `ss_fast_rc` were made with an earlier form of the target that had no `--out`, so each run folder was emptied by the next run. Their printed figures were saved, and the output of the `div` runs was copied out while they ran, but the CPU seconds of the `vco` runs at `ss_cold`, `ff_hot` and `ss_fast_rc` were lost. Their wall time is given instead (the bench runs two ngspice runs at once, about two CPU seconds a wall second at `ff_slow_rc`).

## Detector, pumps and model with C_int at 1.0 pF

With C_int lowered from 1.5 to 1.0 pF (`cold-start-closing-phase.md`) the `pfdcp` and `model` benches ran again at the four crossings, on the tree of db97f95, with the `model` bench's sweep of the closing phase (row `lock_time_sweep`). Each run was `signoff sim build/crossings/weiqpll-crossings.toml BENCH --corner CROSSING` on the schematic, up to three runs at a time on eight processors, and the `model` rows come from the model fitted to block simulations at the crossing. The jitter is an estimate from simulated sensitivities and device noise, and reads low (below). The `vco`, `div` and `quad` benches carry no loop filter, so their runs below stand.

| figure | limit | ss_cold | ff_hot | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|---|
| `dead_zone_ps` (`pfdcp_dead_zone`) | ≤ 2.5 | 0 | 0 | 0 | 0 |
| `mismatch_pct` (`pfdcp_mismatch`) | ≤ 5 | 1.41 | 2.34 | 1.60 | 2.56 |
| `spur_dbc` (`spur`, stretch) | ≤ −35 | −102.8 | −76.2 | −70.2 | −87.3 |
| `pfdcp` CPU seconds | | 368 | 336 | 379 | 396 |
| `bw_min_mhz` (`bandwidth_low`) | ≥ 7 | 7.95 | 7.29 | 8.85 | **6.67** |
| `bw_max_mhz` (`bandwidth_high`) | ≤ 13 | 12.30 | 10.42 | **15.85** | 8.51 |
| `peaking_db` (`peaking`) | ≤ 1.5 | 0.683 | 1.104 | 0.910 | 0.763 |
| `lock_us` (`lock_time`) | ≤ 3.0 | 2.268 | 1.460 | 1.748 | 2.272 |
| `lock_sweep_us` (`lock_time_sweep`) | ≤ 3.0 | 2.364 | 1.700 | 1.848 | 2.284 |
| `lock_sweep_us_n26`, `_n28`, `_n30`, `_n32` | | 2.260, 2.260, 2.188, 2.364 | 1.468, 1.472, 1.484, 1.700 | 1.836, 1.796, 1.848, 1.844 | 2.272, 2.212, 2.284, 1.896 |
| `flag_us` | | 2.774 | 2.438 | 2.774 | 2.774 |
| `jitter_ps` (`jitter`) | ≤ 4.0 | 3.25 (N 30) | 3.55 (N 28) | 3.12 (N 28) | 2.71 (N 30) |
| oscillator, bias and pump shares at that N | | 2.49, 1.84, 0.93 ps | 3.01, 1.56, 1.00 ps | 2.32, 1.65, 1.18 ps | 2.28, 1.26, 0.72 ps |
| `model` CPU seconds (characterisation, noise, whole) | | 511, 483, 1159 | 523, 506, 1202 | 584, 437, 1238 | 632, 546, 1343 |

Every `pfdcp` row is met at every crossing, with figures within 0.2 dB and 0.01 points of the 1.5 pF runs below. So are peaking, lock time, the sweep and jitter. At 1.5 pF the same sweep read 3.016 µs at `ss_cold` (N = 32, `vco_scale` 0.998, `osc_start` 35, bench of c0b9a0c), the one miss of `lock_time_sweep`. The faster integral path raises every bandwidth by 2 to 6%, so `ff_hot` now meets `bandwidth_low` (7.29 against 6.90 MHz) and `ff_slow_rc` misses it by less (6.67 against 6.43 MHz), while `ss_fast_rc` misses `bandwidth_high` by more (15.85 against 15.24 MHz, 4.0% higher, multiplier 26, coarse 0.2 V). The parameter files of these runs are `tests/cases/params_CROSSING.txt`.

The `loop` bench ran again at `ff_slow_rc` on db97f95 with those parameters (`make crossing-loop CROSSING=ff_slow_rc CROSSING_CPUS=6,7`, schematic, beside a `.ci/run`). It chose band 6 and trim 4 as before, and its settling run locked and settled 0.744 µs after the first reference edge, against 1.148 µs with 1.5 pF, with coarse at 0.335 V. The ten transistor cycles counted 14 clocks a feedback period and corrected the right way (first error −100.04 ps, last 23.80 ps), and corrected at 0.1652 a cycle against the model's 0.1452, so `model_agreement` reads 13.8% (14.3% before). The power was 7.93 mW, and the run took 4501 CPU seconds.

## Every bench on the design of ff4703e

The `vco`, `pfdcp` and `model` benches ran at the four crossings on ff4703e, the design with the bias core of 1008 nm devices and the calibration rule of R34, whose decks are those of cd0a60e. The `div` and `quad` rows are the runs of cd0a60e below (same decks, schematic). Each run was

    signoff sim build/crossings/weiqpll-crossings.toml BENCH --corner CROSSING --out build/crossings/BENCH.CROSSING

on the schematic, three runs at a time beside a doubled-wire-load sweep, so the CPU seconds read high and the wall time does not belong to the bench alone. The `model` rows come from the model fitted to block simulations at the crossing, and the jitter is an estimate from simulated sensitivities and device noise.

| figure | limit | ss_cold | ff_hot | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|---|
| `fmin_ghz` (`vco_low`) | ≤ 6.5 | 2.95 | 5.08 | 3.23 | 5.07 |
| `fmax_ghz` (`vco_high`) | ≥ 8.0 | 9.08 | 11.90 | 9.24 | 12.95 |
| `overlap_min_pct` (`band_overlap`) | ≥ 25 | 53.4 | 62.5 | 73.1 | 41.4 |
| `fvmid_high_ghz` (`vco_vmid_high`) | ≥ 8.0 | 8.51 | 11.11 | 8.35 | 12.25 |
| `fvmid_low_ghz` (`vco_vmid_low`) | ≤ 6.5 | 3.36 | 5.60 | 3.79 | 5.48 |
| `vco` CPU seconds | | 346 | 342 | 308 | 357 |
| `div`, every row (cd0a60e) | | met | met | met | met |
| `dead_zone_ps` (`pfdcp_dead_zone`) | ≤ 2.5 | 0 | 0 | 0 | 0 |
| `mismatch_pct` (`pfdcp_mismatch`) | ≤ 5 | 1.41 | 2.34 | 1.60 | 2.56 |
| `spur_dbc` (`spur`, stretch) | ≤ −35 | −102.9 | −76.2 | −70.2 | −87.2 |
| `reset_ps`, `prop_slope_ua` | | 96.9, 26.9 | 90.5, 43.4 | 121.0, 37.0 | 65.8, 32.8 |
| `pfdcp` CPU seconds | | 362 | 340 | 335 | 311 |
| `quad`, spacing (cd0a60e) | ≤ 3.0° | 2.15° | 1.74° | 2.20° | **3.30°** |
| `bw_min_mhz` (`bandwidth_low`) | ≥ 7 | 7.79 | **6.90** | 8.44 | **6.43** |
| `bw_max_mhz` (`bandwidth_high`) | ≤ 13 | 11.87 | 9.93 | **15.24** | 8.18 |
| `peaking_db` (`peaking`) | ≤ 1.5 | 0.48 | 0.79 | 0.65 | 0.54 |
| `lock_us` (`lock_time`) | ≤ 3.0 | 2.616 | 1.652 | 2.008 | 2.620 |
| `lock_us_n26`, `_n28`, `_n30`, `_n32` | | 2.616, 2.188, 2.536, 1.744 | 1.356, 1.196, 1.244, 1.652 | 2.008, 1.444, 1.608, 1.988 | 1.972, 2.620, 2.324, 2.340 |
| `jitter_ps` (`jitter`) | ≤ 4.0 | 3.25 (N 30) | 3.53 (N 28) | 3.10 (N 30) | 2.71 (N 30) |
| oscillator, bias and pump shares at that N | | 2.51, 1.85, 0.88 ps | 3.01, 1.56, 0.93 ps | 2.34, 1.62, 1.12 ps | 2.29, 1.26, 0.68 ps |
| Ip up and down | | 26.9, 27.3 µA | 38.0, 38.9 µA | 34.2, 34.7 µA | 31.7, 32.5 µA |
| `model` CPU seconds (characterisation, noise, whole) | | 489, 485, 1044 | 479, 473, 1013 | 515, 450, 1071 | 526, 489, 1077 |
| `loop`: `locked` (`lock_corners`), `model_err_pct` (`model_agreement`, ≤ 20) | | not run | not run | not run | 1, 14.3 |
| `loop` CPU seconds | | | | | 3931 |

Every `vco`, `div` and `pfdcp` row is met at every crossing, and so are peaking and lock time. The least `vco` margins are 0.35 GHz for `vco_vmid_high` at `ss_fast_rc` and 16.4 points of overlap at `ff_slow_rc`. The lock time reaches 2.62 µs at `ff_slow_rc` (multiplier 28).

The `loop` bench ran at `ff_slow_rc`, where the model's bandwidth margin is least (6.43 MHz), with `make crossing-loop CROSSING=ff_slow_rc CROSSING_CPUS=0-7` on ff4703e, on the parameters its `model` run fitted there (`tests/cases/params_ff_slow_rc.txt`, fitted again for this run). It chose band 6 and trim 4 (window 0 to 10 at 7.0 GHz), and its settling run locked, settled 1.148 µs after the first reference edge with coarse at 0.335 V. The probe's first run of 57 ns gave the step's edge at 46.02 ns, so it ran again to 91 ns. The ten transistor cycles counted 14 clocks a feedback period and corrected the right way (first error −100.06 ps, last 28.81 ps) with a free drift of +7.67 ps a period, and the power was 7.93 mW. They corrected at 0.1616 a cycle against the model's 0.1414, 14.3% apart, so `model_agreement` is met there, against 28.2% before the long bias core.

The bandwidth misses are those of b3d3fa9 and barely moved with the long core: `bandwidth_low` 6.90 MHz at `ff_hot` (multiplier 32, coarse 0.5 V), 6.43 MHz at `ff_slow_rc` (multiplier 28, coarse 0.5 V), and `bandwidth_high` 15.24 MHz at `ss_fast_rc` (multiplier 26, coarse 0.2 V). They follow Kf against the resistor scale and Ip at `ff_hot`, as traced below, and need a retune of Ip or R_p that is not made in this design. At `ss_fast_rc` the feedback path run found trim 0 not dividing to the run's end and took trim 12, as the bench does.

The jitter row is met at every crossing with the budget of this design, whose bias share at `ss_cold` reads 1.85 ps at multiplier 30 against 4.17 ps at multiplier 28 on b3d3fa9. That budget reads vbn's white level at its 100 MHz point, and the long core puts vbn's pole near 20 to 30 MHz, so these figures read low. With vbn's spectrum taken as simulated, the `model` bench of 6130f98 read 3.73 ps at tt and 3.96 ps at slow against 2.81 and 3.64 ps (schematic characterisation and model), and the crossings were not run with it.

## Earlier runs: oscillator, divider, pumps and quadrature on b3d3fa9

Schematic, `signoff sim build/crossings/weiqpll-crossings.toml BENCH --corner CROSSING` with the benches of b3d3fa9, one run at a time on three processors, except `pfdcp` at `ff_slow_rc`, which was run again with the step retry of 5c00454, and `quad` at `ss_cold` and `ff_slow_rc`, which were run again with the mends of 3be5715 and 1e80cbb (below). The `quad` runs started three seeded runs at a time instead of four, which changes no figure. These runs replace the `vco` and `div` tables of earlier forms of the design, whose divider had 40-fin pairs.

| figure | limit | ss_cold | ff_hot | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|---|
| `fmin_ghz` (`vco_low`) | ≤ 6.5 | 2.93 | 5.11 | 3.22 | 5.11 |
| `fmax_ghz` (`vco_high`) | ≥ 8.0 | 9.07 | 12.10 | 9.29 | 13.10 |
| `overlap_min_pct` (`band_overlap`) | ≥ 25 | 53.4 | 62.0 | 73.2 | 40.4 |
| `fvmid_high_ghz` (`vco_vmid_high`) | ≥ 8.0 | 8.51 | 11.29 | 8.38 | 12.40 |
| `fvmid_low_ghz` (`vco_vmid_low`) | ≤ 6.5 | 3.34 | 5.64 | 3.79 | 5.52 |
| `vco` CPU seconds | | 500 | 488 | 459 | 593 |
| `flow_ghz` (`div_low`) | ≤ 6.5 | 2.50 | 5.40 | 5.65 | 2.50 |
| `fhigh_ghz` (`div_high`) | ≥ 8.0 | 12.15 | 14.15 | 13.30 | 11.70 |
| `gap_mhz` (`div_gap`) | ≤ 0 | 0 | 0 | 0 | 0 |
| `div` CPU seconds | | 675 | 655 | 721 | 723 |
| `dead_zone_ps` (`pfdcp_dead_zone`) | ≤ 2.5 | 0 | 0 | 0 | 0 |
| `mismatch_pct` (`pfdcp_mismatch`) | ≤ 5 | 1.41 | 2.34 | 1.60 | 2.56 |
| `spur_dbc` (`spur`, stretch) | ≤ −35 | −86.9 | −75.6 | −69.1 | −87.2 |
| `pfdcp` CPU seconds | | 306 | 277 | 269 | 499 |
| `spacing_err_deg` (`quad_spacing`) | ≤ 3.0 | **4.33** | 2.24 | 2.25 | **3.26** |
| `duty_min_pct`, `duty_max_pct` | 47 to 53 | 47.66, 50.25 | 50.01, 51.63 | 49.88, 51.37 | 50.03, **56.96** |
| `undivided_runs` (`quad_undivided`) | 0 | **6** | 0 | 0 | **17** |
| `unreached_runs` (`quad_unreached`) | 0 | **2** | not printed | not printed | 0 |
| `quad` CPU seconds | | 1167 | 755 | 852 | 1190 |

The `vco` and `div` rows are met at every crossing. The least margins are 0.38 GHz for `vco_vmid_high` at `ss_fast_rc` and 15.4 points of overlap at `ff_slow_rc`, and the divider's window reaches from 5.65 GHz at `ss_fast_rc` to 11.70 GHz at `ff_slow_rc`. `quad_spacing` is met at `ff_hot` and `ss_fast_rc`, where the 1.5° stretch row is missed. The `quad` runs of b3d3fa9 at `ff_hot` and `ss_fast_rc` had no `unreached_runs` figure, but that bench stopped on any seed it could not retune, so none was short there.

The `pfdcp` bench of b3d3fa9 stopped at `ff_slow_rc` in its lock run (detector and pumps at the static offset, with the oscillator as the filter's load) on "timestep too small" at 17.987 ns, with the 2 ps step limit. The same deck run alone at a 1 ps limit finished in 257 CPU seconds. Since 5c00454 the bench runs a detector or lock run that stops on a step too small under 2 ps once more at 1 ps (`pfdcp.simulate_detector`, through `characterise.simulate_stepped`, which the oscillator and feedback path runs of the `model` bench already use). A stop at 1 ps, or any other failure, still fails the bench. The retry logs one line that names the run and the step, `pfdcp_lock: step too small under a 2 ps limit, run again at the deck's own`, since the message of ngspice quotes the time with " = ". `cpu_seconds` always counted a stopped run, and since 5c00454 the figure of the run itself (`transfer_cpu_seconds`, `lock_cpu_seconds`) counts it too, as do the figures of every other run through `simulate_stepped` (`ngspice.SimulationError.cpu_seconds`). A deck that runs through under 2 ps is the same deck as before: its tran line reads `tran 1p 4.9e-08 0 2e-12 uic` where it read `tran 1p 4.900000e-08 0 2p uic`.

Run again with 5c00454 as

    taskset -c 4,5 signoff sim build/crossings/weiqpll-crossings.toml pfdcp --corner ff_slow_rc --out build/pfdcp-ff_slow_rc

on the schematic, the lock run stopped under 2 ps and ran through at 1 ps, and the bench met its three rows: mismatch 2.56% (the proportional pump at vmid, 31.66 µA up against 32.48 µA down), dead zone 0 and spur −87.2 dBc at harmonic 1 (−86.3 dBc the period before) on band 8 at 7.924 GHz, with the phase held at +3.03 ps. The lock runs took 327 CPU seconds together and the bench 499. To show the corners unchanged, `taskset -c 2,3 signoff sim signoff/weiqpll.toml pfdcp --corner fast --out build/pfdcp-fast` with 5c00454 ran through under 2 ps without a retry and gave mismatch 2.87%, dead zone 0 and spur −71.45 dBc, as the CI of b3d3fa9 (2.87%, 0, −71.4 dBc), in 330 CPU seconds.

The `quad` bench of b3d3fa9 stopped at `ss_cold` and at `ff_slow_rc`. At `ss_cold` 8 of its 40 seeded runs did not simulate. Seeds 12, 16 and 19 stopped at the first time point of their band runs, and seed 9's 6.5 GHz replay failed its operating point, each naming the bias enable node `en`. At `ff_slow_rc` seed 10's 6.5 GHz replay failed its check (two ckb falls in the replay's last two periods against none in the recorded period). The first is a failed operating point of the seed's bias cell at −40 °C, and such a deck now starts from the seed's bias cell settled alone. The second came from a recorded crossing that fell just outside the recorded period, and recorded crossings are now taken round the period (`quad-bench-stops.md`). Run again as

    signoff sim build/crossings/weiqpll-crossings.toml quad --corner CROSSING --out build/quad-CROSSING

with the bench of 1e80cbb at `ss_cold` and of 3be5715 at `ff_slow_rc` (schematic), every seeded run simulated. At `ss_cold` the worst pair is 4.33° (seed 13, 8.0 GHz), six runs do not divide at the nominal code (seeds 12, 16, 18 and 19 at 6.5 GHz, 18 and 19 at 8.0 GHz), and seeds 12 and 16 cannot reach 8.0 GHz in band 15 at coarse 0.5 V (7.822 and 7.949 GHz), which the project row `quad_unreached` counts. At `ff_slow_rc` the worst pair is 3.26° (seed 3, 6.5 GHz), the duty reaches 56.96% and 17 runs do not divide. `quad_spacing`, `duty_high`, `quad_undivided` and `quad_unreached` miss there, by the same mechanism as at fast (the bias cell's mismatch, `quad-spacing-attempts.md`), and stand in the open list.

The `loop` bench ran at `ff_slow_rc`, where the model leaves the least margin (least bandwidth 6.42 MHz and the latest start of division, lock 2.94 µs in the run of 7f6b0e4 below), with `make crossing-loop CROSSING=ff_slow_rc CROSSING_CPUS=6,7`, that is `taskset -c 6,7 signoff sim build/crossings/weiqpll-crossings.toml loop --corner ff_slow_rc --out build/crossings/loop.ff_slow_rc`, at 63ba84d (the analog design of e2180ba), on the schematic, with the model on `tests/cases/params_ff_slow_rc.txt`. That file was fitted for this run by `taskset -c 6,7 signoff sim build/crossings/weiqpll-crossings.toml model --corner ff_slow_rc --out build/model-ff_slow_rc` at e2180ba in 996 CPU seconds (least bandwidth 6.415 MHz, lock 2.652 µs with the logic of e2180ba, jitter 4.167 ps). The bench took 3413 CPU seconds and 42.4 minutes, on cores that other runs shared for part of the time, so the wall time does not belong to the bench alone. It chose band 6 and trim 5. `locked` is 1, and `lock_corners` is met. `model_err_pct` is 28.23%, so `model_agreement` (at most 20%) is missed. The transistors corrected at a rate of 0.1916 a cycle and the model at 0.1495, with 10.01 ps as the largest difference. The settling run stopped on a step too small at 4 ps and ran again at 3 ps. It settled at 1.24 µs and ended at 1.44 µs, with `settle_error_ps` 9.87, first error −100.03 ps, coarse 0.3223 V and fine 0.3601 V, in 1206 CPU seconds. The ten cycles counted 14 clocks a feedback period and corrected the right way (first error −100.06 ps, last 8.38 ps, fine step −19.59 mV, correction 45.63 ps). The free-running drift was +2.67 ps a period over the ten cycles and −2.82 ps before the step, with a bend of 4.41 ps. The pumps turned on at 17.30 ns, and the power was 8.156 mW. `cycles_cpu_seconds` is 1862.6, for both probe runs and the ten cycles.

An earlier run there, on parameters from an earlier `model` run at that crossing, stopped after 20.8 minutes without a figure, although its settling run had settled. Its 57 ns probe with the pumps off put the step's edge at 18.30 ns, and the tenth feedback period after that edge ends near 58.3 ns, after the probe. The probe now runs until ten feedback periods follow the step's edge (`probe_for_cycles` in `bench/loop.py`). The first run still stops at 57 ns. When the first checkpoint that gives an edge leaves no room for ten periods before the stop, even if each were 2% short, that run is cut short and the probe is run again to one period past the tenth, rounded up to the next nanosecond. A probe whose whole record gives no edge is run again to the limit. The probe runs at most three times and to at most 20 reference periods (80 ns), and past that the bench fails with a message that names the edge. At tt, slow and fast the edge comes by 16 ns (Early start of the ten cycles in `loop-bench-cost.md`), and a cut needs an edge after 17.8 ns, so their probe stops at 57 ns as before. At `ff_slow_rc` the first deciding checkpoint, at 20 ns, gave the edge at 18.30 ns, so the probe was cut there and run again to 63 ns. The ten cycles, started at that checkpoint, stood on the same edge, which the longer probe gave as well. The bench was not run at the other crossings.

## Earlier runs: blocks and loop model (`model` bench) before the long bias core

The `model` bench characterises the bias cell, detector and flop, pumps, filter, feedback divider and prescaler, oscillator and divider on the schematic at the crossing, fits the model to them and runs the loop rows on the model. Each run below was made with

    taskset -c 6,7 signoff sim build/crossings/weiqpll-crossings.toml model --corner CROSSING --out build/crossings/model.CROSSING

one crossing at a time, on the analog design and benches of the commit given in the table. The `ss_cold` run was made again with the kick analysis mended (8796228, below) as

    taskset -c 6,7 signoff sim build/crossings/weiqpll-crossings.toml model --corner ss_cold --out build/model-ss_cold

on the analog design of b3d3fa9, with the feedback path judge of Feedback path start-up at ff and −40 °C with slow passives and the control logic of the present tree. Commits 7f6b0e4 and 923ec33 differ only in a comment. Lock times are the model's cold starts with the control logic's RTL. Jitter is an estimate from simulated sensitivities and device noise.

| figure | limit | ss_cold | ff_hot | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|---|
| `bw_min_mhz` (`bandwidth_low`) | ≥ 7 | 8.22 | **6.96** | 8.60 | **6.42** |
| `bw_max_mhz` (`bandwidth_high`) | ≤ 13 | 12.44 | 9.93 | **15.54** | 8.15 |
| `peaking_db` (`peaking`) | ≤ 1.5 | 0.45 | 0.78 | 0.64 | 0.54 |
| `lock_us` (`lock_time`) | ≤ 3.0 | 2.528 | 1.872 | 2.120 | 2.652 |
| `lock_us_n26`, `_n28`, `_n30`, `_n32` | | 1.516, 2.024, 2.528, 2.336 | 1.840, 1.732, 1.872, 1.584 | 2.024, 1.580, 2.096, 2.120 | 2.652, 2.644, 2.300, 2.092 |
| `flag_us` (lock flag, no row) | | 2.774 | 2.842 | 2.858 | 2.774 |
| `jitter_ps` (`jitter`) | ≤ 4.0 | **5.20** | **4.07** | 3.69 | **4.17** |
| jitter at multipliers 26, 28, 30, 32 | | 5.13, 5.20, 5.15, 4.79 ps | 4.07, 4.00, 4.00, 3.95 ps | 3.69, 3.67, 3.65, 3.32 ps | 4.00, 3.97, 4.17, 3.81 ps |
| band and trim calibrated at 26, 28, 30, 32 | | 12/5, 13/3, 14/1, 15/0 | 4/7, 6/7, 7/7, 9/7 | 11/11, 13/7, 14/7, 15/5 | 4/5, 6/2, 7/1, 8/0 |
| vmid, bias settling | | 0.334 V, 24.0 ns | 0.339 V, 12.2 ns | 0.344 V, 20.4 ns | 0.361 V, 10.4 ns |
| Ip up and down | | 26.9, 27.3 µA | 38.0, 38.9 µA | 34.2, 34.7 µA | 31.7, 32.5 µA |
| Ii up and down | | 1.339, 1.340 µA | 1.924, 1.932 µA | 1.797, 1.803 µA | 1.548, 1.552 µA |
| pump compliance | | 0.078 to 0.608 V | 0.090 to 0.551 V | 0.100 to 0.560 V | 0.05 to 0.65 V (the measured range) |
| detector reset | | 97 ps | 92 ps | 121 ps | 67 ps |
| ck to fb, ck to vdiv (trim 0) | | 75.7, 185.7 ps | 56.7, 171.0 ps | 78.4, 197.0 ps | 55.4, 152.5 ps |
| divider self-oscillation, trim 0 and 15 | | 4.47, 2.02 GHz | 5.67, 2.95 GHz | 7.27, 3.01 GHz | 3.86, 1.81 GHz |
| CPU seconds (characterisation, noise, whole) | | 464, 495, 1025 | 461, 402, 914 | 444, 379, 872 | 485, 443, 996 |
| commit | | 8796228 | 923ec33 | 923ec33 | e2180ba (loop rows), 7f6b0e4 (block rows) |

The lock time is met at every crossing. The `ff_slow_rc` column's loop rows come from the run of e2180ba that fitted `tests/cases/params_ff_slow_rc.txt` (above), with the present control logic. Its block rows are those of the run of 7f6b0e4, whose loop rows gave 2.940 µs (multiplier 28) with the logic of 1062e49. The longest lock time with the present logic is 2.652 µs at `ff_slow_rc` (multiplier 26). The runs at `ff_hot` and `ss_fast_rc` had the logic of 1062e49. The shorter search and calibration of 2217229, run in the model on the same four parameter files, gave 2.528, 1.648, 2.044 and 2.652 µs at `ss_cold`, `ff_hot`, `ss_fast_rc` and `ff_slow_rc`, and 2.892 µs at worst when the oscillator scale was also swept from 0.998 to 1.002 (Cold start time). The run at `ss_cold` of 8796228 has that logic and gives the same 2.528 µs (multiplier 30), against 2.748 µs with the logic of 1062e49. Its block figures (bias, pumps, detector, feedback path, divider, calibrated band and trim) are those of the run of 1062e49.

Six figures miss. At `ss_cold` the jitter is 5.20 ps (multiplier 28), and the four multipliers read 4.79 to 5.20 ps. The bias cell's noise on vbn is the largest share (4.17 ps at multiplier 28) and the oscillator's the next (2.97 ps).

The run of 1062e49 printed 54.74 ps at multiplier 28. Read from that run's stored simulations, 54.57 ps of it was the oscillator's share, from a sensitivity of 17.8 ps/fC against 0.09 to 0.23 ps/fC elsewhere. A 1 fC kick into ckb at 3.799 ns fell on ckb's falling crossing and pushed it back over the mid-level for about a picosecond, and the kick analysis of `pllsim/noise.py` counted that glitch as an edge, so the ck kick before it read a half-period step. The figure was a fault of the measurement, not of the oscillator. The run of 8796228 shows the glitch in its kicked record (`noise/osc_kicks_m28.dat`): ckb falls at 3.7974 ns, rises at 3.7985 ns and falls again at 3.7995 ns, 1.1 and 1.0 ps apart, under the kick whose pulse peaks at 3.7986 ns. Every other pair of neighbouring crossings of ck or ckb in the four kicked runs at `ss_cold`, and in those at tt, is at least 0.48 of a period apart. Since 8796228 `analyse_kicks` therefore drops two neighbouring crossings of one node that are closer than a tenth of a period (`GLITCH_SHARE`, 14.3 ps at multiplier 28) before the kick fit, taken in pairs from the earliest, so that of an odd run of close crossings the last one stays (`without_glitches`). A crossing that has no such neighbour is neither dropped nor moved, and each dropped glitch is logged with its node and time. At `ss_cold` it dropped the fall at 3.7974 ns and the rise at 3.7985 ns on ckb and nothing else. The ck kick at 3.4246 ns then reads 0.66 ps/fC and the ckb kick at 3.7986 ns 0.89 ps/fC, the oscillator's share at multiplier 28 is 2.97 ps, and multipliers 26, 30 and 32 read 5.13, 5.15 and 4.79 ps as before. The unit tests build a ring record with a known step at each of six kicks and a 1 ps glitch on ckb under the fourth. The steps are those of the same record without the glitch (counted as an edge, the glitch moves the step before it from 0.30 to 35.9 ps), a clean record gives the same crossings as before, and a garbled or empty record fails. At `ff_hot` the least bandwidth is 6.96 MHz (multiplier 32, coarse 0.5 V) and the jitter 4.07 ps (multiplier 26). At `ss_fast_rc` the largest bandwidth is 15.54 MHz (multiplier 26, coarse 0.2 V). At `ff_slow_rc` the least bandwidth is 6.42 MHz (multiplier 28, coarse 0.5 V) and the jitter 4.17 ps (multiplier 30). The loop gain goes as Kf·Ip·R_p, and Ip·R_p stays between 1.24 and 1.53 V at every corner and crossing, read from the parameter files. Against the fast corner, Kf is 15% lower at `ff_slow_rc` (0.651 against 0.770 GHz/V), and at `ff_hot` Kf is unchanged while Ip is 10% lower (38.4 against 42.7 µA). Against slow, Kf is 33% higher at `ss_fast_rc` (1.256 against 0.946 GHz/V). Kf moves against the resistor scale, so a pump current that follows the fine control's resistor would cancel most of it. That is not designed. At `ss_fast_rc` the self-oscillation is not monotonic in the trim (code 4 at 7.68 GHz above code 0 at 7.27 GHz, code 7 at 5.43 GHz above code 6 at 5.29 GHz), as in a stopped run on an earlier form of the design. No row judges it.

The feedback path run used to judge division from 1.5 ns. At `ff_slow_rc` the divider divides only from 1.880 ns at trim 0 and 2.164 ns at trim 1, so that check failed at both codes and the bench stopped before its loop rows. Division is now judged from the divider's first edge that holds two ck periods to the end of the run (Feedback path start-up at ff and −40 °C with slow passives). Trim 0 then serves as at the corners. At `ss_fast_rc` the divider divides from 2.262 ns. The former judge passed there as well but also took the fb edge at 1.52 ns, which gives 78.5 ps against 78.4 ps from the later edge alone. At `ss_cold` and `ff_hot` the divider divides from 0.633 and 1.469 ns, and the figures are the same under either judge.

The runs in this section replace those of an earlier form of the design, which gave 3.08 µs at `ff_slow_rc` and had no `ss_fast_rc` run to its end.

## Divider and quadrature with the long bias core

The bias core of 1008 nm devices (`bias-core-mismatch.md`) and the matched oscillator dummy loads (`vco-dummy-tail.md`) change what the `div` and `quad` benches see, so both ran again at the four crossings on the design of 30eeef5, with the three-frequency `quad` bench (`make crossings` targets `build/crossings/div.CROSSING.log` and `build/crossings/quad.CROSSING.log` with `CROSSING_CPUS=0-7`, schematic, eight runs at once with other runs on the machine, so the CPU seconds read high).

| figure | limit | ss_cold | ff_hot | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|---|
| `flow_ghz` (`div_low`) | ≤ 6.5 | 2.50 | 5.05 | 5.60 | 2.50 |
| `fhigh_ghz` (`div_high`) | ≥ 8.0 | 12.20 | 14.15 | 13.20 | 11.75 |
| `gap_mhz` (`div_gap`) | ≤ 0 | 0 | 0 | 0 | 0 |
| `div` CPU seconds | | 445 | 419 | 554 | 514 |
| `spacing_err_deg` (`quad_spacing`) | ≤ 3.0 | 2.15 | 1.86 | 2.20 | **3.30** |
| `spacing_rms_deg` | | 0.72 | 0.69 | 0.80 | 1.14 |
| `duty_min_pct` (`duty_low`) | ≥ 47 | 49.31 | 49.97 | 49.71 | 49.97 |
| `duty_max_pct` (`duty_high`) | ≤ 53 | 50.17 | 51.52 | 51.62 | 51.24 |
| `undivided_runs` (`quad_undivided`) | 0 | 0 | 0 | 0 | 0 |
| `unreached_runs` (`quad_unreached`) | 0 | 0 | 0 | 0 | 0 |
| `tail_sigma_pct` | | 1.18 | 0.76 | 0.59 | 1.15 |
| `quad` CPU seconds | | 1813 | 1144 | 1262 | 1568 |

2.50 GHz is the lower bound of the `div` search. Every seed divides at every crossing, against 6 and 17 undivided runs at `ss_cold` and `ff_slow_rc` on b3d3fa9, and the two seeds that could not reach 8.0 GHz at `ss_cold` now reach it. The spacing row misses at `ff_slow_rc` only, with seed 15 at 8.0 GHz (clk180 to clk270), the seed and pair of the fast corner's miss. It stands with `quad_spacing` in `signoff/pending`. The `vco`, `pfdcp` and `model` benches were not rerun at the crossings on this design, so their tables above are those of b3d3fa9.

## Divider and quadrature with the calibration rule of cd0a60e

Where both ends of the trim range divide, calibration now takes code 9 instead of the centre code 7 (`quad-spacing-attempts.md`, attempt 5). The `div` and `quad` benches ran again at the four crossings on cd0a60e (the `make crossings` targets of both benches, each held to two processors with `taskset`, four runs at once while three `loop` runs shared the machine at low priority, schematic).

| figure | limit | ss_cold | ff_hot | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|---|
| `flow_ghz` (`div_low`) | ≤ 6.5 | 2.50 | 5.15 | 5.60 | 2.50 |
| `fhigh_ghz` (`div_high`) | ≥ 8.0 | 12.20 | 15.05 | 13.20 | 11.75 |
| `gap_mhz` (`div_gap`) | ≤ 0 | 0 | 0 | 0 | 0 |
| `div` CPU seconds | | 414 | 405 | 517 | 477 |
| codes at 6.5, 7.25 and 8.0 GHz | | 7, 4, 2 | 9, 9, 9 | 7, 9, 6 | 7, 4, 1 |
| `spacing_err_deg` (`quad_spacing`) | ≤ 3.0 | 2.15 | 1.74 | 2.20 | **3.30** |
| `spacing_rms_deg` | | 0.72 | 0.65 | 0.79 | 1.14 |
| `duty_min_pct` (`duty_low`) | ≥ 47 | 49.31 | 49.80 | 49.71 | 49.97 |
| `duty_max_pct` (`duty_high`) | ≤ 53 | 50.17 | 51.32 | 51.62 | 51.24 |
| `undivided_runs` (`quad_undivided`) | 0 | 0 | 0 | 0 | 0 |
| `unreached_runs` (`quad_unreached`) | 0 | 0 | 0 | 0 | 0 |
| `quad` CPU seconds | | 1752 | 1110 | 1183 | 1482 |

Only `ff_hot` and one frequency of `ss_fast_rc` have every code dividing, so the rule moved those codes alone. At `ff_hot` the spacing fell from 1.86 to 1.74° and the `div` window reaches 15.05 GHz instead of 14.15 GHz. The other crossings read as on 30eeef5, because their windows have a lone edge (or, at `ss_fast_rc` and 6.5 GHz, a lower edge inside the range). The miss at `ff_slow_rc` stays at 3.30° (seed 15, clk180 to clk270, 8.0 GHz, code 1 of the window 0 to 7), where slow passives close the window below code 8 and the lone-edge rule sets the code. It is listed under `crossings` in `signoff/pending`. Other codes were not tried there.

## Not run

On ff4703e the `loop` bench was run at `ff_slow_rc` only, and the `logic` bench at no crossing, because it runs the model on parameter files and `ff_slow_rc` is the only crossing with one. The bench changes of the earlier runs leave every converging deck at tt, slow and fast as it was. For the two mends of this note, `pfdcp` was run again at fast (above) and `model` at tt (blocks on the schematic, loop rows on the model), with 5c00454:

    taskset -c 0,1 signoff sim signoff/weiqpll.toml model --corner tt --out build/model-tt

It dropped no crossing and gave the figures of the CI of b3d3fa9: jitter 4.81 ps at multiplier 32 (4.47, 4.58, 4.69 and 4.81 ps at 26 to 32, still above the 4.0 ps limit), bandwidth 7.59 to 11.89 MHz, peaking 0.552 dB and lock 2.248 µs, in 1004 CPU seconds (491 characterisation, 452 noise). The other benches were not rerun at the corners for these mends.

## History

The first complete oscillator took its whole control floor from the constant-gm vbn current and failed at three crossings: band 15 reached only 7.25 GHz with fast transistors and slow passives, band 0 did not go below 7.12 GHz with fast transistors hot at low supply, and band 15 at vmid reached 7.85 GHz slow and cold. Its control current was then taken mostly from Nsupply, and the crossings passed with 0.38 GHz to spare for band 15 at vmid at `ss_cold`. The control path has been rebalanced since (Oscillator band drift over temperature), and the tables above are from the current design.
