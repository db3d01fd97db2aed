# CPU time of the vco bench

The vco bench measures 52 points of the oscillator with its bias, divider, four converters and prescaler as load: 16 bands at coarse 0.2, 0.35 and 0.5 V with fine at 0.35 V, and four more points around vmid in band 8 for kc and kf. Since 1a2d835 each band's points share one transient (first section). Before that each point was a transient of its own, first 3 ns long at a 1 ps step limit, and the bench took 1825 CPU seconds at tt and 1707 s at slow in CI (commit 16a870b, under load).

## One transient a band from a settled start

Commit 1a2d835 runs each band's points in one transient that starts settled, and cut the bench's CPU by 45 to 54% (tables below).

**Where the CPU went.** A 2.5 ns run at 1.5 ps at tt (band 0, coarse 0.5 V, `rusage all`) spent 0.08 s reading and expanding the netlist, 1.8 s in the operating point (dynamic gmin stepping, 698 iterations) and 13.9 s in the transient (1684 time points, 5445 iterations), 12.6 s of which loading the matrix, that is evaluating the BSIM-CMG devices. So 88% of a run was the transient, 12% the operating point, and the parse under 1%. Every run at 1.5 ps has about 1670 time points, so the 52 runs cost much alike, 10.5 CPU s each at tt (545 s on this machine), and no band stood out: a band of three points cost about 31 s, band 8 with its seven about 73 s. Of each run's 2.5 ns, 1.3 ns was settling. After the change a band of three points costs 13 to 16 CPU s at tt and band 8 30 s.

**The settle had not settled.** Cold-start runs of 8 ns at tt and 1.5 ps, measured over 6 to 8 ns, give the frequency the old 1.3 to 2.5 ns window should have read. The window read 0.07% high at band 0 and 0.11 to 0.14% high at bands 14 and 15, and ck's skew and duty and the divider tail's swing were still on their way too:

| tt, fine 0.35 V | old, 1.3–2.5 ns (GHz) | new (GHz) | cold start, 6–8 ns (GHz) | skew old / new / 6–8 ns (ps) | duty old / new / 6–8 ns (%) |
|---|---|---|---|---|---|
| band 0, coarse 0.2 | 4.05065 (+0.076%) | 4.04736 (−0.005%) | 4.04755 | 0.58 / 1.09 / 1.07 | 50.29 / 50.44 / 50.44 |
| band 0, coarse 0.35 | 4.53923 (+0.074%) | 4.53574 (−0.003%) | 4.53586 | 0.24 / 0.68 / 0.67 | 50.18 / 50.31 / 50.31 |
| band 14, coarse 0.2 | 8.56693 (+0.123%) | 8.55491 (−0.017%) | 8.55640 | 0.01 / 0.28 / 0.27 | 50.10 / 50.24 / 50.24 |
| band 15, coarse 0.2 | 9.22915 (+0.137%) | 9.21511 (−0.015%) | 9.21650 | −0.02 / 0.25 / 0.24 | 50.09 / 50.23 / 50.23 |
| band 15, coarse 0.35 | 10.24895 (+0.119%) | 10.23494 (−0.018%) | 10.23678 | −0.25 / 0.04 / 0.04 | 49.91 / 50.04 / 50.05 |
| band 15, coarse 0.5 | 11.04623 (+0.111%) | 11.03477 (+0.007%) | 11.03396 | −0.36 / −0.08 / −0.06 | 49.82 / 49.90 / 49.95 |

The divider tail's swing at these points read 0.518 to 0.551 V in the old window, 0.530 to 0.558 V in the new and 0.530 to 0.557 V from 6 to 8 ns.

Two things drift after a cold start:

- The operating point holds ring node p0 and ck at ground and n0 and ckb at the supply. When the ring starts, the mean of each node steps by about half the supply, and the 30 fF couplers behind 50 kΩ take the step: the divider's tails on ck and ckb, and the ring's dummy loads on p0, n0, p1 and n1. They return with a time constant of about 2 ns. At band 0 and coarse 0.35 V, `xdiv.tail1` averaged 0.70 V in the first periods, 0.51 V at 2.5 ns and 0.43 V at 8 ns against a vtail of 0.426 V, and the frequency fell with it as the tail gates' load on ck changed. The tail on ck starts high and the one on ckb low, which is why skew and duty moved too.
- The band bits rose at 10 to 30 ps, so the switch nodes that a set bit opens start at ground and the keeper lifts them over about 2 ns (`vco-bank-keeper.md`). Band 15 at coarse 0.5 V started at 10.57 GHz, overshot to 11.05 GHz at 1.25 ns and came down to 11.034 GHz.

