# CPU time of the model bench

The model bench characterises every block on the schematic, runs the model of the loop and estimates the jitter. In CI under load it took 2252 CPU seconds at tt and 1936 at slow (design of 16a870b). Most of it goes to four groups of ngspice runs: the oscillator points, the divider runs, the feedback path and the kicked oscillator runs of the noise budget.

## Failure

At tt every free-running divider deck and a third of the driven ones stopped on "timestep too small" under the 2 ps limit, always on the bias cell's enable node `xbias.enb`, and were run again at the deck's default 1 ps. Some stopped early and some late. Trim 1 free-running stopped at 0.42 ns after 3.4 s, and the driven run at 6.82 GHz stopped at 3.47 ns of its 4 ns after 9.0 s. At slow no run stopped.

## Changes

The divider decks run under a ladder of step limits (2 ps, 1.5 ps, then the deck's default 1 ps). Trim 0 free-running runs first. A limit that stops it is not tried again by the other divider decks of the same invocation, so at tt they start at 1.5 ps. The CI baseline at fast had 21 such stops, so fast is expected to behave as tt, but it was not run. At slow the probe runs through at 2 ps and nothing changes. Because the outcome of the probe depends only on the corner, each invocation picks the same limits.

The feedback path runs at 1.5 ps instead of 1 ps, with the deck's default limit as its fallback. A 2 ps limit stopped it at 2.7 ns on the same node.

The detector run of the noise budget stops at 7.5 ns instead of 10 ns. The edges it reads are the last ones after the second reference edge at 6 ns (6.0 to 6.7 ns at tt). Up to 7.5 ns the run is the same as the 10 ns run, point for point, and the budget now fails if one of those edges comes before 6 ns.

The characterisation pool has five threads for its three simulation slots instead of 64.

## Single decks

These decks are from the baseline tt run (ea798af, schematic), each run outside the bench with its limit changed, two at a time on the two cores:

| Deck | Limit | CPU (s) | Result |
|---|---|---|---|
| Divider trim 1, free-running, 4 ns | 1 ps after a stopped 2 ps run | 3.4 + 15.3 | 4.4732 GHz |
| Divider trim 1, free-running, 4 ns | 1.5 ps | 10.5 | 4.4724 GHz (−0.018%) |
| Divider trim 0 driven at 6.82 GHz, 4 ns | 2 ps | 9.0 | stopped at 3.47 ns |
| Divider trim 0 driven at 6.82 GHz, 4 ns | 1.5 ps | 10.1 | ran through |
| Feedback path, 5.6 ns | 1 ps | 112 | fb 62.69 ps, vdiv 173.32 ps |
| Feedback path, 5.6 ns | 1.5 ps | 61 | fb 62.81 ps, vdiv 173.43 ps |
| Oscillator band 8, 1.3 ns | 1.5 ps | 9.5 | 6.5034 GHz |
| Oscillator band 8, 1.3 ns | 2 ps | 8.3 | 6.5018 GHz (−0.024%) |

The oscillator points stay at 1.5 ps. A 2 ps limit saved about 13% of each run, but the frequency error grows with the band (−0.045% at band 15) and does not cancel in the second differences. In a whole tt run of the branch with it (schematic), `osc_kfc2` moved by 2.8%, `osc_kc2` at band 15 by 1.6%, the cold start at N = 26 locked after 1.476 µs instead of 2.020 µs and `jitter_ps` fell by 0.3%, so the limit was put back to 1.5 ps.

The kicked oscillator runs take about 550 to 600 of the noise budget's CPU seconds and were left as they are. They need 200 steps a cycle, and their 1.5 ns settle has no room. In the kicked run at N = 32 of the baseline tt run the ring period was still 0.3% long between 0.7 and 0.9 ns and settled only at 1.3 ns, and the stage rails `vp0` and `vn0` still moved by 0.5 to 0.6 mV from 1.2 to 1.4 ns. Moving the kicks would also move the phases at which the sensitivity is sampled. A `tstart` on the tran line did not reduce the CPU of a kicked run.

## Results

Both runs are `signoff sim signoff/weiqpll.toml model --corner tt` on the schematic, on the same two cores, with ea798af as the baseline and this branch (cpu-model) as the change. The CPU seconds of one deck moved by up to 20% between runs with the load of the machine. The oscillator group, whose decks did not change, read 302 s in the baseline and 328 s after it, so the totals below carry that uncertainty.

| CPU seconds at tt | ea798af | cpu-model |
|---|---|---|
| char_divider_cpu_seconds | 480 | 370 |
| char_path_cpu_seconds | 73 | 70 |
| char_cpu_seconds | 931 | 831 |
| noise_cpu_seconds | 832 | 696 |
| cpu_seconds | 1968 | 1618 |
| wall time | 17.4 min | 13.6 min |

Every printed figure of the jitter estimate (including `jitter_flicker10_ps`), every lock and flag time and the window decisions of every driven divider run are unchanged at tt. The bandwidths moved by at most 0.064% and `peaking_db` rose from 0.5528 to 0.5555 dB, which is 0.3% of its margin. The self-oscillation and window edges moved by −0.02% and `fb_delay` by +0.12 ps.

At slow the baseline is the CI run of 16a870b under load, because the baseline was not run again on these cores. The change ran on the same two cores as the tt runs. The probe ran through at 2 ps, and each divider deck ran as before. The window decisions, lock and flag times and every figure of the jitter estimate are unchanged. The bandwidths moved by at most 0.034% and `peaking_db` by 0.003%. `fb_delay` rose by 0.1 ps.

| CPU seconds at slow | 16a870b in CI | cpu-model |
|---|---|---|
| char_divider_cpu_seconds | 410 | 272 |
| char_path_cpu_seconds | 102 | 56 |
| char_cpu_seconds | 991 | 726 |
| noise_cpu_seconds | 833 | 637 |
| cpu_seconds | 1936 | 1466 |
| wall time | not recorded | 12.9 min |

Part of the difference at slow is the load of CI, which the baseline figures carry (the bias run, whose deck did not change, read 18.6 s there and 21.1 s here, while the pump runs read 49 s and 35 s).

The target of 1300 CPU seconds a corner is not reached. What remains is mostly the kicked oscillator runs (about 600 s), the oscillator points (about 300 s), the divider runs (about 270 to 370 s) and the Verilator build with the Python around it (about 75 to 90 s). The fast corner was not run after the change.

The jitter figures are estimates from simulated sensitivities and device noise with the BSIM-CMG default flicker parameters, because the ASAP7 model cards set none.

## Cost of each run at 840e54d

The bench writes the CPU seconds of every ngspice run to `cpu_runs.txt` in its run folder, one run a line in the order the runs ended, with the runs that stopped and ran again counted too. The groups below are from that file of the tt run of 37c0d0f (`signoff sim signoff/weiqpll.toml model --corner tt --out build/change_tt`, schematic). Every deck but the detector run of the noise budget is the same as at 840e54d. The machine had a load average of 22 to 29 on its 8 cores during these runs.

| Runs at tt | Count | CPU (s) |
|---|---|---|
| Kicked oscillator runs of the noise budget | 4 | 307 |
| Oscillator points | 32 | 181 |
| Driven divider runs (window edges) | 24 | 99 |
| Free-running divider runs | 16 | 58 |
| vbn gain runs of the noise budget | 8 | 39 |
| Feedback path | 1 | 34 |
| Pumps | 14 | 22 |
| Detector run of the noise budget (2 ps) | 1 | 15 |
| Device noise decks | 41 | 8 |
| Detector (characterisation) | 1 | 8 |
| Bias, filter, edge capacitance, pump noise and vbn noise decks | 10 | 8 |
| All ngspice runs | 152 | 780 |

The remaining 54 of the bench's 833 CPU seconds are the Verilator build, the 16 runs of the model (7 s) and the Python around them. The largest kicked run is the one at multiplier 28 (104 s), which carries the linearity groups and twelve ring kicks.

## Detector run at 2 ps

The noise budget's detector run (`detector_m28`, 7.5 ns) runs under a 2 ps step limit instead of 1 ps, and once more at 1 ps if it stops on a step too small (`noise.detector_run`). At tt it took about 30 s at 1 ps (the wall time of the baseline's run) and 15.3 CPU seconds at 2 ps. Only the edges of the detector and the feedback divider come from it, and their share of the jitter is small, so `jitter_pfd_fb_ps` moves by 0.004 ps and the totals by 0.0001 ps. The step did not stop at tt, slow or fast.

