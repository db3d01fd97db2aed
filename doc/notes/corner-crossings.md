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

The printed figures go to `build/crossings/BENCH.CROSSING.log`, and each run keeps its decks, logs and `command.log` (every figure, CPU seconds included) in its own folder. `signoff sim` accepts the generated configuration, so no header or cells file is written by hand. The benches run in the order `vco`, `div`, `model`. The `pfdcp` and `quad` benches join the list in the Makefile once `signoff/weiqpll.toml` carries them.

The four `vco` runs, the `div` run at `ff_hot` and the first `div` runs at `ss_cold` and `ss_fast_rc` were made with an earlier form of the target that had no `--out`, so each run folder was emptied by the next run. Their printed figures were saved, and the `div` runs' own output was copied out while they ran, but the CPU seconds of the `vco` runs at `ss_cold`, `ff_hot` and `ss_fast_rc` were lost. Their wall time is given instead (the bench runs two ngspice runs at once, about two CPU seconds a wall second at `ff_slow_rc`).

## Oscillator (`vco` bench)

| figure | limit | ss_cold | ff_hot | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|---|
| `fmin_ghz` (`vco_low`) | ≤ 6.5 | 2.94 | 5.14 | 3.23 | 5.13 |
| `fmax_ghz` (`vco_high`) | ≥ 8.0 | 9.18 | 12.25 | 9.39 | 13.24 |
| `overlap_min_pct` (`band_overlap`) | ≥ 25 | 53.0 | 61.7 | 73.0 | 40.0 |
| `fvmid_high_ghz` (`vco_vmid_high`) | ≥ 8.0 | 8.61 | 11.43 | 8.48 | 12.53 |
| `fvmid_low_ghz` (`vco_vmid_low`) | ≤ 6.5 | 3.35 | 5.68 | 3.80 | 5.54 |
| `width_min_pct` | | 18.8 | 15.7 | 25.0 | 12.5 |
| `kc_ghz_per_v`, `kf_ghz_per_v` | | 3.65, 0.774 | 4.70, 0.947 | 5.15, 1.020 | 3.72, 0.743 |
| `kc_ratio_min`, `kc_ratio_max` | | 0.66, 1.14 | 0.89, 1.03 | 0.86, 1.06 | 0.89, 1.06 |
| `duty_pct`, `skew_ps` | | 50.3, 1.27 | 50.3, 0.69 | 50.6, 1.59 | 49.5, −0.40 |
| `swing_ck_v`, `swing_tail_v` | | 0.620, 0.582 | 0.528, 0.478 | 0.533, 0.494 | 0.660, 0.609 |
| `power_mw` | | 1.47 | 2.29 | 1.42 | 3.20 |
| CPU seconds | | not kept (6.7 min wall) | not kept (6.3 min wall) | not kept (6.1 min wall) | 836 |

Every row is met at every crossing. The least margins over the four are 1.36 GHz for `vco_low` (`ff_hot`), 1.18 GHz for `vco_high` (`ss_cold`), 15.0 points for `band_overlap` (`ff_slow_rc`), 0.48 GHz for `vco_vmid_high` (`ss_fast_rc`) and 0.82 GHz for `vco_vmid_low` (`ff_hot`). Both vmid margins are wider than the fast corner's 0.18 GHz for band 0 at vmid (6.32 GHz, `vco` bench in the CI run that the README names). The thinnest overlap is bands 13 and 14 at `ff_slow_rc` (40%). At `ss_cold` the coarse gain of band 8 is uneven over 0.2 to 0.5 V (half-range gains of 0.66 and 1.14 times the gain at vmid, against 0.86 to 1.08 at the corners). No row judges it, and the `model` bench at `ss_cold` fits the gain and meets its rows.

## Divider, converters and drivers (`div` bench)

| figure | limit | ss_cold | ff_hot | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|---|
| `flow_ghz` (`div_low`) | ≤ 6.5 | 6.5 | 6.5 | none | 6.5 |
| `fhigh_ghz` (`div_high`) | ≥ 8.0 | 8.0 | 8.0 | none | 8.0 |
| `gap_mhz` (`div_gap`) | ≤ 0 | 0 | 0 | **1500** | 0 |
| codes chosen, 6.5 to 8.0 GHz | | 5 to 3 | 9 to 6 | none | 5 to 3 |
| codes from the chosen code to the nearer window edge | | ≥ 3 | ≥ 6 | | ≥ 3 |
| `vco_ghz` (band 8 at 0.35 V), `amp_full_v` | | 5.02, 0.598 | 7.83, 0.501 | 5.44, 0.519 | 7.94, 0.632 |
| `fself_max_ghz`, `fself_min_ghz` | | 4.39, 2.03 | 6.49, 3.12 | 6.51, does not run | 4.34, 2.02 |
| `swing_v_full`, `swing_v_half` (I at 7.0 GHz) | | 0.294, 0.258 | 0.314, 0.266 | 0.092, none | 0.403, 0.356 |
| `power_mw`, `c2c_power_mw`, `drv_power_mw` | | 0.87, 0.20, 0.041 | 1.40, 0.49, 0.044 | 1.07, 0.50, 0.010 | 1.21, 0.58, 0.053 |
| CPU seconds | | 893 | 664 | 696 | 963 |