**Change.** `band_deck` starts p1, n1, ck and ckb at half the supply and p0 and n0 0.1 V below and above it, and holds the band bits from the operating point. The ring starts at once. At band 0 and coarse 0.5 V the frequency read 4.9264, 4.9264, 4.9261 and 4.9261 GHz over 0.3–1.3, 0.5–1.5, 1.5–2.5 and 2–3 ns, and at band 15 11.0348, 11.0325 and 11.0328 GHz over 0.5–1.5, 1.5–2.5 and 2–3 ns. The band's points then follow one another in the same transient. The first is measured from 0.5 to 1.5 ns, and for each next one coarse or fine ramps over 10 ps to its value 0.25 ns before its 1 ns window. After a step the frequency settles within three periods: at band 15, from coarse 0.5 to 0.35 V, the period after the one that holds the step was 0.40% long, the next 0.06%, and the following ones were within the period-to-period scatter of about 0.03%. At 0.25 ns that is 2.5 periods before the window at band 15 and one at band 0. A band of three points is one 4.0 ns run with one operating point instead of three 2.5 ns runs with three, and band 8 with seven points is one 9.0 ns run. Each point's window is written to its own `vco_bBB_cCCC_fFFF.dat`, which `doc/plots.py` reads whole.

The step rule is kept. Each band lists its fastest point first, and the run writes ck at the end of that point's window. If a period there has fewer than 50 time points, the run is stopped (about 7 of 15 CPU s at band 15) and the band runs again at 1 ps. The bands run two at a time, and a band starts at the finest step that any band has needed so far. A stall repeats the band at 1 ps as before. At fast, band 15 got 48 steps a period at 1.5 ps and ran again at 1 ps. Band 14, which needed 1 ps before, now reads 12.848 GHz at coarse 0.5 V with 51 steps a period and stays at 1.5 ps. No run stalled at any corner.

The single-point runs (`deck`, `run_points`) that `pllsim/fit.py`, `pllsim/characterise.py`, `bench/pfdcp.py`, `bench/vco_drift.py` and `pllsim/noise.py` use (now in `pllsim/oscillation.py`) keep their cold start, 3 ns and 1 ps. Their decks were compared with those of e2180ba, byte for byte, over 576 cases of band, coarse, fine, supply, step and stop.

**Resolution.** The frequency is the count of whole periods over the time between the first and last rising crossing of ck in the window. A crossing misplaced by a whole step would move a 1 ns window's frequency by 0.15% at 1.5 ps and 0.10% at 1 ps, against 0.125% for the old 1.2 ns window at 1.5 ps. Interpolating the crossings does much better. The per-period frequencies at band 15 scatter by about ±0.03%, and the new figures agree with the 6 to 8 ns cold-start runs within 0.02% (table above). Every frequency of the bench moved by −0.061 to −0.153% at tt, each toward its settled value. The largest, band 15 at coarse 0.2 V, is at the new window's 0.15% and is the old window's error there (+0.137% against the cold-start run). At tt the overlaps and the least width moved by less than 0.17 percentage points and kc and kf by under 0.07%.

**Results.** `signoff sim signoff/weiqpll.toml vco --corner C --out DIR` (schematic) was run at tt, slow and fast one at a time, on the tree committed as 1a2d835, on 8 cores that other bench runs were also using (load 15 to 30). The baseline was the same command on a copy of e2180ba, run on the same machine the same day (tt before the change, slow and fast after it).

| Corner | CI of b3d3fa9 (CPU s) | e2180ba here (CPU s) | 1a2d835 (CPU s) | Runs after |
|---|---|---|---|---|
| tt | 565 | 545 | 250 | 16 band runs at 1.5 ps |
| slow | 497 | 495 | 273 | 16 band runs at 1.5 ps |
| fast | 630 | 601 | 321 | 15 at 1.5 ps, band 15 stopped after its first window and run again at 1 ps |