Both tt runs are `signoff sim signoff/weiqpll.toml model --corner tt` on the schematic, one after the other on the same machine, with 840e54d as the baseline (`--out build/base_tt`) and 37c0d0f as the change (`--out build/change_tt`). Every figure that is not listed is the same in both runs to the printed digit, and so is every value of the parameter file.

| Figure at tt | 840e54d | 37c0d0f |
|---|---|---|
| jitter_m26_ps | 4.46573 | 4.46583 |
| jitter_m28_ps | 4.58392 | 4.58401 |
| jitter_m30_ps | 4.69195 | 4.69204 |
| jitter_m32_ps (jitter_ps) | 4.81282 | 4.81291 |
| jitter_pfd_fb_ps | 0.103066 | 0.107034 |
| jitter_flicker10_ps | 6.54799 | 6.54806 |
| jitter_ref_ps | 0.00194685 | 0.00194684 |
| bw_min_mhz, bw_max_mhz | 7.58884, 11.892 | same |
| peaking_db | 0.551543 | same |
| lock_us (lock_us_n26 to n32) | 2.248 (1.712, 1.652, 2.248, 1.724) | same |
| char_cpu_seconds | 406.3 | 408.8 |
| noise_cpu_seconds | 384.3 | 370.6 |
| cpu_seconds | 842 | 833 |

The oscillator group read 174 s in the baseline and 181 s after the change with the same decks, so the load of the machine moves a group by a few percent between runs.

