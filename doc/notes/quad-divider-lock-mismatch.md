# Divider lock and spacing under mismatch

These runs used the earlier whole-path form of the bench and the divider's 40-fin pairs. The replay form in `quad-bench-replay.md` judges every seed at the trim that calibration picks without mismatch, and its figures replace these.

**Failure.** The quad bench fails at tt and at slow (`signoff sim signoff/weiqpll.toml quad --corner tt` and `--corner slow`, schematic). Some seeded runs do not divide with the trim code that calibration picks without mismatch, and among the runs that do divide the spacing error exceeds 3°.

| corner | runs that did not divide | worst spacing of the others | rms | duty of the others | no mismatch |
|---|---|---|---|---|---|
| tt | seed 12 at 6.5 GHz | 3.27° (seed 13, 8.0 GHz, clk270 to clk0) | 1.10° | 48.92 to 50.52% | 0.20°, 49.89 to 50.05% |
| slow | seeds 12, 13, 16, 18 and 19 at 8.0 GHz, 16, 18 and 19 at 6.5 GHz | 9.84° (seed 2, 8.0 GHz, clk0 to clk90) | 2.28° | 47.64 to 50.53% | 0.42°, 49.30 to 49.90% |

Both runs used a 2 ps step limit. At fast every run stopped on "timestep too small" with that limit, so nothing was measured there (`quad-bench-settling.md`). The tt figures come from the first 29 runs of the tt bench, which then stopped at the failed run. The slow figures come from the 34 runs that divided. The spacing without mismatch includes up to 0.14° of unsettled converter bias (`quad-bench-settling.md`).

At tt, seed 12 at 6.5 GHz ran band 11, coarse 0.329 V and trim 7. Its clk0 and clk180 settled at 1.076 GHz, a sixth of the 6.45 GHz clock, while clk90 and clk270 toggled near 3.2 GHz with periods of 0.29 to 0.33 ns. At slow the failed runs show clk0 periods up to 4.5% off two clock periods, or a few edges only, in the last 1.5 ns.

**Cause.** Not isolated. No run has yet split the error between the oscillator, the divider and the converters. Two causes are likely and were not separated:

- The divider keeps the code that calibration picks without mismatch. The seed's divider mismatch and the oscillator's swing in the band that the seed needs (up to three bands from the nominal one) move the lock window, so some seeds sit at or past its edge. A divider near the edge of its window shows a large spacing error before it stops dividing. The loop's trim calibration runs on each die with its mismatch, which the bench does not repeat.
- The converters' input inverters, which gave up to 2.19° in ten seeds with mismatch in converters and drivers alone (`div-c2c-mismatch.md`). At slow the divider swing and the edge rate are lower, so the same offset gives more phase.

The tt deck of seed 12 at 6.5 GHz was rerun outside the bench with other codes (2 ps step, 13.5 ns, measured from 12 ns). Trim 8 did not divide either, trim 6 divided with spacing errors up to 6.92° and duty down to 47.08%, and trim 5 divided with up to 4.13° and 49.03 to 49.31%. The window of this seed lies below the nominal code 7, and the error grows toward its edge. Codes under 5 were not run.

**Fix.** The bench now calibrates the trim of every seeded run on its mismatched path, by the rule of the trim calibration in `doc/logic.rst`. A trial runs the whole path from the settled nominal state (`quad-bench-settling.md`) at one code, and the code divides when every output period over 10.5 clock cycles is within 2% of two clock periods and clk0 moves by at most 5° against the clock. The search tries the centre and the two edges of the window found without mismatch, then a binary search steered by the output frequency, then `edge` of the div bench on each side. The code is the centre of a window with both edges or neither inside the range, or half the full window found without mismatch from a lone edge, or half of the default 12 codes when that window is open too. A run with no dividing code, or whose code does not divide over the 16 measured cycles, is counted in `undivided_runs` (row `quad_undivided`, max 0) and left out of the spacing and duty figures.

**Result at tt.** The tt run of this bench (`signoff sim signoff/weiqpll.toml quad --corner tt`, schematic, 2 ps, commit ba94e48) stopped at its end on two runs whose clock ran 2.3% below 8.0 GHz (seeds 1 and 18), so it printed no figures. The bench now prints that offset instead of stopping on it. The figures below come from its per-run lines.

| figure | tt |
|---|---|
| runs that divide | 31 of 40, and seeds 1 and 18 at 8.0 GHz divided but were not logged |
| undivided runs | 7: seed 12 at both frequencies and 16 at 6.5 GHz with no dividing code, 16 at 8.0 GHz, 18 at 6.5 GHz and 19 at both with the picked code not locked |
| worst spacing | 2.894° (seed 13, 6.5 GHz, clk270 to clk0, trim 7) and 2.893° (seed 13, 8.0 GHz) |
| rms spacing | 1.00° |
| duty | 49.43% (seed 13, 6.5 GHz, clk90) to 50.59% (seed 9, 8.0 GHz, clk0) |
| picked codes | 7 and 8 at 6.5 GHz, 1 and 2 at 8.0 GHz |
| windows | 0 to 13, 14 or 15 at 6.5 GHz, 0 to 7 or 8 at 8.0 GHz |
| no mismatch | 0.20°, 6.494 and 7.994 GHz |

The windows that the trials find are much wider than those of the cold 13.5 ns runs, in which seed 12 at 6.5 GHz divided at codes 5 and 6 only. A trial starts with the divider locked, and a divider just outside its window slips slowly, so 10.5 clock cycles often do not show it. The trials are also not monotonic near an edge (seed 16 at 8.0 GHz divided at codes 1, 4 and 7, failed at 0, 8 and 9, and the picked code 4 moved by 9.6° over the 16 measured cycles), and seed 12 failed at every code tried (7, 15, 0, 3 and 1 at 6.5 GHz) because the steering sign of a slipping divider is noisy over so few cycles. Codes 5 and 6 were not tried. Seeds 12 and 16 also run in another band than the nominal one, and their clock drifts by several percent through every trial (`quad-bench-settling.md`). The trial is shorter than the 16-cycle count window of the calibration itself (256 clock cycles), and the undivided runs at tt are not yet a finding about the design.

At fast (`signoff sim signoff/weiqpll.toml quad --corner fast`, schematic, commit f546f91) the run was stopped after 30 of its 40 seeded runs (seeds 0 to 14), because about half of its runs stopped at 2 ps and were rerun at 1 ps. In those 30 runs seed 12 did not divide at either frequency (bands 4 and 9 against the nominal 1 and 6), the worst spacing was 3.565° (seed 13, 8.0 GHz, clk270 to clk0, trim 7), the rms 0.99° and the duty 49.10 to 50.58%. Without mismatch the spacing was within 0.032° (6.498 and 7.998 GHz).

Not run yet: slow with this bench, and the split of the error by putting mismatch on one block at a time. `quad_spacing`, `duty_low`, `duty_high` and `quad_undivided` stay in `signoff/pending`.
