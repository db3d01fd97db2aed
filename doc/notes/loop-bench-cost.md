# Loop bench cost in CI

**Failure.** A whole `.ci/run` did not finish within CI's 120 minutes. `signoff run` runs the nine bench runs (three benches at three corners) on eight worker threads, and one loop run therefore waited for a `vco` or `div` run to end. Each loop run then took fit, settling run, feedback probe and ten-cycle run one after another. Alone on the machine, the loop bench at fast took 2874 CPU seconds and 47 minutes: fit 188 s, settling run 1487 s (2 µs at a 3 ps step limit), transistor probe and ten-cycle run 1079 s. With every bench running at once, each run is slower, and one loop run started about a quarter of an hour late.

**Cause.** The settling run always went to 2 µs, although the loop at fast had settled after 0.84 µs. The settling run and the transistor runs share only the fit, but they ran in series.

**Fix.** The settling run runs in ngspice's shared library (`pllsim/shared.py`). It stops every 0.1 µs from 0.5 µs on, and it ends at the first stop where the last 40 reference cycles lie within ±10 ps, with one feedback edge each and coarse inside 0.2 to 0.5 V. That is the same test that judged the whole 2 µs run at its end, and 2 µs is still the limit. The settling run and the transistor runs now run side by side, and the loop bench takes two cores. The step limit stays at 3 ps. A 10 ps limit stopped on "timestep too small" at the first feedback edge, at fast and at tt alike. A 5 ps limit had already stopped the run at fast. The kit's models are known to need small steps (tool notes).

Each run now reports its own CPU time, which `wait4` reads for the ngspice process or the thread reads for the library, so figures from runs that ran side by side do not mix.

**Result.** The oscillator's fit and the divider's trim also run side by side now. A whole `.ci/run` on a clean clone then took 2100 s on 8 cores. The loop bench took 2305, 2698 and 2473 CPU seconds at tt, slow and fast, and its settling runs ended at 1.0, 1.6 and 1.1 µs. Every corner locked.

## Cost on the resized divider

With the resized divider and R_p at 41k, the bench at tt (`signoff sim signoff/weiqpll.toml loop --corner tt` on two cores, schematic) took 4880 CPU seconds at ea798af and 4014 at b3c45a5 of branch cpu-loop. Other simulations shared the two cores for part of both runs, so both figures read high and their wall times (59.6 and 57.7 minutes) do not belong to the bench alone. The rows did not move: `locked` stayed 1, `model_err_pct` went from 23.9451 to 23.9459 and `power_mw` from 5.66484 to 5.66483.

| Run | ea798af | b3c45a5 |
|---|---|---|
| band search (vco runs) | not printed | 153 s |
| oscillator fit points | 143 s (5 runs) | 122 s (4 runs) |
| bias start | 16 s | 20 s |
| settling run | 1981 s (3 ps, stopped at 1.30 µs) | 1354 s (4 ps, stopped at 1.24 µs) |
| transistor probe and ten cycles | 2309 s | 1996 s |
| whole bench | 4880 s | 4014 s |

The transistor runs and the settling run take about nine tenths of the bench. The changes are these:

- The band search has already run the chosen band with coarse and fine at vmid, so the fit takes that run as its centre point and runs four points.
- Every loop deck solves with KLU. On 4 ns of the transistor probe it took 8% less CPU than Sparse, and the edges of clk0 moved by less than 0.02 ps.
- The settling run is judged every five reference cycles from 0.3 µs on instead of every 0.1 µs from 0.5 µs, with the same test of lock.
- The settling run starts as soon as the oscillator fit is done, while the divider trim is still searched.
- The settling run takes a 4 ps step limit and is made again at 3 ps when it stops on "timestep too small". Its phase errors over the first 20 reference cycles stayed within 1.1 ps of the 3 ps run's. Limits of 6 and 10 ps stopped at tt at 40 ns (release) and 3.5 ns, both with "trouble with node vdd".

Because the run now ends at the first check that finds lock, the 40 cycles that `settle_error_ps` is taken over begin just after the last excursion, so it read 9.89 ps against 6.30 ps when the run went on to 1.3 µs. `settle_time_us` moved from 1.012 to 1.036 µs, and `settle_coarse_v` and `settle_fine_v` by less than 0.4 mV. Every transistor figure stayed within 0.02 ps and 0.001 mW.

