# Quad bench stops

Three runs of the `quad` bench stopped on a seed before giving figures, on the design of b3d3fa9 (schematic). Each was reproduced with its seed alone, with `QUAD_SEEDS` and `QUAD_GHZ`. `QUAD_SEEDS` takes a comma list of seeds and ranges (`3,20-39`), which may name seeds beyond the corner's `mismatch_seeds`, and `QUAD_GHZ` a comma list of the bench's frequencies. The nominal band, coarse and trim are found as in a whole run, so a narrowed run measures its seeds exactly as the whole run does. Neither variable is set in CI, which runs seeds 0 to `mismatch_seeds` − 1 at 6.5, 7.25 and 8.0 GHz.

| stop | configuration and corner | cause | fix |
|---|---|---|---|
| seed 12 at 8.0 GHz, "not within 0.5% of 8.0 GHz after 4 runs" | `signoff/wire2x.py`, slow | the retune repeated band 15 at vmid | coarse to its limit at the end of the band range |
| seeds 12, 16 and 19, "timestep too small" at `en`, and seed 9's replay operating point | crossings, `ss_cold` | Newton's iteration finds no operating point of the seed's bias cell at −40 °C | the deck starts from the seed's bias cell settled alone |
| seed 10 at 6.5 GHz, "ckb has 2 fall crossings in the replay's last two periods and 0 in the recording's period" | crossings, `ff_slow_rc` | the check missed a recorded crossing at the period's ends | recorded crossings taken round the period |

## Retune at the end of the band range

At 2× wire load and slow, 8.0 GHz is calibrated in band 15, the top band, at 0.325 V. Its nominal coarse curve reads 7.569, 8.133 and 8.623 GHz at 0.25, 0.35 and 0.45 V. Seed 12's mismatch scales the 6.5 GHz probe by 0.90, so the scaled curve put 8.0 GHz above 0.5 V. The band step then clamped at 15 and set vmid, and each of the four runs repeated band 15 at 0.35 V (7.3315 GHz).

