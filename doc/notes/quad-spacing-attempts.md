# Quadrature spacing under mismatch, by block

The spacing error of the four phases comes from the divider, the converters and the drivers, with the bias cell acting through vtail. It is split below by block, with each resizing.

## Replay deck

Every figure here comes from a scratch deck outside the project's benches (schematic, not committed), run through `signoff sim` of a scratch configuration with the corner's header and the listed cells. The clock is the `div` bench's recorded oscillator period (band 8, coarse and fine at 0.35 V), rebuilt from seven harmonics at the target frequency, scaled to the oscillator's swing at the tail gate (`amp_full_v`) and driven through 200 Ω into ck and ckb. Behind it are the bias cell, div2, four c2c, four drv, 20 fF on each phase and two copies of `phase_load` on each phase (the input of fbdiv or pre stands in as its copy). Each run starts cold, lasts 12 ns at a 2 ps step (1 ps after a "timestep too small") and is measured over its last 16 clock cycles with the quad bench's `measure_run`. A run that does not divide is counted and left out of the figures.

Mismatch is `delvtrand` with σ = 1.2 mV·µm / sqrt(fins × 0.0705 µm × L). Each block instance draws from a separate generator, seeded by the seed and the instance, so a block carries the same draws whether or not the others carry mismatch. Seeds 0 to 19 are therefore other dies than seeds 0 to 19 of the quad bench. The trim is fixed at 4 for 8.0 GHz and 7 for 6.5 GHz at tt, the codes that calibration picked without mismatch before these changes. The quad bench calibrates each seed's code instead.

## Split before the changes

Commit c1e5790, tt, 8.0 GHz, trim 4. Worst and rms are taken over the four adjacent pairs of every seed.

| mismatch on | seeds | worst | rms | duty |
|---|---|---|---|---|
| bias, divider, converters, drivers | 19 of 20 divide | 4.70° (seed 7) | 1.53° | 49.17 to 50.58% |
| bias | 19 of 20 | 0.20° | 0.10° | 49.49 to 50.16% |
| divider | 20 | 1.16° | 0.53° | 49.88 to 50.18% |
| converters | 20 | 1.86° (seed 7) | 0.74° | 49.57 to 50.47% |
| drivers | 20 | 1.15° | 0.42° | 49.71 to 50.34% |
| bias and divider | 19 of 20 | 4.64° (seed 9) | 1.13° | 49.23 to 50.17% |
| converter input inverters | 10 | 1.37° | 0.62° | 49.73 to 50.38% |
| converter cross-coupled pair | 10 | 0.74° | 0.30° | 49.81 to 50.21% |
| converter output and dummy | 10 | 0.36° | 0.13° | 49.92 to 50.11% |
| divider input pairs | 10 | 0.39° | 0.13° | 49.95 to 50.13% |
| divider tails | 10 | 1.27° | 0.60° | 49.98 to 50.11% |

Seed 16 did not divide at trim 4 whenever the bias carried mismatch. The bias alone adds little, but with the divider it gave 4.64° at seed 9 against 0.20° and 0.26° for the two alone, because the bias moves vtail and with it the divider's window, and a divider near its window's edge turns its mismatch into a much larger spacing error. A fixed code therefore overstates the error of such seeds, and a code calibrated on each die's path lowers it. Within the divider the tails carry the error, not the pairs. Within the converter the input inverters carry most of it, then the cross-coupled pair.

## Attempt 1 (commit 5e48a0a)

- Divider tails of 56 fins at 42 nm instead of 40 fins at 21 nm (the same current within 1% at tt, slow and fast, 2.8 times the gate area). The clock swing at the tail falls from 0.589 to 0.546 V peak to peak at tt.
- Converter input inverters of 128 and 160 fins at 42 nm instead of 64 and 80 at 21 nm, feedback resistors of 24 kΩ instead of 40 kΩ, cross-coupled pair at 42 nm. The swing at the inverter gate falls from 0.84 to 0.65 of the divider's, and each converter loads its divider output with about 21 fF in series instead of 9 fF, so the fixed load on I, IB, Q and QB was cut from 37 to 25 fF.
- Drivers of 24 and 30 fins, then 80 and 100 fins, three times the former sizes (2.5 times in the second stage), and the converter's dummy load to match.
- Trim plates pulled up to their outputs instead of vdd (`div-trim-plate-rail.md`).