The transistor runs stay at 1 ps, because a 2 ps limit stopped on a step too small at tt, early in the probe. The b3c45a5 run still made that attempt, and its transistor figure includes it. At fast, the 4 ps settling run stopped at 40.01 ns on a step too small and was being run again at 3 ps when the fast run was stopped unfinished, so no fast figure exists for this form. Neither the slow corner nor a run on quiet cores has been made.

## Early start of the ten cycles

In the CI run of b0cc50a the three loop runs started 28 to 40 minutes into the spec check and took 40 to 47 minutes each, and the loop therefore set the end of CI. The probe (57 ns with the pumps off) and the ten-cycle run (about 55 ns) went one after the other, although the ten cycles need only the probe's edge, which is known 14 to 16 ns in.

The probe now halts every 2 ns from 10 to 40 ns, writes the feedback and bias vectors so far, and goes on (`ngspice.checkpoint_block`). The bench reads each checkpoint while the probe runs, and the ten-cycle run starts at the first one whose record gives the step's edge. The edge is then taken again from the whole probe, as before, and the ten cycles stand only if it is the same edge. Otherwise they are stopped and made again, and both attempts count in `cycles_cpu_seconds`. The halts add time points to the probe, which moved no printed figure.

Runs of `signoff sim signoff/weiqpll.toml loop --corner C` at the three corners side by side, two cores each, schematic, against the CI run of b0cc50a:

| Corner | started at | model_err_pct (CI) | power_mw | cpu_seconds | wall time |
|---|---|---|---|---|---|
| tt | 14 ns | 24.3148 (24.3) | 5.73662 | 2454 | 21.0 min |
| slow | 16 ns | 23.4045 (23.4) | 4.46935 | 1895 | 16.4 min |
| fast | 14 ns | 23.1297 (23.1) | 7.92641 | 2555 | 22.5 min |

At every corner the whole probe gave the edge of the early start. The wall times are on idle cores and are not CI's.

A 1.5 ps limit on the probe and the ten cycles was tried as well, with the oscillator deck's converter loads of `bias-enable-node-step.md`. It ran at every corner and saved 13 to 18% of `cycles_cpu_seconds`, but it lengthened the free-running feedback period by 0.8 ps (2 ps by 1.9 ps, in a probe at tt run outside the bench) and moved `model_err_pct` to 23.78, 22.41 and 23.81% at tt, slow and fast. The limit stays at 1 ps.

The first `.ci/run` of this form failed one unit test, `test_a_failing_watch_stops_the_run`. A 3 ns deck can end before its first checkpoint is read, and when the watch then raised, the run was killed with `Popen.kill`, which reaps an ended process itself, so the `wait4` that followed found no child. A run is now killed by its pid and reaped once, and only when it has not been reaped yet, and `test_a_watch_that_fails_after_the_run_has_ended_raises_its_own_error` holds the ended case. The test suite of `tests/test_ngspice.py` passed eight times in a row after the change.

## The `.ci/run` of b3d3fa9

The `.ci/run` of a clean clone of b3d3fa9 ran on 8 cores with an empty HOME. Up to eight benches ran at once and each started several ngspice runs, which raises every CPU count by an unknown share. Other runs shared the machine as well. A sweep held three of the cores throughout, and three more bench runs at the lowest priority took what CI left.

The spec check took 2912 s of wall time and about 17,800 CPU seconds in the benches. The faults check, which runs the `model`, `pfdcp`, `logic` and `flow` benches again at their rows' corners, took 802 s and about 4,100 CPU seconds. The whole `.ci/run` took 3761 s (63 minutes), against 5854 s for that of b0cc50a, and about 21,900 CPU seconds, or about 3.0 hours on 2 cores.

The `loop` bench starts last, because `signoff` runs the benches in the order of the locked rows, and its three corners ended 45 to 49 minutes into the spec check. The `logic` bench took 115 CPU seconds, twice the 59 it took before its drift cases ran at four phases of the prescaler (Cold start time).

## Trim search from the ends of the trim range, stage CPU seconds

The bench now prints the CPU seconds of every stage: `search_cpu_seconds`, `fit_cpu_seconds` (oscillator runs), `trim_cpu_seconds` (every run named `div_`, which `ngspice.spent` adds up from a ledger of ended runs), `bias_cpu_seconds`, `settle_cpu_seconds`, `probe_cpu_seconds` and `cycles_cpu_seconds` (probe, ten cycles and a cancelled early start) and `model_cpu_seconds`. The rest of `cpu_seconds` is the Verilator build of the model and Python itself. The same figures appear in the progress lines that `make lock` shows.