The seed reaches the frequency. Its recordings in band 15 (trim 7, scratch runs of the bench's functions) read 7.332, 7.891 and 8.123 GHz at 0.35, 0.45 and 0.5 V, so 8.0 GHz lies near 0.474 V. Its coarse gain is about 10% above the scaled nominal curve's, which is why the curve gave up 0.3% short of the target at the limit.

In band 15 (band 0) the retune now sets coarse to 0.5 V (0.2 V) where it moved to vmid before. A run at that limit that still falls short of the target ends the search with "the clock reads F GHz in band 15 at coarse 0.5 V, the end of its range", which is a miss of the design and not of the simulation. The bench then goes on and prints the count as `unreached_runs`, which the project row `quad_unreached` (max 0) judges, so a seed without a figure is never left out. A slope between two runs in a band that would leave the coarse levels already bracketing the target takes their midpoint, and the search has six runs instead of four. At tt every seed took the same runs as before (Results).

## Operating point at ss_cold

At `ss_cold` (ss, 0.665 V, −40 °C, slow passives) the transient operating point of some seeded decks failed. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and every node read NaN. ngspice names the first node of its list, `en`, but the node is not the cause, as in `bias-enable-node-step.md`. Seed 19's probe deck (band 12, 0.33 V, trim 7) was narrowed by setting halves of its 185 draws to zero. Its failure needs the draws of the bias cell's first 23 transistors (enable, core, clamps and start-up), and either half of those alone converges. The bias cell alone with seed 19's draws fails the same way, but converges at 27 °C or with `en` low. A `.nodeset` of every node at the levels without mismatch, or at the seed's levels at 27 °C, gmin of 1e-10 and `rshunt` did not help. Which decks fail is close to chance. Seed 16's probe deck failed at a coarse of 0.329985 V and converged at 0.330000 V with nothing else changed, and seed 9's recording converged while its replay did not.

The seed's cell has a normal operating point, which a transient finds. Started by `.ic` from the levels without mismatch, seed 19's cell moves its core from cn 0.378 V and cp 0.245 V to 0.293 V and 0.335 V within 1 ns, and vbn settles at 0.3189 V and vtail at 0.3029 V within 5 ns, near seed 16's operating point (0.309 and 0.313 V). In the whole deck started that way, vbn still fell through the recording, so the clock moved from 6.13 to 5.93 GHz between 0.6 and 3 ns, and that start alone would change what is measured.

A deck whose operating point fails, with and without the converter nodeset where it carries one, now runs again with its seed's bias cell held by `.ic` at the levels that the cell reaches alone. The cell runs 40 ns at a 10 ps step from the levels without mismatch, and its core, vbn, vbp and vtail must have moved by at most 0.2 mV over the last 5 ns, or the bench fails. The pump servo still moves then, but only the pumps see ipump. The replay's level is read at the first point of a 1 ps transient under the same `.ic`, where the operating point fails. Each seed's cell is settled once and costs about 1 CPU second. Such a rerun prints "run again from the bias cell settled alone" and counts in `step_retries`. A failed operating point is no longer rerun at 1 ps, which left it as it was, and a recording deck, which carries no converter nodeset, is no longer run a second time unchanged.

The start does not change the measurement. Seeds 9 and 16 at `ss_cold` (band 12, 0.33 V, trim 7) and seeds 3 and 12 at 2× wire load and slow (band 12, 0.357 V, trim 3), whose operating points converge, were recorded from both starts. The clock frequencies agreed within 1.7 parts per million and the recorded ck and ckb within 3.7 µV.

## Replay check at ff_slow_rc

The recorded period starts at a rising crossing of ck − ckb, where ck and ckb meet. At `ff_slow_rc` seed 10's ck and ckb met at 0.36748 V at the start and 0.36767 V at the end of its recorded period (band 4, 0.2599 V, 6.5124 GHz), against half the supply at 0.3675 V. ckb was already below half the supply at the first sample and still above it at the last, so its fall lay just outside both ends. The replay was right. Measured round the period the recording has one ckb fall, and the replay of that run then reads 272 fs and 8.41 mV against it, within the other runs' figures.

The check now takes the recorded crossings from the period followed by its repeat, over half a period on either side of the wrap, modulo the period. A ck rise at the ends was counted twice before and is counted once now. A replayed net without a crossing of an edge that the recording has, or a recording without it, still fails the bench.

## Seeds 20 to 39

A copy of the bench on e2180ba, run with seeds 20 to 39 at 6.5, 7.25 and 8.0 GHz, stopped at fast and at slow. At fast one recording deck found no operating point, even at 1 ps and without the converter nodeset, and one seed's retune was not within 0.5% of 6.5 GHz after four runs. At slow one replay at 7.25 GHz failed its check with two falling crossings of ckb in the replay's last two periods against none in the recording's period. The seed numbers were not kept. The bench of e2180ba has none of the three fixes above (3be5715 and 1e80cbb came after it), and its three stops are those that the fixes address.

The same seeds were run on the bench of 3f11fb3 with `QUAD_SEEDS=20-39 signoff sim signoff/weiqpll.toml quad --corner C` (schematic, analog design of 68e34e3). Every seed simulated at both corners.

| corner | seeds that needed more than the plain deck | result |
|---|---|---|
| fast | seed 22, whose bias cell has no operating point in every deck (4 recordings, 3 replay levels and 3 replays) | each deck ran from the seed's settled bias cell, 13 step retries |
| fast | seed 39 at 6.5 GHz, 6.597 GHz in band 0 at 0.2 V | counted in `unreached_runs`, a miss of the design |
| slow | none | every run simulated at 2 ps from its operating point, and every replay passed its check at half the supply |

The stopping recording deck at fast is most likely seed 22's, and the failed retune seed 39's, which four runs of the old retune could not bring to the end of the band range.

## Recoveries

A seeded run that still fails after the reruns above now goes on through further recoveries before it stops the bench. Each is logged with its deck name and counted in `recoveries`, and `recovered_runs` counts the seeded runs (a seed at a frequency) that needed any rerun or recovery.

| failure | recovery |
|---|---|
| "timestep too small" at 1 ps | the deck runs again at 0.5 ps |
| no operating point from the settled bias cell | the transient starts without one (`uic`) from the settled bias cell and the deck's own `.ic`, 5 ns early, and the first 5 ns are dropped |
| no operating point of the replay deck for the divider's level | the kick is placed from the level without mismatch at the same frequency and trim |
| the retune is not within 0.5% after six runs | coarse is bisected from the retune's runs, and the band moves by one where a coarse limit misses the target |
| the replay check finds a ck or ckb crossing of half the supply in only one of the recording and the replay | the check is made again at the middle of each net's recorded swing |

The early start of a replay is rounded up to whole periods of the replayed clock, so its sine sources keep their phase against the recorded period. The divider's tails (50 kΩ and 30 fF) and the converters start from zero there, which is why 5 ns is added. A recording deck of seed 22 at fast started this way 5 ns early read 6.5269 GHz against 6.5166 GHz from the settled bias cell, and its recorded ck and ckb agreed within 2.3 mV. The bisection tries vmid in a band without runs, the coarse limit on the far side of the target where the band's runs all lie on one side, and the middle of the nearest bracket otherwise. It ends with `OutOfReach` in band 0 or 15, or where the target falls between the limits of two adjacent bands. Both cases count in `unreached_runs`. It gives up after ten runs. Run outside the bench on the decks of 3f11fb3 at fast, it brought seed 22 to 7.2403 GHz in band 4 at 0.4438 V in five recordings, and for seed 39 at 6.5 GHz it moved from band 1 (6.742 GHz at 0.2 V) to band 0 and stopped at 6.597 GHz at 0.2 V, as the retune did.

A seed that fails after every recovery still stops the bench, with a nonzero exit and the seed and frequency in the error. None of these recoveries occurred at tt, slow or fast with seeds 0 to 19, or with seeds 20 to 39 at slow and fast.

## Workers

The bench ran four seeded runs at a time whatever processors it could use. It now runs as many as `os.sched_getaffinity` allows, at most four, so under `taskset -c 0,1` two ngspice runs go at once. The nominal search's two frequencies are capped the same way.

## Results

The tt, 2× slow and `ff_slow_rc` runs used the bench of commit 3be5715 on the analog design of b3d3fa9 (schematic), each with `signoff sim CONFIG quad --corner C --out build/quad-C`, all at once with four workers each while other bench runs loaded the 8 processors (load average 25 to 30). The `ss_cold` run used the bench of 1e80cbb, which differs only in not running an unchanged recording deck twice, with the fast corner beside it on a machine that was otherwise nearly idle. The crossings configuration is that of `make build/crossings/weiqpll-crossings.toml`, and the 2× configuration that of `python3 signoff/wire2x.py`.

| figure | tt, `signoff/weiqpll.toml` | slow, `build/wire2x/weiqpll.toml` | `ss_cold`, crossings | `ff_slow_rc`, crossings |
|---|---|---|---|---|
| worst spacing error (`spacing_err_deg`) | 2.595° (seed 13, 6.5 GHz, clk270 to clk0) | 2.491° (seed 13, 8.0 GHz, clk270 to clk0) | **4.333°** (seed 13, 8.0 GHz, clk270 to clk0) | **3.256°** (seed 3, 6.5 GHz, clk180 to clk270) |
| duty (`duty_min_pct` to `duty_max_pct`) | 48.083 to 50.888% | 49.394 to 50.805% | 47.658 to 50.245% | 50.029 to **56.957%** |
| `undivided_runs` | **3** | 0 | **6** | **17** |
| `unreached_runs` | 0 | 0 | **2** | 0 |
| largest clock offset after retuning | 0.495% | 0.428% | 0.481% | 0.488% |
| replay against the recording | 4.72 mV, 142 fs | 3.93 mV, 131 fs | 8.36 mV, 326 fs | 10.75 mV, 488 fs |
| `step_retries` | 0 | 0 | 26 | 6 |
| runs | 142 | 141 | 156 | 142 |
| CPU seconds | 1015 | 949 | 1167 | 1190 |

At tt the figures are those of the `.ci/run` of b3d3fa9 (2.60°, 48.08 to 50.89%, 3 undivided runs), and its 142 runs are those of the shared-probe run of `quad-bench-cpu.md`, so the changes left every converging seed as it was. The CPU seconds rose from 978 in CI to 1015 under this load.

At 2× wire load and slow, seed 12 reached 8.0 GHz in three runs of band 15 (8.124 GHz at 0.5 V, 7.982 GHz at 0.469 V, within 0.5%). The rows are met there, against 2.52° and 49.48 to 50.68% at 1× in CI.

At `ss_cold` every seed simulated. Nineteen runs started from their seed's settled bias cell (16 transients and 3 replay levels, seeds 9, 12, 16 and 19), and seven replays reran without the converter nodeset first. The same run on the bench of 3be5715 gave the same figures with 38 retries in 1403 CPU seconds, because it ran each failing recording deck twice. The settled levels of seeds 9, 12 and 16 agree within 0.2 mV with the operating points of their bias cells alone, which converge. Two runs cannot reach 8.0 GHz. In band 15 at 0.5 V seed 12 reads 7.822 GHz (2.2% short) and seed 16 7.949 GHz (0.64% short). They are counted in `unreached_runs`, beside six runs that do not divide at the nominal code (seeds 12, 16, 18 and 19 at 6.5 GHz, 18 and 19 at 8.0 GHz), and the worst pair of the 32 runs that divide, 4.33°, equals that of the stopped run.

At `ff_slow_rc` seed 10 at 6.5 GHz now passes the check (272 fs, 8.41 mV), and the figures are those of the 39 other runs of the stopped run (3.26°, 56.96%, 17 undivided). The misses at `ss_cold` and `ff_slow_rc` are the design's and are held in `signoff/pending`.

The fast corner (`signoff/weiqpll.toml`, bench of 1e80cbb) gave 5.147° (seed 13, 8.0 GHz), duty 50.287 to 56.012%, 8 undivided runs, 4.59 mV and 226 fs, 1 step retry and 137 runs in 915 CPU seconds, the figures of the `.ci/run` of b3d3fa9 (5.15°, 50.29 to 56.01%, 8).

## Results at three frequencies

The bench now measures 6.5, 7.25 and 8.0 GHz, each at its own band, coarse and trim calibrated without mismatch, and every worst, rms and count is taken over all three. The columns are `signoff sim signoff/weiqpll.toml quad --corner C`, the tt run on the bench of 3048f1e and the others on 3f11fb3, which differs from it only in the start without an operating point that no run needed. The last two columns add `QUAD_SEEDS=20-39`. All are schematic runs on the analog design of 68e34e3, one bench at a time with four workers on a machine that other sessions shared.

| figure | tt | slow | fast | slow, seeds 20 to 39 | fast, seeds 20 to 39 |
|---|---|---|---|---|---|
| `spacing_err_deg` | 2.595° (seed 13, 6.5 GHz) | 2.518° (seed 13, 8.0 GHz) | **7.201°** (seed 13, 7.25 GHz) | 2.548° (seed 27, 8.0 GHz) | **8.342°** (seed 35, 7.25 GHz) |
| worst at 6.5, 7.25 and 8.0 GHz | 2.595, 2.507, 2.539° | 2.262, 2.400, 2.518° | 5.140, 7.201, 5.147° | 2.459, 2.466, 2.548° | 5.376, 8.342, 4.325° |
| `spacing_rms_deg` | 0.726° | 0.685° | 1.486° | 0.889° | 1.653° |
| rms at 6.5, 7.25 and 8.0 GHz | 0.687, 0.693, 0.796° | 0.645, 0.686, 0.721° | 1.613, 1.700, 1.065° | 0.844, 0.890, 0.932° | 1.770, 2.000, 1.045° |
| duty | 48.083 to 50.888% | 49.477 to 50.787% | 50.287 to **56.012%** | 49.433 to 50.828% | 50.347 to **57.327%** |
| `undivided_runs` | **5** | 0 | **12** | 0 | **15** |
| `unreached_runs` | 0 | 0 | 0 | 0 | **1** |
| divider tail without mismatch, 6.5, 7.25 and 8.0 GHz | 1963, 1961, 1958 µA | 1576, 1584, 1583 µA | 2280, 2300, 2311 µA | as slow | as fast |
| `tail_spread_pct` | 43.45 (seed 19, 8.0 GHz, low) | 23.70 (seed 19, 8.0 GHz, low) | 56.29 (seed 19, 8.0 GHz, low) | 21.73 (seed 23, 7.25 GHz, low) | 52.12 (seed 23, 8.0 GHz, low) |
| `tail_sigma_pct` | 20.05 | 9.50 | 28.98 | 10.37 | 28.61 |
| largest clock offset after retuning | 0.499% | 0.460% | 0.494% | 0.455% | 0.483% |
| replay against the recording | 4.95 mV, 146 fs | 3.85 mV, 129 fs | 4.59 mV, 226 fs | 4.01 mV, 141 fs | 5.15 mV, 184 fs |
| `step_retries`, `recoveries`, `recovered_runs` | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 13, 0, 3 |
| runs | 198 | 203 | 196 | 191 | 196 |
| CPU seconds | 1235 | 1120 | 1185 | 1122 | 1329 |

The tail current is the mean over the replay's last 16 clock periods of the current through a zero-volt source between the divider's four tail transistors and vss, in the bench's copy of the divider. Every replayed run counts, divided or not. `tail_spread_pct` is the size of the largest departure of a seed from the run without mismatch at the same frequency, and the log gives its sign. `tail_sigma_pct` is the largest over the frequencies of the sample standard deviation of the departures over the seeds.

At 6.5 and 8.0 GHz the seeds 0 to 19 give the figures of the CI run of 12e1d25 at every corner (2.60°, 2.52° and 5.15°, duty 48.08 to 50.89%, 49.48 to 50.68% and 50.29 to 56.01%, 3, 0 and 8 undivided runs). The middle frequency adds two undivided runs at tt (seeds 16 and 19) and four at fast (seeds 12, 16, 18 and 19, which do not divide at either end either), and at fast it holds the worst pair, as it did in the copy on e2180ba. The seeds that do not divide are those whose tails carry the least current. At 8.0 GHz, read from the replays' saved runs, seeds 19 and 16 carry the two lowest at tt (1107 and 1155 µA against 1958 µA), and seeds 19, 12, 16 and 18 the four lowest at fast (1010 to 1310 µA against 2311 µA). Seed 13, which holds the worst pair at tt and fast, comes next. Each corner stays under 1340 CPU seconds with the middle frequency.

## Open

`ff_hot` and `ss_fast_rc` were not run again with this bench. Its changes touch only a seed whose retune reaches the end of the band range, a deck whose operating point fails, and the check of a recorded crossing at the period's ends, and at tt and fast none of them occurred.
