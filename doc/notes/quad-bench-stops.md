# Quad bench stops at the crossings and at twice the wire load

Three runs of the `quad` bench stopped on a seed before giving figures, on the design of b3d3fa9 (schematic). Each was reproduced with its seed alone, with `QUAD_SEEDS` and `QUAD_GHZ`, which narrow a run to a comma list of seeds and to one of the two frequencies. The nominal band, coarse and trim are found as in a whole run, so a narrowed run measures its seeds exactly as the whole run does. Neither variable is set in CI.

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

## Open

`ff_hot` and `ss_fast_rc` were not run again with this bench. Its changes touch only a seed whose retune reaches the end of the band range, a deck whose operating point fails, and the check of a recorded crossing at the period's ends, and at tt and fast none of them occurred.