**Trim search.** `fit.divider_trim` called `div.calibrated_trim`: the oscillator run of band 8 and a divider run at its frequency that set the full swing, the two free-running runs at codes 0 and 15 that guess a code, a search steered from that guess, and each edge of the window walked for three codes and then bisected, 9 to 12 divider runs at 7.0 GHz. The code is the centre of the window, `(low + high) // 2`, since the one window has no full neighbour to take a width from. At full swing code 0 divides at every corner, and at tt and fast every code does. The search now keeps the oscillator run and the swing run and drops the free-running runs. It runs codes 0 and 15 first. When both divide, the window is the whole range. When one divides, the other edge is bisected between the ends (four runs at most). Only when neither divides is a dividing code searched from the middle code as before, and each edge bisected between it and its end (`fit.trim_window`). Like the div bench's bisection it takes the window to be one interval of codes. `tests/test_fit.py` runs both searches on every such window of 0 to 15, from every guess of the old one, and they find the same window and code.

The old search was run alone at each corner through `signoff sim` of a copy of `weiqpll.toml` whose `loop` command ran only `fit.divider_trim` of e2180ba, and the new one in the bench runs below, on the same machine:

| Corner | window | code, old and new | old divider runs | old CPU s | new divider runs | new CPU s |
|---|---|---|---|---|---|---|
| tt | 0 to 15 | 7, 7 | 13 | 137 | 3 | 42 |
| slow | 0 to 8 | 4, 4 | 10 | 112 | 7 | 72 |
| fast | 0 to 15 | 7, 7 | 13 | 139 | 3 | 42 |

The runs counted are the swing run and the divider runs at 7.0 GHz. The oscillator run comes on top of both, and the two free-running runs on top of the old ones. With the same code every deck after the search is the same as before, and no other figure can move. The saving is 95, 40 and 97 CPU seconds, about 4% of the bench.

