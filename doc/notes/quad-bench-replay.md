# Quadrature bench, replay form

The quad bench (`bench/quad.py`) judges the spacing and duty rows and `quad_undivided` at tt, slow and fast. Each seed is simulated in two decks. The recording deck holds the oscillator with the bias cell and the real loads of ck and ckb (the divider at the trim under test and the prescaler's input stage), with the seed's draws in all of them. It retunes the seed to the target and records one settled clock period. The replay deck drives that period, repeated and time-scaled to exactly the target, into the seed's divider, converters, drivers, 20 fF lane loads, the phase loads and the input stages of the feedback divider and prescaler, with the bias cell supplying vtail. Every transistor of both decks carries its seed's `delvtrand` (σ = avt_mv_um / sqrt(fins × 0.0705 µm × L), numpy Generator seeded with the seed index, draws in the same order whatever the blocks).

| deck | contents | length | judged over |
|---|---|---|---|
| probe | bias, oscillator, divider, prescaler input | 2.2 ns, cold | clock from 1.3 ns |
| recording | as the probe | 3.0 ns, cold | clock from 1.8 ns, last whole period recorded |
| replay | recorded clock behind 200 Ω, bias, divider, four converters and drivers, lane loads, phase loads, input stages of fbdiv and pre | 5 ns and 16 clock cycles, cold | the last 16 clock cycles |
| whole path (`make quad-check` only) | the transistor oscillator straight into the replay's path | 12 ns and 16 clock cycles, cold | the last 16 clock cycles |

## Operating point and trim

Without mismatch, the band search of the logic (four successive-approximation steps at vmid, then the nearer neighbour) runs on probes of the recording deck at trim 8. Two more probes at coarse 0.25 and 0.45 V give the band's coarse curve. The nominal coarse is then retuned on recordings until the clock is within 0.5% of the target.

The nominal trim is found on the replay deck without mismatch by the rule of the trim calibration (`doc/logic.rst`). A binary search steered by the output frequency finds a dividing code, and two searches find the last dividing code on each side, each trying the end of the range first. The code is the centre of a window with both edges or neither in the range, or `TRIM_FULL_WIDTH`/2 (6) codes from a lone edge, with the width of a closed window at the other frequency when there is one. Each trial is a full replay run, so the trial at the picked code also gives the nominal spacing and duty.

A seed is measured at that nominal code, as a die calibrated on the nominal window would be. A seed's calibration would move toward its window centre, so the nominal code is the conservative choice while it divides. A seeded replay that does not divide there (output periods beyond 2% of two clock periods, or clk0 moving by more than 5° against the clock) counts in `undivided_runs` and is left out of the spacing and duty figures.

## Retuning

Each seed is retuned, because its bias and oscillator draws move its clock by −8 to −15% at the nominal band and coarse. The first run is a probe at the nominal band and coarse of 6.5 GHz, and it serves both frequencies, because the draws scale every band alike (seeds 2 and 13 at tt read 0.9786 and 0.9224 of the nominal clock in band 8 and 0.9778 and 0.9202 in band 12). It scales the nominal band's coarse curve to the measured frequency and solves it for the target. Later runs in the same band take the slope between the last two runs. When coarse would leave 0.2 to 0.5 V, the band moves by as many steps as the remaining ratio asks for, and the next run is at vmid. In band 15 or band 0 coarse goes to its limit instead, and a slope that would leave the levels already bracketing the target is replaced by their midpoint. Only a recording within 0.5% of the target ends the search, and a seed that takes more than six runs fails the bench. A seed that misses the target in band 15 at 0.5 V (or band 0 at 0.2 V) cannot reach it, and it is printed in `unreached_runs` and counted in `undivided_runs` (`quad-bench-stops.md`). The bench prints the largest remaining offset as `clock_offset_max_pct`. In 6 ns recordings of seeds 18 and 19 at tt, the clock read from 1.8 to 3.0 ns lay 0.04% above its value from 5 to 6 ns, and a probe read from 1.3 to 2.2 ns lay 0.08% above it.

## Why the replay is exact

The replay source stands for the ring's output stage behind a source resistance R of 200 Ω × rscale. Its voltage is the recorded node voltage plus R times the recorded load current, which zero-volt probes between the ring and its loads read in the recording. The replay deck's load on ck and ckb is the recording's load (the same copies of the seed's divider and prescaler input devices, at the same trim, with the same wire load), so the loaded node repeats the recorded waveform whatever R is. R only sets how strongly the node follows a difference between the two loads. Because R is a resistor, no ideal source sits on the node.