Every printed figure, before (e2180ba) and after (1a2d835):

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| fmin_ghz | 4.05065 | 4.04736 | 2.97118 | 2.96899 | 5.69299 | 5.68929 |
| fmax_ghz | 11.0462 | 11.0348 | 8.97969 | 8.98009 | 13.6366 | 13.624 |
| overlap_min_pct | 59.2834 | 59.4464 | 59.6732 | 59.7309 | 59.666 | 59.722 |
| overlap_00_pct | 89.1972 | 89.2381 | 87.3765 | 87.3785 | 90.1861 | 90.1694 |
| overlap_01_pct | 78.0279 | 78.0453 | 78.6092 | 78.663 | 77.6459 | 77.6593 |
| overlap_02_pct | 87.5302 | 87.5734 | 85.4066 | 85.4445 | 88.7052 | 88.7314 |
| overlap_03_pct | 70.5692 | 70.5925 | 74.0157 | 73.9448 | 68.1748 | 68.1718 |
| overlap_04_pct | 85.1416 | 85.2183 | 82.9508 | 82.9625 | 86.5421 | 86.5876 |
| overlap_05_pct | 74.0354 | 74.0337 | 74.7952 | 74.8251 | 73.5807 | 73.6226 |
| overlap_06_pct | 82.5056 | 82.5475 | 80.0239 | 80.0525 | 84.238 | 84.2596 |
| overlap_07_pct | 67.912 | 67.8729 | 72.7675 | 72.246 | 64.8614 | 64.8496 |
| overlap_08_pct | 79.1366 | 79.1759 | 76.7206 | 76.7192 | 81.09 | 81.1591 |
| overlap_09_pct | 68.4725 | 68.5389 | 69.4313 | 69.3808 | 68.2213 | 68.2581 |
| overlap_10_pct | 74.8066 | 74.8647 | 72.1653 | 72.2136 | 77.3155 | 77.3421 |
| overlap_11_pct | 62.5555 | 62.6491 | 65.4215 | 65.4437 | 60.8042 | 60.8554 |
| overlap_12_pct | 69.1807 | 69.2648 | 66.6544 | 66.7241 | 72.1578 | 72.2161 |
| overlap_13_pct | 59.2834 | 59.4464 | 60.1233 | 60.3035 | 59.666 | 59.722 |
| overlap_14_pct | 61.775 | 61.9241 | 59.6732 | 59.7309 | 65.2326 | 65.3287 |
| width_min_pct | 17.924 | 17.9721 | 19.0264 | 19.0409 | 16.2399 | 16.2619 |
| kc_ghz_per_v | 4.32135 | 4.32407 | 3.72585 | 3.72568 | 5.10119 | 5.10172 |
| kf_ghz_per_v | 0.86224 | 0.861867 | 0.74192 | 0.740373 | 1.00776 | 1.01016 |
| kc_ratio_min | 0.863111 | 0.863284 | 0.879067 | 0.879509 | 0.869483 | 0.869158 |
| kc_ratio_max | 1.07916 | 1.07887 | 1.0317 | 1.03282 | 1.06802 | 1.06792 |
| fvmid_low_ghz | 4.53923 | 4.53574 | 3.35801 | 3.3555 | 6.29036 | 6.28715 |
| fvmid_high_ghz | 10.249 | 10.2349 | 8.27353 | 8.2729 | 12.7266 | 12.7126 |
| duty_pct | 50.3514 | 50.5059 | 50.7609 | 50.6767 | 49.6584 | 50.4474 |
| skew_ps | 0.664134 | 1.13715 | 1.60415 | 1.96119 | -0.399661 | 0.722918 |
| swing_ck_v | 0.607964 | 0.609588 | 0.532534 | 0.534135 | 0.657616 | 0.659015 |
| swing_tail_v | 0.518438 | 0.53034 | 0.470128 | 0.476438 | 0.539352 | 0.555504 |
| power_mw | 2.13126 | 2.129 | 1.41205 | 1.40613 | 3.28871 | 3.28671 |