At slow and fast the baseline was run as well, with the same command, `--corner slow` or `--corner fast` and its own `--out` folder, before or after the change on the same machine. As at tt, every figure not listed and every parameter is the same, the divider runs took the same step limits and verdicts, and the detector run ran through at 2 ps. The worst multiplier is 28 at slow and 30 at fast in both runs.

| Figure | 840e54d slow | 37c0d0f slow | 840e54d fast | 37c0d0f fast |
|---|---|---|---|---|
| jitter_m26_ps | 4.46887 | 4.46899 | 3.86269 | 3.86276 |
| jitter_m28_ps | 4.59655 | 4.59666 | 3.95283 | 3.95289 |
| jitter_m30_ps | 4.42828 | 4.42840 | 3.97179 | 3.97186 |
| jitter_m32_ps | 4.50049 | 4.50061 | 3.82542 | 3.82548 |
| jitter_pfd_fb_ps | 0.156675 | 0.160006 | 0.0695572 | 0.0732308 |
| bw_min_mhz, bw_max_mhz | 7.18618, 11.4945 | same | 7.86787, 10.8148 | same |
| peaking_db | 0.491371 | same | 0.674278 | same |
| lock_us | 2.360 | same | 1.740 | same |
| detector_m28 CPU (s) | about 27 | 17.0 | about 29 | 15.5 |
| noise_cpu_seconds | 347.8 | 350.9 | 389.7 | 358.7 |
| cpu_seconds | 758 | 778 | 915 | 889 |

The detector time of the baselines is the wall time of that run from its deck to its data file, because the baseline does not write `cpu_runs.txt`. The noise group of the change at slow read more than its baseline although its detector run took 10 s less, because its kicked runs, whose decks did not change, ran 10 to 20 s longer under the load.

## Cuts measured and not made

No other cut kept the figures within their resolution (bandwidths 0.02 MHz, peaking 0.01 dB, lock within one reference period with the same decisions, jitter 0.02 ps at every multiplier, parameters 0.1%), so the bench at 37c0d0f saves only the 15 s of the detector run, about 2% of its CPU, against the third that was aimed at. That is less than the spread between two runs under load, so the totals of the two tt runs differ by 9 s only.

The kicked oscillator runs were tried at fewer steps a cycle. The noise budget was run alone (`noise.budget` on the parameter file of the baseline tt run above, with that run's corner files, schematic), with the kicked runs at 100 and at 150 steps a cycle instead of 200 and the detector run at 2.5 and 2 ps.

| Figure at tt | 200 steps (bench of 840e54d) | 100 steps | 150 steps |
|---|---|---|---|
| jitter_m26_ps | 4.46573 | 4.44272 | 4.49755 |
| jitter_m28_ps | 4.58392 | 4.58187 | 4.58452 |
| jitter_m30_ps | 4.69195 | 4.69305 | 4.69243 |
| jitter_m32_ps | 4.81282 | 4.81460 | 4.81556 |
| isf_ring_rms_ps_per_fc | 0.104085 | 0.092009 | 0.100397 |
| isf_second_order | 0.0478614 | 0.0323354 | 0.0486085 |
| isf_double_miss | 0.0884167 | 0.0509397 | 0.0794735 |
| isf_residual_fs | 17.30 | 17.47 | 19.29 |
| noise_cpu_seconds | 384.3 | 223.5 | 306.9 |

The steps of the ring and rail kicks lie within a few times the fit's residual, and they moved by 10% to 40% with the step (the vp1 kick at multiplier 32 read −72.9 fs at 200 steps and −40.3 fs at 100). The multiplier 26 figure missed 0.02 ps at both, so the kicked runs keep 200 steps a cycle. Their 1.5 ns settle and their spacing were left as they are for the reasons given under Single decks.

The oscillator points were measured again from the same tt runs over 0.5 to 1.2 ns instead of 0.5 to 1.3 ns (a shorter run is the longer one's first part, point for point). `osc_f` moved by up to 0.037%, `osc_kf` by 0.9%, `osc_kfc` by 13% and `osc_kfc2` by 55%, because the curvatures are second differences of frequencies that differ by a few parts in 10^4. The points and their window stay. Every one of the 32 points enters the fit.

Three cuts keep their figures at tt but save little, and were not made:

| Cut | Change at tt | CPU saved at tt |
|---|---|---|
| Free-running divider runs to 3.5 ns instead of 4 ns | `div_fself` by at most 0.008% | about 7 s |
| Characterisation detector with two reference edges (11 ns) instead of three (15 ns) | `pfd_delay` and `pfd_reset` by 0.002% | about 2 s |
| Driven divider runs stopped at a checkpoint once an output period in the judged window is off by more than 2% | no verdict changes (9 of the 24 runs are decided at 2.5 ns and 3 at 3 ns) | about 17 s |

The free-running run at trim 0 also picks the step limit of every divider deck from its run at fast, so a shorter run there could change the limits. The third cut needs a checkpointed divider deck, which the div bench shares.