The bench checks the replay in every run. Over the replay's last period it compares ck and ckb with the recording (largest difference printed as `replay_error_mv`), and it compares the times of their crossings of half the supply, less their common shift, which moves no output phase (`replay_skew_fs`). The recorded crossings are taken round the period, as the replay repeats it, and a net with no crossing of an edge in either fails the bench (`quad-bench-stops.md`).

Two things are not carried over. The recording is one clock period, so any difference between even and odd clock periods that the divider's half-rate load current imposes on ck is averaged away, and the oscillator's drift after 3 ns is left out. The whole-path check below measures both together. The time scaling to the target changes the edge rates by at most the 0.5% retune tolerance.

## Replay source

The period is resampled at 48 points and replayed as its first 16 harmonics, sine sources in series, all at exact multiples of the target frequency, so the waveform repeats with exactly the target period and is continuous at the wrap. A PWL source was tried first. Its breakpoints at every sample cut the time step, so a replay cost about 2.4 times as much CPU time, and its straight segments moved the worst pair by 0.10° and 0.14° against the harmonic form (seeds 13 and 6 below). The harmonic form changed by at most 0.01° with 128 samples and 24 or 40 harmonics, and by at most 0.03° with a 0.5 ps step limit in place of 2 ps. These comparisons were scratch runs outside signoff at tt (schematic, corner files of `signoff sim`), with recordings at band 8, coarse 0.35 V and trim 8 replayed at 6.5 GHz.

The harmonic source starts at the recorded rising crossing of ck − ckb. A start one twentieth of a period earlier left the divider's clock coupling capacitors charged away from their running value, and the spacing then took over 10 ns to settle.

## Cold start and settling

Every replay starts from its operating point. The divider ring is kicked by `.ic` on i and ib at ±2 mV around their balanced operating level, read first from an operating point of the same deck, and a seed whose ring already sits 2 mV or more off balance is not kicked. The earlier kick of the whole-path bench (i at vdd − 0.1 V, ib at vdd − 0.25 V) charged the converters' 60 fF coupling capacitors to the forced imbalance, which then decayed through the 40 kΩ self-bias resistors. In the nominal replay at 6.5 GHz and trim 8 (PWL form, scratch run at tt) the worst pair read 4.64° in the 16 cycles to 4.46 ns and 0.10° to 10.46 ns with that kick, and 0.51° and 0.04° with the small one. The converters' operating points are hinted at half the supply, and a deck with no operating point under the hint runs again without it. A deck that still finds none starts from its seed's bias cell settled alone (`quad-bench-stops.md`).

The settle was chosen from the worst pair of two seeds in 10.46 ns replays (harmonic form, scratch runs at tt, 6.5 GHz, trim 8), measured over the 16 clock cycles before each time.

| settle before the 16 cycles | 3 ns | 4 ns | 5 ns | 6 ns | 7 ns | 8 ns |
|---|---|---|---|---|---|---|
| seed 13, worst pair | 2.711° | 2.763° | 2.789° | 2.769° | 2.799° | 2.776° |
| seed 6, worst pair | 2.582° | 2.496° | 2.464° | 2.445° | 2.449° | 2.427° |

At 5 ns every pair of both seeds lies within 0.07° of its value at 8 ns, and the worst pair within +0.04°. The readings at 6 to 8 ns differ by up to 0.03° from window to window with no trend. The bench uses 5 ns.

With the converters of attempt 1 (`quad-spacing-attempts.md`) the settling is slower and not one-sided. Replays of 10 ns and 16 cycles (scratch runs of the bench's functions at tt, schematic, branch quad3, design of commit a80ee43, each seed's recording and nominal code) gave these worst pairs:

| settle before the 16 cycles | 3 ns | 4 ns | 5 ns | 6 ns | 8 ns | 10 ns |
|---|---|---|---|---|---|---|
| seed 13, 6.5 GHz, trim 7 | 2.865° | 2.694° | 2.594° | 2.537° | 2.471° | 2.452° |
| seed 2, 6.5 GHz, trim 7 | 2.012° | 1.851° | 1.751° | 1.692° | 1.630° | 1.606° |
| seed 9, 6.5 GHz, trim 7 | 0.827° | 0.774° | 0.717° | 0.677° | 0.626° | 0.611° |
| seed 12, 8.0 GHz, trim 6 | 2.060° | 1.665° | 1.690° | 1.792° | 1.876° | 1.899° |

Three of the seeds read high at 5 ns, by up to 0.15°, but seed 12 at 8.0 GHz reads 0.21° low, because its clk180 pair still grows after 5 ns. The duty moved by at most 0.03% between 5 and 10 ns. The worst figure of the tt run (seed 13) is conservative, but a seed's figure can be up to about 0.2° under its settled value, so a shorter settle is not taken and the 5 ns settle stays an open limitation.

## Restricting mismatch

`QUAD_BLOCKS` (a comma list of bias, vco, div2, c2c, drv and load, where load is the phase loads and the input stages of fbdiv and pre) keeps the draws of the other blocks at zero. Each transistor still takes its draw in the same order, and a block's draws therefore do not depend on the others. `make quad-split` runs the bench with mismatch on each of bias, vco, div2, c2c and drv alone, and on the bias with each of the others, at tt and at `QUAD_CORNER` (slow by default), pinned with `taskset -c $(CORES)`. Each run's figures go to `build/quad-split/CORNER.BLOCKS.txt`. For debugging, `QUAD_SEEDS` (a comma list of seed indices) and `QUAD_GHZ` (6.5 or 8.0) narrow a run to some seeds at one frequency, after the same nominal search as a whole run.

## Check against the whole path

`make quad-check` runs seeds 0 and 1 at both frequencies through the replay and through the whole path, a cold 12 ns run of the transistor oscillator into the same path, at the seed's retuned band and coarse. It was first not run to its end, because the three corner runs below took the cores, and tt has only the scratch runs described here. In its place, scratch runs at tt (the bench's functions, schematic, commit 69183bb) compared seed 0 at both frequencies, at the band, coarse and trim of its bench run. The whole path was still settling at its end, by up to 0.04° a nanosecond, and each pair was moving toward its replay value.

| seed 0 | replay, 5 ns settle | whole path, 16 cycles to 14.46 ns | largest pair difference |
|---|---|---|---|
| 6.5 GHz, band 8, coarse 0.389 V, trim 7 | −0.42, −0.78, +0.18, +1.03°, duty 49.85 to 50.22% | −0.27, −0.97, +0.35, +0.89°, duty 49.84 to 50.25% | 0.18° |
| 8.0 GHz, band 11, coarse 0.457 V, trim 8 | −1.18, +0.22, −0.34, +1.31°, duty 49.43 to 49.86% | −1.00, −0.04, −0.21, +1.23°, duty 49.47 to 49.88% (to 14.0 ns) | 0.26° |

The worst pair read 0.06° and 0.07° higher in the replay than in the whole path, and the duty agreed within 0.04%. The pair differences are of the size of the whole path's drift over its last 2 ns, so the runs do not separate the replay's error from the whole path's settling. The replays took 26 and 18 CPU seconds with 12 and 8 for their recordings, against 65 and 55 for the whole path.

`make quad-check QUAD_CHECK_CORNERS="slow fast"` then ran to its end at slow and fast on the design of b3d3fa9 (schematic, 380 and 366 CPU seconds). Each seed runs through the replay (5 ns settle) and through the whole path, a cold run of the transistor oscillator into the same path measured over the 16 clock cycles to 12 ns plus those cycles. The worst pair of each run, in degrees:

| corner | seed 0, 6.5 GHz | seed 0, 8.0 GHz | seed 1, 6.5 GHz | seed 1, 8.0 GHz |
|---|---|---|---|---|
| slow, replay against whole path | 0.51 against 0.43 | 0.66 against 0.53 | 0.52 against 0.20 | 0.61 against 0.28 |
| fast, replay against whole path | 1.59 against 1.80 | 0.37 against 0.58 | 3.26 against 2.81 | 0.63 against 0.34 |

The largest difference of a single pair was 0.69° at slow and 0.48° at fast, and the duty agreed within 0.09%. At slow the replay reads every worst pair higher. At fast it reads seed 0 0.21° lower at both frequencies, so the replay is not conservative there by up to that much. Measured over the same 5 ns as the replay, the whole path reads 2.6 to 7.0°, because the transistor oscillator is still settling then, which is why the check measures it later. The miss of `quad_spacing` at fast (5.15°) is 2.15° over its limit and does not turn on that difference.

## Results

`signoff sim signoff/weiqpll.toml quad --corner C` of commit 69183bb, schematic, with the three corners run at once on three processors.

| figure | tt | slow | fast |
|---|---|---|---|
| worst spacing error (`spacing_err_deg`) | **5.27°** (seed 18, 8.0 GHz, clk270 to clk0) | **3.27°** (seed 6, 8.0 GHz, clk180 to clk270) | no figure, **3.61°** (seed 13, 6.5 GHz) in 31 dividing runs |
| duty (`duty_min_pct` to `duty_max_pct`) | 47.34% (seed 19, 8.0 GHz, clk0) to 50.55% (seed 9, 6.5 GHz, clk0) | 49.20% (seed 19, 8.0 GHz, clk0) to 50.58% (seed 9, 6.5 GHz, clk0) | no figure, 49.56 to 50.80% in 31 dividing runs |
| runs not divided at the nominal trim | 0 | 0 | no figure, **seed 12 at both frequencies** (clk0 stalled) |
| rms spacing of all seeded pairs | 1.30° | 1.05° | no figure |
| without mismatch | 0.24°, 49.80 to 50.14% | 0.21°, 49.97 to 50.02% | within 0.07° |
| nominal band and trim, 6.5 and 8.0 GHz | 8 and 11, trim 7 and 8 (windows 0 to 15, 0 to 14) | 12 and 14, trim 5 and 1 (windows 0 to 11, 0 to 7) | band 1 and 6, trim 7 and 7 (windows 0 to 15 at both) |
| largest clock offset after retuning | 0.49% | 0.45% | no figure |
| replay against the recording | 2.66 mV, 76 fs | 2.25 mV, 66 fs | no figure |
| CPU seconds | 2012 | 2020 | not printed |

At fast every replay stopped on "timestep too small" at the 2 ps step limit within the first 5 ps, on node en, trim0 or ck, and ran again at 1 ps. A cwire load on en and the trim nets, supplies tied straight to en and the trim nets, gear, xmu = 0.4, itl4 = 100, rshunt and a lower gmin did not remove the stop in a copy of the nominal 6.5 GHz deck. The stop came from the converter's dummy output, which now carries a load (`quad-converter-dummy-step.md`). The reruns make the fast corner the most expensive. The fast run of commit 69183bb ended without figures. Seed 4 at 6.5 GHz recorded a ck edge that crossed half the supply twice, and the replay check then required exactly one crossing and failed the bench. The check now matches every recorded crossing with its nearest replayed one, and the fast corner has not been run again since. The fast column comes from the per-run lines of the failed run (33 of 40 seeded runs judged).

## Cost

At tt the bench of commit 69183bb took 2012 CPU seconds in 163 runs (probes, recordings and replays) and one operating point a replay. A probe took about 7 CPU seconds, a recording about 8 to 12 and a replay 17 to 26. `cpu_seconds` counts the bench and every ngspice run it waited for, failed ones included. The cost of the current bench is in `quad-bench-cpu.md`.
