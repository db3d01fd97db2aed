# CPU time of the model bench

The model bench characterises every block on the schematic, runs the model of the loop and estimates the jitter. In CI under load it took 2252 CPU seconds at tt and 1936 at slow (`/work/baseline/model`, design of 16a870b). Most of it goes to four groups of ngspice runs: the oscillator points, the divider runs, the feedback path and the kicked oscillator runs of the noise budget.

## Failure

At tt every free-running divider deck and a third of the driven ones stopped on "timestep too small" under the 2 ps limit, always on the bias cell's enable node `xbias.enb`, and were run again at the deck's own 1 ps. Some stopped early and some late. Trim 1 free-running stopped at 0.42 ns after 3.4 s, and the driven run at 6.82 GHz stopped at 3.47 ns of its 4 ns after 9.0 s. At slow no run stopped.

## Changes

The divider decks run under a ladder of step limits (2 ps, 1.5 ps, then the deck's own 1 ps). Trim 0 free-running runs first. A limit that stops it is not tried again by the other divider decks of the same invocation, so at tt they start at 1.5 ps. The CI baseline at fast had 21 such stops, so fast is expected to behave as tt, but it was not run. At slow the probe runs through at 2 ps and nothing changes. The outcome of the probe depends only on the corner, so every invocation picks the same limits.

The feedback path runs at 1.5 ps instead of 1 ps, with the deck's own limit as its fallback. A 2 ps limit stopped it at 2.7 ns on the same node.

The detector run of the noise budget stops at 7.5 ns instead of 10 ns. The edges it reads are the last ones after the second reference edge at 6 ns (6.0 to 6.7 ns at tt). Up to 7.5 ns the run is the same as the 10 ns run, point for point, and the budget now fails if one of those edges comes before 6 ns.

The characterisation pool has five threads for its three simulation slots instead of 64.

## Single decks

These decks are from the baseline tt run (ea798af, schematic), each run by hand with its limit changed, two at a time on the two cores:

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

At slow the baseline is the CI run of 16a870b under load, because the baseline was not run again on these cores. The change ran on the same two cores as the tt runs. The probe ran through at 2 ps, so every divider deck ran as before. The window decisions, lock and flag times and every figure of the jitter estimate are unchanged. The bandwidths moved by at most 0.034% and `peaking_db` by 0.003%. `fb_delay` rose by 0.1 ps.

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
