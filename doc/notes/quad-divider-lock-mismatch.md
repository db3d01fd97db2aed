# Divider lock and spacing under mismatch

**Failure.** The quad bench fails at tt and at slow (`signoff sim signoff/weiqpll.toml quad --corner tt` and `--corner slow`, schematic). Some seeded runs do not divide with the trim code that calibration picks without mismatch, and among the runs that do divide the spacing error exceeds 3°.

| corner | runs that did not divide | worst spacing of the others | rms | duty of the others | no mismatch |
|---|---|---|---|---|---|
| tt | seed 12 at 6.5 GHz | 3.27° (seed 13, 8.0 GHz, clk270 to clk0) | 1.10° | 48.92 to 50.52% | 0.20°, 49.89 to 50.05% |
| slow | seeds 12, 13, 16, 18 and 19 at 8.0 GHz, 16, 18 and 19 at 6.5 GHz | 9.84° (seed 2, 8.0 GHz, clk0 to clk90) | 2.28° | 47.64 to 50.53% | 0.42°, 49.30 to 49.90% |

Both runs used a 2 ps step limit. At fast every run stopped on "timestep too small" with that limit, so nothing was measured there (`quad-bench-settling.md`). The tt figures come from the first 29 runs of the tt bench, which then stopped at the failed run. The slow figures come from the 34 runs that divided. The spacing without mismatch includes up to 0.14° of unsettled converter bias (`quad-bench-settling.md`).

At tt, seed 12 at 6.5 GHz ran band 11, coarse 0.329 V and trim 7. Its clk0 and clk180 settled at 1.076 GHz, a sixth of the 6.45 GHz clock, while clk90 and clk270 toggled near 3.2 GHz with periods of 0.29 to 0.33 ns. At slow the failed runs show clk0 periods up to 4.5% off two clock periods, or a few edges only, in the last 1.5 ns.

**Cause.** Not isolated. No run has yet split the error between the oscillator, the divider and the converters. Two causes are likely and were not separated:

- The divider keeps the code that calibration picks without mismatch. The seed's own divider mismatch and the oscillator's swing in the band that the seed needs (up to three bands from the nominal one) move the lock window, so some seeds sit at or past its edge. A divider near the edge of its window shows a large spacing error before it stops dividing. The loop's own trim calibration runs on each die with its mismatch, which the bench does not repeat.
- The converters' input inverters, which gave up to 2.19° in ten seeds with mismatch in converters and drivers alone (`div-c2c-mismatch.md`). At slow the divider swing and the edge rate are lower, so the same offset gives more phase.

The tt deck of seed 12 at 6.5 GHz was rerun outside the bench with other codes (2 ps step, 13.5 ns, measured from 12 ns). Trim 8 did not divide either, trim 6 divided with spacing errors up to 6.92° and duty down to 47.08%, and trim 5 divided with up to 4.13° and 49.03 to 49.31%. The window of this seed lies below the nominal code 7, and the error grows toward its edge. Codes under 5 were not run.

**Fix.** None yet. The next runs are the failed and worst seeds with mismatch on one block at a time, and the same seeds with the trim code recalibrated for the mismatched divider. `quad_spacing`, `duty_low` and `duty_high` stay in `signoff/pending`.