The rows' figures against the README's, from the CI run of b3d3fa9: `vco_low` 4.047 / 2.969 / 5.689 GHz (4.05 / 2.97 / 5.69), `vco_high` 11.035 / 8.980 / 13.624 GHz (11.05 / 8.98 / 13.64), `band_overlap` 59.45 / 59.73 / 59.72% (59.28 / 59.67 / 59.67), `vco_vmid_high` 10.235 / 8.273 / 12.713 GHz (10.25 / 8.27 / 12.73) and `vco_vmid_low` 4.536 / 3.356 / 6.287 GHz (4.54 / 3.36 / 6.29), at tt / slow / fast. Every row keeps its margin.

Every point's frequency moved by −0.153 to −0.061% at tt, −0.092 to +0.059% at slow and −0.114 to −0.040% at fast. At slow some points had read low in the old window (bands 8 and 10 at coarse 0.2 V below), perhaps where the keeper's settling (`vco-bank-keeper.md`) outweighed the tails'. They moved up, toward the cold-start runs, as the others moved down. The overlaps moved by less than 0.2 percentage points, except the one of bands 7 and 8 at slow, by −0.52 points. An overlap is a difference of two frequencies over a band's width of about 19%, so 0.1% on one end moves it by about 0.5 points. The gains moved by under 0.25% (kf is a difference of 0.07 to 0.10 GHz over 0.1 V of fine).

Duty, skew and the tail's swing moved most, because they settle with the tails and the old window caught them on the way. At tt the new values agree with the 6 to 8 ns cold-start runs (table above). So do they at slow and fast, at the points that set the worst duty and skew, the ends of bands 7 and 8 at slow (the overlap that moved most), the points that moved most and band 15. The cold-start runs were 8 ns at 1.5 ps, measured from 6 to 8 ns. Before is e2180ba, after is 1a2d835, and the percentages are against the cold-start run:

| Corner | Band, coarse | before (GHz) | after (GHz) | cold start, 6–8 ns (GHz) | skew before / after / 6–8 ns (ps) | duty before / after / 6–8 ns (%) | tail swing before / after / 6–8 ns (V) |
|---|---|---|---|---|---|---|---|
| slow | 3, 0.2 | 3.33756 (+0.086%) | 3.33456 (−0.004%) | 3.33469 | 1.51 / 1.96 / 1.95 | 50.44 / 50.65 / 50.65 | 0.491 / 0.491 / 0.491 |
| slow | 7, 0.2 | 4.12574 (+0.079%) | 4.12219 (−0.007%) | 4.12248 | 1.39 / 1.66 / 1.65 | 50.50 / 50.68 / 50.68 | 0.479 / 0.482 / 0.482 |
| slow | 7, 0.5 | 5.15495 (+0.068%) | 5.15083 (−0.012%) | 5.15145 | 0.39 / 0.64 / 0.64 | 50.18 / 50.30 / 50.33 | 0.485 / 0.489 / 0.489 |
| slow | 8, 0.2 | 4.40602 (−0.045%) | 4.40768 (−0.007%) | 4.40800 | 1.55 / 1.32 / 1.31 | 50.60 / 50.57 / 50.57 | 0.490 / 0.493 / 0.493 |
| slow | 10, 0.2 | 5.00401 (−0.064%) | 5.00680 (−0.008%) | 5.00720 | 1.54 / 1.24 / 1.23 | 50.68 / 50.61 / 50.62 | 0.481 / 0.486 / 0.486 |
| fast | 1, 0.2 | 5.79941 (+0.055%) | 5.79598 (−0.004%) | 5.79624 | 0.36 / 0.72 / 0.72 | 50.31 / 50.42 / 50.42 | 0.563 / 0.576 / 0.576 |
| fast | 3, 0.2 | 6.18531 (+0.057%) | 6.18141 (−0.006%) | 6.18177 | 0.37 / 0.72 / 0.72 | 50.33 / 50.45 / 50.45 | 0.556 / 0.571 / 0.571 |
| fast | 15, 0.35 | 12.72662 (+0.141%) | 12.71265 (+0.031%) | 12.70871 | −0.34 / −0.10 / −0.09 | 49.74 / 49.88 / 49.89 | 0.541 / 0.558 / 0.557 |
| fast | 15, 0.5 | 13.63658 (+0.139%) | 13.62401 (+0.047%) | 13.61760 | −0.40 / −0.19 / −0.15 | 49.66 / 49.76 / 49.80 | 0.543 / 0.560 / 0.560 |