The rows are met at `ss_cold`, `ff_hot` and `ff_slow_rc`, where the grid ends inside the window at both ends (the printed 6.5 and 8.0 GHz are the grid's ends). At `ss_cold` the first run stopped on a divider operating point, which the bench now retries without the converter nodeset (Divider operating point at ss and −40 °C). At `ss_fast_rc` the divider divides nothing on the grid, so `div_low`, `div_high` and `div_gap` are missed. Its ring is below its oscillation threshold at the higher codes, because the load resistors are 15% low while the devices are slow and hot (Divider ring gain with fast passives at ss and 125 °C). The `ss_fast_rc` figures are from the second run, after the bench learned to go on when an end code does not run free. The first run stopped at that point and printed no row. With the pairs widened to 80 fins the div bench meets `div_low`, `div_high` and `div_gap` at `ss_fast_rc` (6.15 GHz, 15.9 GHz, 0 MHz, codes 8 to 7), and the other crossings have not been rerun with them (Divider ring gain over corners).

The table's columns come from an earlier form of the design. A `div` run at `ff_slow_rc` on the design of 923ec33 (`taskset -c 6,7 signoff sim build/crossings/weiqpll-crossings.toml div --corner ff_slow_rc --out build/crossings/div.ff_slow_rc`, schematic) meets its rows with `flow_ghz` 2.5 (the search's lower bound), `fhigh_ghz` 11.7 and `gap_mhz` 0. It picks codes 6 to 3 from 6.5 to 8.0 GHz (code 5 at 7.0 GHz, in a window of codes 0 to 10). Trims 0 and 15 run free at 3.86 and 1.81 GHz (4.34 and 2.02 GHz in the table), `swing_v_full` is 0.377 V and `power_mw` 1.32 mW. It took 771 CPU seconds.

## Blocks and loop model (`model` bench)

The `model` bench characterises the bias cell, detector and flop, pumps, filter, feedback divider and prescaler, oscillator and divider on the schematic at the crossing, fits the model to them and runs the loop rows on the model. Each run below was made with

    taskset -c 6,7 signoff sim build/crossings/weiqpll-crossings.toml model --corner CROSSING --out build/crossings/model.CROSSING

one crossing at a time, on the analog design and benches of the commit given in the table. The `ss_cold` run predates the feedback path judge of Feedback path start-up at ff and −40 °C with slow passives. That judge gives the same figures on its path run. Commits 7f6b0e4 and 923ec33 differ only in a comment. Lock times are the model's cold starts with the control logic's RTL. Jitter is an estimate from simulated sensitivities and device noise.