**Settling run.** No cut of the settling run was found that keeps its figures. With the supply ideal (no 0.1 Ω and 20 pF, whose 2 ps time constant is the "node vdd" of the earlier failures), limits of 8 and 10 ps stopped on a step too small at the first reference edge, 3.27 ns in, at node ref (the 50 Ω reference source into the detector's flop). Gear integration at 8 ps stopped at the same edge (at node ref with the ideal supply, at vdd without it), and so did 10 ps at 4.8 ns, and a 0.5 ps first step under the 8 ps limit changed nothing. A 6 ps limit with the deck as it is stopped at release, 40 ns in, as before. These were 150 ns settling runs at tt alone (scratch decks outside the benches with a rough oscillator fit), so they say nothing of accuracy, only that the run does not get past the first reference edge. The step limit stays at 4 ps, with the retry at 3 ps.

**Runs.** The bench of cf8a366 ran at the three corners from a clean copy of that commit (`git archive`): `taskset -c 2,3 make lock` at tt, which runs `signoff sim signoff/weiqpll.toml loop --corner tt`, and `taskset -c 6,7 signoff sim signoff/weiqpll.toml loop --corner slow` and `taskset -c 4,5 ... --corner fast`, schematic. The three ran side by side, not one at a time, and other bench runs kept the machine's load between 11 and 33 on 8 cores. Because contention makes CPU seconds read high, the whole-bench figures lie 8 to 11% above CI's of b3d3fa9, and only the trim search's before and after were measured under the same load. CPU seconds by stage:

| Stage | tt | slow | fast |
|---|---|---|---|
| band search (oscillator runs) | 71 | 71 | 76 |
| oscillator fit points | 63 | 73 | 77 |
| trim search, old search alone → bench | 137 → 42 | 112 → 72 | 139 → 42 |
| bias start | 11 | 11 | 10 |
| settling run | 778 (4 ps, locked at the 1.24 µs check) | 431 (4 ps, 0.62 µs) | 773 (4 ps stopped at release, then 3 ps, 0.88 µs) |
| transistor probe | 702 | 641 | 723 |
| ten cycles | 668 | 554 | 641 |
| rest: Verilator build, model run, Python | 51 | 50 | 48 |
| whole bench (CI of b3d3fa9) | 2386 (2216) | 1903 (1716) | 2391 (2154) |

The figures against CI's of b3d3fa9, the same analog design:

| Figure | tt | slow | fast | CI of b3d3fa9 |
|---|---|---|---|---|
| band, trim | 9, 7 | 13, 4 | 3, 7 | (codes as the old search alone) |
| locked | 1 | 1 | 1 | 1, 1, 1 |
| power_mw | 5.73662 | 4.46933 | 7.92641 | 5.74 at tt |
| model_err_pct | 24.316 | 23.2841 | 23.1242 | 24.3, 23.3, 23.1 |
| settle_time_us | 1.036 | 0.412 | 0.668 | 1.036 at tt in the run of b3c45a5 above |

The transistor probe and the ten cycles take 57 to 63% of the bench and the settling run 23 to 33%, and neither moved. The bench comes down by about 4% at tt and fast and 2% at slow, far short of what CI needs. The cut that would count has to come from the settling run's step limit or from the transistor runs' 1 ps, and both have so far moved or stopped the runs.

**Progress.** The bench now writes a line to stderr as each stage starts and ends, with the stage's CPU seconds, one for each check of the settling run (the phase error at the last reference edge, the worst of the last 40 cycles against the 10 ps limit, coarse, and whether the check finds lock) and a summary at the end (band, trim, settling time, power, model agreement, lock, CPU seconds). `signoff sim` sends the command's stdout and stderr together to `command.log` in the run folder and prints nothing of them while the command runs, only its summary at the end, so `make lock` follows that log with `tail -F` while `signoff sim` runs and shows the lines that begin with `loop`. `signoff sim` still judges the run, and its exit code is the target's. signoff reads any line that begins with a name and "=" as a figure, and lines with words such as "Timestep too small" as a failed run. Every progress line therefore begins with `loop |` and the time, and `loop.progress_line` refuses text with "=" or any of those words.

## Ten cycles from the probe's start (not kept)

The probe and the ten-cycle run are the same deck until the reference source starts, about 2.9 ns before the pumps are enabled. A form was tried in which the first probe runs in ngspice's shared library in a worker process that pauses every 0.5 ns from 5 ns (by point count, so that no time point is added) and forks a waiting copy of itself at each pause, and the ten cycles continue from the latest copy that paused before the reference starts, with the reference and pump sources changed by `alter`. At tt (`signoff sim signoff/weiqpll.toml loop --corner tt`, schematic, on a machine with a load of 25 to 31) both records kept every time point, the feedback and clk0 edges moved by at most 0.00025 ps, and `model_err_pct` read 24.3157 against 24.316. The ten cycles took 535 CPU seconds from the copy at 9.0 ns against 610 from 0 ns, about 3 to 5% of the bench. The slow and fast runs of that form stopped on a record cut at the unrounded stop time, and the form with that mended was not run at those corners, so it is not in the tree. A pause moved node voltages by up to 0.3 µV on a test ring, for a cause not found in ngspice.

## Probe limit with the long bias core

**Failure.** In the `.ci/run` of 8225722 the `loop` bench stopped at tt and fast with "the step's edge falls at 44.86 ns (41.29 ns at fast), too late for 10 feedback periods within the probe's limit of 20 reference periods (80 ns)".

**Cause.** The step is placed on the first feedback edge at least three bias settling times after en. With the bias core of 1008 nm devices and their larger gates, the bias in the probe settles in about 15 ns instead of 2.75 ns, so the edge moved from about 16 ns to 45 ns at tt and 41 ns at fast, and its ten periods no longer fit in 80 ns. At slow it stays near 15 ns.

**Fix.** The probe may run to 24 reference periods (96 ns), and the checkpoints that start the ten cycles early reach 60 ns, each probe run taking those that fall before its stop (`probe_checks`). The probe still starts at 57 ns and is run again longer when the edge is late, as before. The later edge lengthens both the probe and the ten-cycle run, which repeats the probe up to the edge.

**Result.** In the `.ci/run` of a clean clone of 4f4af6d the bench locked at every corner, with `model_agreement` 11.1, 15.0 and 11.2% and 5.85 mW at tt. It took 3126, 1567 and 3053 CPU seconds at tt, slow and fast, against 2116, 1749 and 2099 in the `.ci/run` of a7a9cea. At tt and fast the probe ran to 57 ns, found the edge near 45 ns and ran again to 90 ns, so a first probe of 90 ns would save one probe run there and lengthen the one at slow. That change is not made.