Band 15 at fast runs at 1 ps in the bench against 1.5 ps in the cold-start run, which reads about 0.06% low there (13.6156 GHz at 1.5 ps against 13.6240 GHz at 1 ps in a fast run of this change before the first-window stop was added, which ran band 15 through at 1.5 ps and then at 1 ps, 306 CPU s in all). The old overlap of bands 7 and 8 at slow took band 7's top 0.068% high and band 8's bottom 0.045% low, which is the 0.5 points it lost.

The worst duty and skew are taken over all 48 range points, so where the worst point changes the figure moves by more than any one point. At fast the old worst duty and skew were band 15's at coarse 0.5 V (49.66%, −0.40 ps), read before band 15 had settled, and the new ones are band 3's and band 1's at coarse 0.2 V (50.45%, 0.72 ps), which the cold-start runs confirm. The supply current (`power_mw`, band 8 at vmid) moved by −0.06 to −0.42%.


## Earlier changes: 1.5 ps and 2.5 ns

The step limit is now 1.5 ps. Every run counts the time points in each whole period after the 1.3 ns settle, and at least 50 are required. A band whose fastest point (coarse 0.5 V) gets fewer is repeated at 1 ps, and the bands above it start at 1 ps. Every point of a band runs at the same step, so kc and kf take no step error between their points. At tt the fastest point (band 15, 11.05 GHz) gets 60 steps a period at 1.5 ps.

The runs now stop at 2.5 ns instead of 3 ns. In 1 ps runs at tt (bands 0 and 15), the frequency measured from 1.3 to 2.5 ns is 0.013 to 0.017 % above the one measured from 1.3 to 3 ns. The shift is nearly the same in every band, so the overlaps and gains keep it out.

The decks use the default solver. KLU matched its figures to the printed digits at band 15, coarse 0.5 V and a 1 ps step, and took 11 % less CPU, but at fast it failed the transient's operating point of the `pfdcp` and `model` benches' oscillator decks (band 8 and band 0 at coarse 0.361 V) on the bias cell's enable node, in the faults of the `.ci/run` of b0cc50a, while the same decks ran with the default solver at 1 and 1.5 ps. KLU was taken out of these decks.

The fit of the model and loop benches and the drift bench call the same runs, which still last 3 ns at a 1 ps step.

## Step limits that failed

A 2 ps limit stopped on "timestep too small" (trouble at xbias.enb) in 9 of 34 runs of a whole tt sweep, at times from 1.5 to 2.9 ns, in bands 1, 5, 6, 7, 8, 9, 11, 12 and 13. That sweep had a 1 TΩ shunt on every node. Repeating the stalled bands at 1.5 ps cost more than the larger step saved, and the sweep took 1491 CPU seconds. With gmin = 1e-11, three of five stalled points still stalled at the same times. Every stalled point ran through at 1.5 ps. A 3 ps limit stopped in band 0 as well.

At fast (−40 °C, 0.735 V) xbias.enb sits within 0.2 µV of ground and crosses it, and the runs stalled at both 1.25 and 1.5 ps. The first point of each of bands 0 to 3 stalled at 1.5 ps, and four points of bands 0, 3, 8 and 12 stalled at 1.25 ps. A run that stalls therefore makes its band repeat at 1 ps, and the bands above it stay at 1 ps. The bench prints which band stalled, and its CPU time counts the stalled run. A stall at 1 ps fails the bench.

The stalls at fast came from the converter outputs, which the deck had left without their drivers, not from the bias cell that ngspice named (`bias-enable-node-step.md`). With each converter driving its driver and lane load, and the prescaler on clk180, the fast sweep ran every band at 1.5 ps (bands 14 and 15 at 1 ps, for the 50 steps a period) with no stall. It took 629 CPU seconds on two cores otherwise idle, against 1056 in the CI run of b0cc50a, where the sweep ran at 1 ps under load. Its rows against that CI run's, as the README gives them: `vco_low` 5.693 (5.69) GHz, `vco_high` 13.637 (13.64) GHz, `band_overlap` 59.666 (59.68) %, `vco_vmid_high` 12.727 (12.73) GHz and `vco_vmid_low` 6.290 (6.29) GHz (`signoff sim signoff/weiqpll.toml vco --corner fast` on the tree committed as 86519f1, schematic).

## Results of the earlier changes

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