| figure | limit | ss_cold | ff_hot | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|---|
| `bw_min_mhz` (`bandwidth_low`) | ≥ 7 | 8.22 | **6.96** | 8.60 | **6.42** |
| `bw_max_mhz` (`bandwidth_high`) | ≤ 13 | 12.44 | 9.93 | **15.54** | 8.15 |
| `peaking_db` (`peaking`) | ≤ 1.5 | 0.45 | 0.78 | 0.64 | 0.54 |
| `lock_us` (`lock_time`) | ≤ 3.0 | 2.748 | 1.872 | 2.120 | 2.940 |
| `lock_us_n26`, `_n28`, `_n30`, `_n32` | | 2.060, 2.124, 2.748, 2.588 | 1.840, 1.732, 1.872, 1.584 | 2.024, 1.580, 2.096, 2.120 | 2.460, 2.940, 2.480, 2.460 |
| `flag_us` (lock flag, no row) | | 2.858 | 2.842 | 2.858 | 3.094 |
| `jitter_ps` (`jitter`) | ≤ 4.0 | **54.74** | **4.07** | 3.69 | **4.17** |
| jitter at multipliers 26, 28, 30, 32 | | 5.13, 54.74, 5.15, 4.79 ps | 4.07, 4.00, 4.00, 3.95 ps | 3.69, 3.67, 3.65, 3.32 ps | 4.00, 3.97, 4.17, 3.81 ps |
| band and trim calibrated at 26, 28, 30, 32 | | 12/5, 13/3, 14/1, 15/0 | 4/7, 6/7, 7/7, 9/7 | 11/11, 13/7, 14/7, 15/5 | 4/5, 6/2, 7/1, 8/0 |
| vmid, bias settling | | 0.334 V, 24.0 ns | 0.339 V, 12.2 ns | 0.344 V, 20.4 ns | 0.361 V, 10.4 ns |
| Ip up and down | | 26.9, 27.3 µA | 38.0, 38.9 µA | 34.2, 34.7 µA | 31.7, 32.5 µA |
| Ii up and down | | 1.339, 1.340 µA | 1.924, 1.932 µA | 1.797, 1.803 µA | 1.548, 1.552 µA |
| pump compliance | | 0.078 to 0.608 V | 0.090 to 0.551 V | 0.100 to 0.560 V | 0.05 to 0.65 V (the measured range) |
| detector reset | | 97 ps | 92 ps | 121 ps | 67 ps |
| ck to fb, ck to vdiv (trim 0) | | 75.7, 185.7 ps | 56.7, 171.0 ps | 78.4, 197.0 ps | 55.4, 152.5 ps |
| divider self-oscillation, trim 0 and 15 | | 4.47, 2.02 GHz | 5.67, 2.95 GHz | 7.27, 3.01 GHz | 3.86, 1.81 GHz |
| CPU seconds (characterisation, noise, whole) | | 566, 466, 1101 | 461, 402, 914 | 444, 379, 872 | 509, 430, 1003 |
| commit | | 1062e49 | 923ec33 | 923ec33 | 7f6b0e4 |

The lock time is met at every crossing. The longest is 2.940 µs at `ff_slow_rc` (multiplier 28), 0.06 µs below the limit, and the next is 2.748 µs at `ss_cold` (multiplier 30). These runs had the logic of 1062e49. The shorter search and calibration of 2217229, run in the model on the same four parameter files, gave 2.528, 1.648, 2.044 and 2.652 µs at `ss_cold`, `ff_hot`, `ss_fast_rc` and `ff_slow_rc`, and 2.892 µs at worst when the oscillator scale was also swept from 0.998 to 1.002 (Cold start time).

Six figures miss, and none of them was traced. At `ss_cold` the jitter of multiplier 28 is 54.74 ps, and the other three multipliers are also above the limit at 4.79 to 5.15 ps. At `ff_hot` the least bandwidth is 6.96 MHz (multiplier 32, coarse 0.5 V) and the jitter 4.07 ps (multiplier 26). At `ss_fast_rc` the largest bandwidth is 15.54 MHz (multiplier 26, coarse 0.2 V). At `ff_slow_rc` the least bandwidth is 6.42 MHz (multiplier 28, coarse 0.5 V) and the jitter 4.17 ps (multiplier 30). At `ss_fast_rc` the self-oscillation is not monotonic in the trim (code 4 at 7.68 GHz above code 0 at 7.27 GHz, code 7 at 5.43 GHz above code 6 at 5.29 GHz), as in a stopped run on an earlier form of the design. No row judges it.

The feedback path run used to judge division from 1.5 ns. At `ff_slow_rc` the divider divides only from 1.880 ns at trim 0 and 2.164 ns at trim 1, so that check failed at both codes and the bench stopped before its loop rows. Division is now judged from the divider's first edge that holds two ck periods to the end of the run (Feedback path start-up at ff and −40 °C with slow passives). Trim 0 then serves as at the corners. At `ss_fast_rc` the divider divides from 2.262 ns. The former judge passed there as well but also took the fb edge at 1.52 ns, which gives 78.5 ps against 78.4 ps from the later edge alone. At `ss_cold` and `ff_hot` the divider divides from 0.633 and 1.469 ns, and the figures are the same under either judge.

The runs in this section replace those of an earlier form of the design, which gave 3.08 µs at `ff_slow_rc` and had no `ss_fast_rc` run to its end.

## Not run

The `pfdcp` and `quad` benches do not exist yet and were not run. The `loop` bench (closed loop on transistors) and the `logic` bench were not run at the crossings. The bench changes above leave every converging deck at tt, slow and fast as it was, and the benches were not rerun at those corners.

## History

The first complete oscillator took its whole control floor from the constant-gm vbn current and failed at three crossings: band 15 reached only 7.25 GHz with fast transistors and slow passives, band 0 did not go below 7.12 GHz with fast transistors hot at low supply, and band 15 at vmid reached 7.85 GHz slow and cold. Its control current was then taken mostly from Nsupply, and the crossings passed with 0.38 GHz to spare for band 15 at vmid at `ss_cold`. The control path has been rebalanced since (Oscillator band drift over temperature), and the tables above are from the current design.