| mismatch on | GHz | seeds | worst | rms | duty |
|---|---|---|---|---|---|
| all four blocks | 8.0 | 19 of 20 | 2.60° (seed 7) | 0.81° | 49.36 to 50.58% |
| all four blocks | 6.5 | 19 of 20 | 2.15° (seed 7) | 0.68° | 50.05 to 50.81% |
| clocked tails (stages 1 and 3) | 8.0 | 10 | 0.50° | 0.27° | 50.25 to 50.28% |
| other tails (stages 2 and 4) | 8.0 | 10 | 0.16° | 0.08° | 50.25 to 50.28% |
| converter input inverters | 8.0 | 10 | 0.80° | 0.41° | 50.09 to 50.47% |
| drivers | 8.0 | 10 | 0.47° | 0.24° | 50.10 to 50.39% |

Seed 16 did not divide at either end with the fixed code. The clocked tails turn on near threshold every cycle, so their threshold offset moves stage 1 against stage 3 in time, while stages 2 and 4 add little. Without mismatch, in a run with 21 fF instead of 25 fF of fixed load on I, IB, Q and QB, the spacing error was 0.08° at both ends and the duty 50.63% at 6.5 GHz and 50.34% at 8.0 GHz. The swing at the inverter gate (0.65 of the divider's) comes from the same run.

Seed 7 stays near 2° at every code tried: 1.98, 2.17 and 2.38° at codes 1, 2 and 3 against 2.60° at code 4 (8.0 GHz). Seed 9 gave 0.92, 1.31 and 1.65° at codes 1 to 3 against 1.94° at code 4, so the code that calibration picks for each die matters by up to 1°.

## Attempt 2 (not kept)

Attempt 1 with input inverters of 208 and 256 fins at 84 nm (as strong as attempt 1, 3.25 times the gate area), feedback resistors of 15 kΩ, a cross-coupled pair of 52 fins at 84 nm and 10 fF of fixed load on I, IB, Q and QB. The swing at the inverter gate fell to 0.41 of the divider's, and the divider's swing at I fell from 0.412 to 0.352 V peak to peak, because the self-biased inverter presents its feedback resistor divided by its gain as a resistive load through the coupling capacitor.

At tt and 8.0 GHz with code 4, the first 14 seeds reached 3.27° (seed 9) with 1.07° rms and a duty cycle down to 47.18%, against 1.94° and 50.4% for the same seed in attempt 1. Seeds 7 and 9 stayed worse at codes 1 to 3 (2.41 to 3.05°), and seed 9 reached 3.46° and 46.8% duty at code 5. The converters' gain in offset did not make up for the divider's lower swing, and the attempt was reverted.

## Slow corner

Attempt 1 at slow, 8.0 GHz, code 1 (the code picked at 8.0 GHz at slow in the last CI before these changes): 19 of 20 seeds divide, and the worst spacing error is 2.47° (seed 7) with 0.79° rms and a duty cycle of 49.26 to 50.33%. Seed 16 did not divide. The run at 6.5 GHz was stopped after one seed to free the cores for the `div` bench, so slow at 6.5 GHz and the fast corner were not run with the replay deck.

## Where it stands

Attempt 1 meets the 3.0° limit in every run made (2.60° worst at tt, 2.47° at slow at 8.0 GHz) and misses the 2.0° target, with seed 7 as the outlier at every code and corner tried. The larger devices cost about 0.5 mW of supply power. Its error sits on clk90, and the blocks alone account for less than half of it (on the clk0 to clk90 pair at tt, 0.80° from the converter input inverters, 0.31° from the clocked tails and 0.05° from the drivers, against 2.60° with every block), so the rest comes from parts not split with the new sizes (the converters' cross-coupled pair and output stage, the divider's pairs and the bias) and from their interaction through the divider's swing. The next steps are a split of seed 7 by device group and a converter whose offset is cancelled by more than the self-bias's factor of about two, for example a duty-cycle loop around the pair of inverters. The replay's fixed code also leaves out the calibration of each die's code, which lowered seed 9 from 1.94° to 0.92° at tt.

The replay runs took 3786 CPU s (first split), 1618 (split inside the blocks), 2282 and 2257 (attempt 1 and its split), 732 (attempt 2), 500 (plates to vdd) and 701 (slow) by ngspice's count, and the code scans of seeds 7 and 9 954 more.

The `div` bench on commit 5e48a0a (`signoff sim signoff/weiqpll.toml div --corner C`, schematic) meets its rows at every corner: `flow_ghz` 3.30, 3.35 and 2.75 GHz, `fhigh_ghz` 13.65, 9.70 and 16.0 GHz (the bound), `gap_mhz` 0 at tt, slow and fast, with self-oscillation from 2.37 to 4.77 GHz at tt, 1.89 to 3.79 GHz at slow and 2.97 to 6.18 GHz at fast. The divider's core and the load on its outputs changed, so the model's divider window parameters fitted before no longer describe it.

## Quad bench on attempt 1

The `quad` bench (`signoff sim signoff/weiqpll.toml quad --corner C`, schematic, replay form, 20 seeds at 6.5 and 8.0 GHz, each at the code calibrated without mismatch) ran on the design of attempt 1 at commit f6cae20 (tt and slow) and a406880 (fast), whose divider, converters and drivers are those of the release candidate.

| corner | codes 6.5 / 8.0 GHz | worst spacing | duty | undivided runs | CPU s |
|---|---|---|---|---|---|
| tt | 7 / 6 | 2.58° (seed 13, clk270 to clk0, 6.5 GHz) | 48.11 to 50.88% | 3 | 3454 |
| slow | 4 / 0 | 2.51° (seed 13, clk270 to clk0, 8.0 GHz) | 49.48 to 50.68% | 0 | 2110 |
| fast | 7 / 7 | 5.14° (seed 2, clk270 to clk0, 6.5 GHz) | 50.27 to 56.01% | 8 | 3107 |

At fast the code is 7 at both ends because every code divides without mismatch at full amplitude, and the centre of the codes is taken. At 6.5 GHz that code runs the divider near the edge of its window, where a seed's offsets either stop the division (seeds 12, 16, 18 and 19) or give a large spacing and duty error. The figures of every run were taken with other simulations on the machine, so the CPU seconds are high by an unknown share, and the tt and fast runs reran 45 and 50 of their transients at a 1 ps step.

## Attempt 3 (not kept)

When every code divides, calibration takes the centre code 7. At fast that holds at both frequencies, and at tt at 6.5 GHz. Without mismatch the top code did better at fast (0.107° and 50.58% at 6.5 GHz, 0.170° and 49.78 to 49.87% at 8.0 GHz, against 0.163°, 51.19%, 0.269° and 50.59% at code 7), so the attempt was a rule that takes a higher code when both edges lie outside the range. Before any change to `logic/weiqpll_trim_cal.sv`, the worst and the undivided seeds of the fast run were replayed at other codes from their own recordings.

| fast, seed | code 7 | other codes | duty at code 15 |
|---|---|---|---|
| 1, 6.5 GHz | 3.26° | 2.53° (11), 2.01° (12), 0.67° (15) | 50.68 to 50.92% |
| 2, 6.5 GHz | 5.14° | 5.60° (9), 6.29° (11), 6.37° (13), 4.49° (15) | 51.01 to 52.03% |
| 5, 6.5 GHz | 3.06° | 2.30° (11), 0.89° (15) | 50.89 to 51.20% |
| 13, 6.5 GHz | 5.09° | 7.57° (12), 6.33° (15) | 50.81 to 52.21% |
| 2, 8.0 GHz | 3.19° | 2.11° (11), 2.18° (13), 2.56° (15) | 48.67 to 48.81% |
| 13, 8.0 GHz | 5.16° | 4.06° (11), 3.98° (13), 4.08° (15) | 48.00 to 48.99% |

Seeds 12, 16, 18 and 19 divided at none of the codes tried. At 6.5 GHz their outputs ran fast at codes 7 and 12 and locked to a third of the clock at code 15 (seeds 12 and 16 also at 12), and at 8.0 GHz seeds 12, 16 and 19 locked to a quarter of the clock at codes 13 and 15, while seed 18 slipped at 10, 13 and 15. Their windows are closed, not misplaced, so no choice of code can count them as divided. At tt, code 15 at 6.5 GHz lowered seed 13 from 2.59 to 2.39° and seed 2 from 1.75 to 1.38°, and seed 19 did not divide at 7, 11 or 15.

Code 15 would bring the fast duty from 56.01% down to about 52.2%, inside the 47 to 53% rows, but it raises seed 13 at 6.5 GHz from 5.09 to 6.33°, and the codes between 11 and 13 are worse still for seeds 2 and 13 there. No code tried brings the fast spacing under 4.5°, so the calibration rule was left as it is, and `pick()` still mirrors it. The largest errors at fast and the undivided seeds come from something other than the code's place in the window. A split of seeds 2, 13 and the four undivided seeds by block at fast is the next step, ahead of a trim bank of another span or a converter with better offset cancellation.

The replays were scratch runs of the quad bench's functions through `signoff sim` at fast and tt (schematic, branch quad3, design of commit a80ee43), each from the seed's last recording in the runs of the next table, 39 replays and 961 CPU seconds in all.

| corner | codes 6.5 / 8.0 GHz | worst spacing | duty | undivided runs | CPU s |
|---|---|---|---|---|---|
| tt | 7 / 6 | 2.59° (seed 13, clk270 to clk0, 6.5 GHz) | 48.08 to 50.89% | 3 | 2046 |
| fast | 7 / 7 | 5.15° (seed 13, clk270 to clk0, 8.0 GHz) | 50.29 to 56.01% | 8 | 2266 |

These are `signoff sim bench/quad.toml quad --corner C` of the bench of commit ea798af on the loaded converter dummy of `quad-converter-dummy-step.md` (schematic, branch quad3). At fast, seed 2 at 6.5 GHz read 5.14° as in the run on attempt 1, and seed 13 at 8.0 GHz now reads 5.15°. Slow was not run.

## Split at fast

`make quad-split` ran at fast, the corner of the largest error, on the design of b3d3fa9 (`QUAD_BLOCKS` set per run, the `quad` bench's 20 seeds at 6.5 and 8.0 GHz, schematic, 777 to 949 CPU seconds a run). Without mismatch the worst pair is 0.27° and the highest duty 51.19%.

| mismatch on | worst spacing | highest duty | undivided runs |
|---|---|---|---|
| bias | 0.48° | 55.63% | 8 |
| oscillator | 0.48° | 51.21% | 0 |
| divider | 1.43° | 51.43% | 0 |
| converters | 1.41° | 51.54% | 0 |
| drivers | 0.49° | 51.26% | 0 |
| bias and oscillator | 0.48° | 55.16% | 8 |
| bias and divider | 3.34° | 56.25% | 8 |
| bias and converters | 3.20° | 56.19% | 8 |
| bias and drivers | 0.63° | 55.63% | 8 |
| every block (`quad` bench in CI) | 5.15° | 56.01% | 8 |

At fast the bias cell's mismatch alone leaves all eight undivided runs and raises the duty to 55.6%. It moves vtail, and with it the divider's window, while the code that calibration picks without mismatch (7) sits near the window's edge at 6.5 GHz. On that shifted operating point the divider's and the converters' mismatch add up to more than 3°, against 1.4° each without the bias. The next attempt at fast is therefore the bias cell's tail reference (its mirror devices' area, or vtail taken from a replica of the divider's operating point), before any further change to the divider or the converters.

## Attempt 4 (kept)

The bias cell's core and every copy of it were made 1008 nm long, eight to one with 118 mV across R1, and the vtail diode 64 fins at 672 nm (`bias-core-mismatch.md`). In the `quad` bench the spread of the divider's mean tail current over the seeds (`tail_sigma_pct`) fell from 20.05% at tt and 28.98% at fast on 68e34e3 to 1.06% and 1.24%. The oscillator's dummy loads were matched to the 56-fin tail in the same change (`vco-dummy-tail.md`), which moved the spacing by about 0.05° on its own.

The `quad` bench now runs 6.5, 7.25 and 8.0 GHz. Its runs below are `signoff sim signoff/weiqpll.toml quad --corner C` (schematic, 20 seeds, the code calibrated without mismatch), on the design of 68e34e3 with the three-frequency bench of 3f11fb3 and on that of 30eeef5.

| corner | design | worst spacing | rms | duty | undivided runs | tail σ | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 68e34e3 | 2.60° | 0.73° | 48.08 to 50.89% | 5 | 20.05% | 1235 |
| tt | 30eeef5 | 1.80° (seed 15, clk180 to clk270, 6.5 GHz) | 0.56° | 49.60 to 50.91% | 0 | 1.06% | 1217 |
| slow | 68e34e3 | 2.52° | 0.69° | 49.48 to 50.79% | 0 | 9.50% | 1120 |
| slow | 30eeef5 | 2.16° (8.0 GHz) | 0.65° | 49.67 to 50.80% | 0 | 0.65% | 1334 |
| fast | 68e34e3 | 7.20° (7.25 GHz) | 1.49° | 50.29 to 56.01% | 12 | 28.98% | 1185 |
| fast | 30eeef5 | 3.04° (seed 15, clk180 to clk270, 6.5 GHz) | 0.98° | 50.18 to 51.87% | 0 | 1.24% | 1437 |

At fast the worst pair of each frequency is 3.04°, 2.38° and 1.95° at 6.5, 7.25 and 8.0 GHz. Every seed divides at every corner, and the duty rows hold with more than 1.1 points of margin. The spacing row holds at tt and slow and misses at fast by 0.04°, so `quad_spacing` stays open. The 2.0° aim is met at tt only, and the 1.5° stretch row at no corner.

The four single-block runs of `make quad-split` at fast were made again on 30eeef5 (`QUAD_BLOCKS=BLOCK signoff sim signoff/weiqpll.toml quad --corner fast`, three frequencies, schematic). The runs with the bias and each other block, and those at tt, were not repeated. The runs of 30eeef5 in this section shared the machine with other bench runs, so their CPU seconds read high.

| mismatch on | worst spacing | rms | highest duty | undivided runs | tail σ | CPU s |
|---|---|---|---|---|---|---|
| bias | 0.24° | 0.15° | 51.40% | 0 | 0.87% | 1305 |
| divider | 1.96° (seed 8, 6.5 GHz) | 0.75° | 51.63% | 0 | 0.79% | 1211 |
| converters | 2.22° (seed 1, 6.5 GHz) | 0.59° | 51.74% | 0 | 0.00% | 1380 |
| drivers | 0.68° | 0.21° | 51.38% | 0 | 0.00% | 1255 |
| every block | 3.04° (seed 15, 6.5 GHz) | 0.98° | 51.87% | 0 | 1.24% | 1437 |

The bias cell alone now gives 0.24° and no undivided run, against 0.48° and eight undivided runs on b3d3fa9. What is left at fast comes from the divider and the converters, which reach about 2° each at 6.5 GHz, where the calibrated code sits nearest its window's edge. The next attempt on `quad_spacing` is therefore the converters' offset (a larger input pair or a duty-cycle loop) or the code that calibration takes when every code divides, not the bias cell.

### Code at fast on the long core

At fast every code divides at all three frequencies without mismatch, so calibration takes the centre code 7, as in attempt 3. With the long core the higher codes now help at 6.5 GHz, where the worst pair lies. A scratch copy of the bench of d4c3671 with the code forced for every seed (`QUAD_GHZ=6.5 signoff sim signoff/weiqpll.toml quad --corner fast`, schematic, analog design of 30eeef5, not committed) gave, over the 20 seeds at 6.5 GHz:

| code | worst spacing | rms | duty | undivided runs | CPU s |
|---|---|---|---|---|---|
| 7 (calibrated, `quad` bench of 30eeef5) | 3.04° (seed 15) | 1.20° | 50.18 to 51.87% | 0 | |
| 11 | 2.41° (seed 15) | 0.93° | 50.51 to 51.34% | 0 | 609 |
| 15 | 1.84° (seed 15) | 0.66° | 50.21 to 50.98% | 0 | 644 |

7.25 and 8.0 GHz were not run at the other codes, and neither tt, where every code divides at 6.5 and 7.25 GHz as well, nor the crossings. A rule that takes the top code when both edges lie outside the range would change `logic/weiqpll_trim_cal.sv`, the bench's `pick()` that mirrors it and the `logic` bench's trim cases, and is the next attempt on `quad_spacing`. It is not made yet.

## Attempt 5 (kept)

On transistors code 0 divides at every corner and frequency, so the lower edge of the window never lies inside the range, and the upper edge is the one that follows the corner and the frequency (code 12 at tt and 8.0 GHz, codes 10, 7 and 5 at slow). At fast and at tt below 8.0 GHz code 15 divides as well, and calibration took the centre code 7. The divider runs fast against its input there, so code 7 sat well below the codes with the smallest spacing error, and the fast miss of attempt 4 lay at 6.5 GHz.

The codes were compared in scratch copies of the bench of 350ed12 whose `pick()` returned a fixed code when both ends divide, and were otherwise unchanged (`signoff sim signoff/weiqpll.toml quad --corner C`, schematic, the analog design of 30eeef5, 20 seeds, with `QUAD_GHZ=6.5,7.25` at tt because 8.0 GHz keeps its lone-edge code 6). Code 7 is the bench in the `.ci/run` of 350ed12, and code 9 the bench of cd0a60e.

| code where every code divides | tt 6.5 / 7.25 GHz | fast 6.5 / 7.25 / 8.0 GHz | worst over both | fast duty | CPU s tt, fast |
|---|---|---|---|---|---|
| 7 (centre) | 1.80 / 1.61° | 3.04 / 2.38 / 1.95° | 3.04° | 50.18 to 51.87% | 1355, 1580 (three frequencies) |
| 9 | 1.60 / 1.69° | 2.70 / 2.07 / 1.67° | 2.70° | 49.98 to 51.57% | 1135, 1117 (three frequencies) |
| 12 | 1.68 / 1.95° | 2.24 / 1.73 / 1.66° | 2.24° | 49.66 to 51.21% | 918, 1132 |
| 15 | 1.88 / 2.10° | 1.84 / 1.60 / 2.09° | 2.10° | 49.28 to 50.98% | 900, 1299 |

The best code moves with the corner and the frequency, from about 15 at fast and 6.5 GHz to 9 or below at tt and 7.25 GHz. Codes 12 and 15 give the lowest worst figure, but they leave 3 codes and none to an upper edge that may lie just beyond the range. At tt the edge is at 12 for 8.0 GHz and beyond 15 for 7.25 GHz, so it lies near 16 there, and the band's frequency at vmid, at which calibration runs, can sit a few percent below the target, where the window reaches higher codes (the `trim_off_high` case of the `logic` bench fails in that way). The rule kept therefore treats code 15 as the upper edge when both ends divide and applies the lone-edge rule to it, which places the code `TRIM_FULL_WIDTH`/2 below it (code 9) with the same margin that the rule keeps to a found edge. `logic/weiqpll_trim_cal.sv` and `division.pick` follow it, and the `quad` bench and `division.choose` (used by the `div` and `loop` benches) call `division.pick`. `division.choose` also takes `TRIM_FULL_WIDTH` when no window with both edges is known, as the controller does, where it used to centre the found span, so the `loop` bench's code at slow moves from 4 to 2 (window 0 to 8 at 7.0 GHz), and the `div` bench's window edges at slow move from 3.35 and 9.15 GHz to 3.50 and 9.70 GHz (`.ci/run` of 4f4af6d), still inside `div_low` and `div_high`.

With code 9, the `quad` bench of cd0a60e meets `quad_spacing` at every corner: 1.69° at tt (seed 1, clk0 to clk90, 7.25 GHz), 2.16° at slow (unchanged, its windows all have a lone edge) and 2.70° at fast (seed 15, clk180 to clk270, 6.5 GHz), with rms 0.56, 0.65 and 0.85°, duty 49.60 to 51.57% and every run dividing. The 2.0° aim is met at tt only, and the 1.5° stretch row at no corner.
