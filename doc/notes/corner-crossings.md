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

## Blocks and loop model (`model` bench)

The `model` bench characterises the bias cell, detector and flop, pumps, filter, feedback divider and prescaler, oscillator and divider at the crossing, fits the model to them and runs the loop rows on the model.

| figure | limit | ss_cold | ff_hot | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|---|
| `bw_min_mhz` (`bandwidth_low`) | ≥ 7 | 9.32 | 8.23 | not run | 7.32 |
| `bw_max_mhz` (`bandwidth_high`) | ≤ 13 | 12.73 | 10.41 | not run | 8.75 |
| `peaking_db` (`peaking`) | ≤ 1.5 | 0.45 | 0.65 | not run | 0.50 |
| `lock_us` (`lock_time`) | ≤ 3.0 | 2.91 | 2.23 | not run | **3.08** |
| `flag_us` (lock flag, no row) | | 2.86 | 3.09 | not run | 3.09 |
| `jitter_ps` (`jitter`) | ≤ 4.0 | 3.02 | 2.57 | not run | 2.46 |
| vmid, bias settling | | 0.334 V, 24.0 ns | 0.339 V, 12.2 ns | | 0.361 V, 10.4 ns |
| Ip up and down | | 26.9, 27.3 µA | 38.0, 38.9 µA | | 31.7, 32.5 µA |
| Ii up and down | | 1.339, 1.340 µA | 1.924, 1.932 µA | | 1.548, 1.552 µA |
| pump compliance | | 0.078 to 0.608 V | 0.090 to 0.551 V | | 0.05 to 0.65 V (the measured range) |
| detector reset | | 97 ps | 92 ps | | 67 ps |
| ck to fb, ck to vdiv | | 88 ps, 184 ps (trim 0) | 82 ps, 170 ps (trim 12) | | 60 ps, 152 ps (trim 0) |
| divider self-oscillation, trim 0 and 15 | | 4.39, 2.03 GHz | 6.48, 3.12 GHz | | 4.34, 2.02 GHz |
| CPU seconds (characterisation, noise, whole) | | 458, 152, 663 | 511, 167, 789 | | 832, 176, 1207 |

Every row is met at `ss_cold` and `ff_hot`. At `ff_slow_rc` the lock time is missed by 0.08 µs (3.08 µs at multiplier 26, limit 3.0), and the least bandwidth is 7.32 MHz, 0.32 MHz above its limit and the lowest of any corner or crossing. The fit there has a low coarse gain (3.56 GHz/V at band 8) and pump currents a quarter below the fast corner's, which slows the loop. The cause was not traced further and no mend was made. The margins are thin at `ss_cold` on the lock time (2.91 µs, 0.09 µs below 3.0, worst at multiplier 32) and the largest bandwidth (12.73 MHz, 0.27 MHz below 13). At `ff_hot` the lock flag of multiplier 28 rises at 3.09 µs, although its phase error stays within 10 ps from 1.87 µs. The flag time is printed for information and no row judges it.

The first runs at `ff_hot` and `ff_slow_rc` stopped in the characterisation. Its feedback path run drove the divider at trim 0 from the oscillator's band nearest 7 GHz and checked that clk0 ran at half the oscillator's rate from 1.5 ns. At `ff_hot` trim 0 lies outside the divider's window (the `div` bench's window at 7.0 GHz runs from code 1 to 15), and I−IB ran free at 5.42 GHz from 7.09 GHz. The characterisation now runs the path again at the code whose self-oscillation is nearest half the oscillator's rate whenever the divider's own output does not divide, which was code 12 at `ff_hot`. At `ff_slow_rc` the divider divided at trim 0 from 1.5 ns (I−IB at 3.578 GHz from 7.170 GHz), but the converter and driver started late, and clk0 had one 208 ps period at 1.56 ns before it settled to 279 ps by 2.05 ns. Its mean rate from 1.5 ns was 2% high, so the check failed, and a second run at code 3 failed the same way. Division is now judged on I−IB, and clk0 on its median period. The delays are measured from the one fb edge at 2.77 ns as before. The `ff_hot` figures come from a run made before the check moved to I−IB. Its recorded path runs fail the new check at trim 0 and pass it at code 12 (I−IB at 3.541 GHz, clk0 at 3.545 GHz from 7.087 GHz), so the outcome is the same. Trim 0 divides at tt, slow and fast, and the check's outcome there does not change, so those decks and figures are as they were.

The `model` bench was not run to its end at `ss_fast_rc`. The characterisation measures the self-oscillation of every code to place the divider's windows. A run that was stopped in its characterisation to free the processors for the `ff_hot` and `ff_slow_rc` reruns had logged rates out of order (code 4 at 4.69 GHz above code 3 at 3.72 GHz, code 7 at 3.03 GHz above code 6 at 1.84 GHz) and none yet for codes 5 and 11 to 15, which agrees with the weak ring that the `div` bench found. The divider does not divide at this crossing, so the loop rows cannot hold there either.

## Not run

The `pfdcp` and `quad` benches do not exist yet and were not run. The `loop` bench (closed loop on transistors) and the `logic` bench were not run at the crossings. The bench changes above leave every converging deck at tt, slow and fast as it was, and the benches were not rerun at those corners.

## History

The first complete oscillator took its whole control floor from the constant-gm vbn current and failed at three crossings: band 15 reached only 7.25 GHz with fast transistors and slow passives, band 0 did not go below 7.12 GHz with fast transistors hot at low supply, and band 15 at vmid reached 7.85 GHz slow and cold. Its control current was then taken mostly from Nsupply, and the crossings passed with 0.38 GHz to spare for band 15 at vmid at `ss_cold`. The control path has been rebalanced since (Oscillator band drift over temperature), and the tables above are from the current design.
