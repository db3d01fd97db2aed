# CPU time of the vco bench

The vco bench runs 52 transients of the oscillator with its bias, divider, four converters and prescaler as load: 16 bands at coarse 0.2, 0.35 and 0.5 V with fine at 0.35 V, and four more points around vmid in band 8 for kc and kf. Each run was 3 ns long at a 1 ps step limit, and the bench took 1825 CPU seconds at tt and 1707 s at slow in CI (commit 16a870b, under load).

## Changes

The step limit is now 1.5 ps. Every run counts the time points in each whole period after the 1.3 ns settle, and at least 50 are required. A band whose fastest point (coarse 0.5 V) gets fewer is repeated at 1 ps, and the bands above it start at 1 ps. Every point of a band runs at the same step, so kc and kf take no step error between their points. At tt the fastest point (band 15, 11.05 GHz) gets 60 steps a period at 1.5 ps.

The runs now stop at 2.5 ns instead of 3 ns. In 1 ps runs at tt (bands 0 and 15), the frequency measured from 1.3 to 2.5 ns is 0.013 to 0.017 % above the one measured from 1.3 to 3 ns. The shift is nearly the same in every band, so the overlaps and gains keep it out.

The decks use the default solver. KLU matched its figures to the printed digits at band 15, coarse 0.5 V and a 1 ps step, and took 11 % less CPU, but at fast it failed the transient's operating point of the `pfdcp` and `model` benches' oscillator decks (band 8 and band 0 at coarse 0.361 V) on the bias cell's enable node, in the faults of the `.ci/run` of b0cc50a, while the same decks ran with the default solver at 1 and 1.5 ps. KLU was taken out of these decks.

The fit of the model and loop benches and the drift bench call the same runs, which still last 3 ns at a 1 ps step.

## Step limits that failed

A 2 ps limit stopped on "timestep too small" (trouble at xbias.enb) in 9 of 34 runs of a whole tt sweep, at times from 1.5 to 2.9 ns, in bands 1, 5, 6, 7, 8, 9, 11, 12 and 13. That sweep had a 1 TΩ shunt on every node. Repeating the stalled bands at 1.5 ps cost more than the larger step saved, and the sweep took 1491 CPU seconds. With gmin = 1e-11, three of five stalled points still stalled at the same times. Every stalled point ran through at 1.5 ps. A 3 ps limit stopped in band 0 as well.

At fast (−40 °C, 0.735 V) xbias.enb sits within 0.2 µV of ground and crosses it, and the runs stalled at both 1.25 and 1.5 ps. The first point of each of bands 0 to 3 stalled at 1.5 ps, and four points of bands 0, 3, 8 and 12 stalled at 1.25 ps. A run that stalls therefore makes its band repeat at 1 ps, and the bands above it stay at 1 ps. The bench prints which band stalled, and its CPU time counts the stalled run. A stall at 1 ps fails the bench.

The stalls at fast came from the converter outputs, which the deck had left without their drivers, not from the bias cell that ngspice named (`bias-enable-node-step.md`). With each converter driving its driver and lane load, and the prescaler on clk180, the fast sweep ran every band at 1.5 ps (bands 14 and 15 at 1 ps, for the 50 steps a period) with no stall. It took 629 CPU seconds on two cores otherwise idle, against 1056 in the CI run of b0cc50a, where the sweep ran at 1 ps under load. Its rows against that CI run's, as the README gives them: `vco_low` 5.693 (5.69) GHz, `vco_high` 13.637 (13.64) GHz, `band_overlap` 59.666 (59.68) %, `vco_vmid_high` 12.727 (12.73) GHz and `vco_vmid_low` 6.290 (6.29) GHz (`signoff sim signoff/weiqpll.toml vco --corner fast` on the tree committed as 86519f1, schematic).

## Results

The runs below were made on one core while the other seven ran other benches, so their CPU figures read higher than on a quiet machine. A 3 ns run at a 1 ps step took 30 to 35 CPU seconds on that core, against 27 s on a quiet one.

| Corner | Before (CPU s) | After (CPU s) | Runs after |
|---|---|---|---|
| tt | 1825 | 919 | 52 at 1.5 ps, none repeated |
| fast | about 2080 | 1260 | 52 at 1 ps, after one stalled run at 1.5 ps |
| slow | 1707 | not run | |

At tt (branch cpu-vco, schematic), every printed figure is compared below with the CI run of commit 16a870b.

| Figure | Before | After |
|---|---|---|
| fmin_ghz | 4.05023 | 4.0505 |
| fmax_ghz | 11.0492 | 11.0461 |
| overlap_min_pct | 59.3304 | 59.2837 |
| width_min_pct | 17.9361 | 17.9139 |
| kc_ghz_per_v | 4.32468 | 4.32192 |
| kf_ghz_per_v | 0.860948 | 0.862306 |
| kc_ratio_min | 0.863051 | 0.86298 |
| kc_ratio_max | 1.07913 | 1.07905 |
| fvmid_low_ghz | 4.53857 | 4.53884 |
| fvmid_high_ghz | 10.2508 | 10.249 |
| duty_pct | 50.3759 | 50.357 |
| skew_ps | 0.729824 | 0.679131 |
| swing_ck_v | 0.60854 | 0.607935 |
| swing_tail_v | 0.51988 | 0.518367 |
| power_mw | 2.13101 | 2.13125 |

Every point's frequency moved by less than 0.03 % (most in band 15 at coarse 0.5 V), and every band overlap by less than 0.05 points.

The CI log at fast holds only the 48 range points and no figures. Against those points, the fast run on cpu-vco (schematic) moved every frequency by +0.007 to +0.023 %, which is the shorter stop alone. Figures taken from the 48 points of each run compare as follows.

| Figure | Before | After |
|---|---|---|
| fmin_ghz | 5.6926 | 5.69329 |
| fmax_ghz | 13.6344 | 13.6368 |
| overlap_min_pct | 59.721 | 59.7214 |
| width_min_pct | 16.244 | 16.2413 |
| fvmid_low_ghz | 6.2906 | 6.29123 |
| fvmid_high_ghz | 12.7235 | 12.7264 |

The slow corner was not run after the change. Its lowest band ran at 2.97 GHz in CI, so the 1.2 ns window after settling still holds the three rising edges of ck that the measurement needs.
