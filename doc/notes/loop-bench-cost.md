# Loop bench cost in CI

**Failure.** A whole `.ci/run` did not finish within CI's 120 minutes. `signoff run` runs the nine bench runs (three benches at three corners) on eight worker threads, so one loop run waited for a `vco` or `div` run to end. Each loop run then took fit, settling run, feedback probe and ten-cycle run one after another. Alone on the machine, the loop bench at fast took 2874 CPU seconds and 47 minutes: fit 188 s, settling run 1487 s (2 µs at a 3 ps step limit), transistor probe and ten-cycle run 1079 s. With every bench running at once, each run is slower, and one loop run started about a quarter of an hour late.

**Cause.** The settling run always went to 2 µs, although the loop at fast had settled after 0.84 µs. The settling run and the transistor runs share only the fit, but they ran in series.

**Fix.** The settling run runs in ngspice's shared library (`pllsim/shared.py`). It stops every 0.1 µs from 0.5 µs on, and it ends at the first stop where the last 40 reference cycles lie within ±10 ps, with one feedback edge each and coarse inside 0.2 to 0.5 V. That is the same test that judged the whole 2 µs run at its end, and 2 µs is still the limit. The settling run and the transistor runs now run side by side, so the loop bench takes two cores. The step limit stays at 3 ps. A 10 ps limit stopped on "timestep too small" at the first feedback edge, at fast and at tt alike. A 5 ps limit had already stopped the run at fast. The kit's models are known to need small steps (tool notes).

Each run now reports its own CPU time, which `wait4` reads for the ngspice process or the thread reads for the library, so figures from runs that ran side by side do not mix.

**Result.** The oscillator's fit and the divider's trim also run side by side now. A whole `.ci/run` on a clean clone then took 2100 s on 8 cores. The loop bench took 2305, 2698 and 2473 CPU seconds at tt, slow and fast, and its settling runs ended at 1.0, 1.6 and 1.1 µs. Every corner locked.

## Cost on the resized divider

With the resized divider and R_p at 41k, the bench at tt (`signoff sim signoff/weiqpll.toml loop --corner tt` on two cores, schematic) took 4880 CPU seconds at ea798af and 4014 at b3c45a5 of branch cpu-loop. Other simulations shared the two cores for part of both runs, so both figures read high and their wall times (59.6 and 57.7 minutes) are not the bench's own. The rows did not move: `locked` stayed 1, `model_err_pct` went from 23.9451 to 23.9459 and `power_mw` from 5.66484 to 5.66483.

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

A 2 ps limit on the transistor runs stopped on a step too small at tt, early in the probe, so they stay at 1 ps. The b3c45a5 run still made that attempt, and its transistor figure includes it. At fast, the 4 ps settling run stopped at 40.01 ns on a step too small and was being run again at 3 ps when the fast run was stopped unfinished, so no fast figure exists for this form. Neither the slow corner nor a run on quiet cores has been made.

## Early start of the ten cycles

In the CI run of b0cc50a the three loop runs started 28 to 40 minutes into the spec check and took 40 to 47 minutes each, so the loop set the end of CI. The probe (57 ns with the pumps off) and the ten-cycle run (about 55 ns) went one after the other, although the ten cycles need only the probe's edge, which is known 14 to 16 ns in.

The probe now halts every 2 ns from 10 to 40 ns, writes the feedback and bias vectors so far, and goes on (`ngspice.checkpoint_block`). The bench reads each checkpoint while the probe runs, and the ten-cycle run starts at the first one whose record gives the step's edge. The edge is then taken again from the whole probe, as before, and the ten cycles stand only if it is the same edge. Otherwise they are stopped and made again, and both attempts count in `cycles_cpu_seconds`. The halts add time points to the probe, which moved no printed figure.

Runs of `signoff sim signoff/weiqpll.toml loop --corner C` at the three corners side by side, two cores each, schematic, against the CI run of b0cc50a:

| Corner | started at | model_err_pct (CI) | power_mw | cpu_seconds | wall time |
|---|---|---|---|---|---|
| tt | 14 ns | 24.3148 (24.3) | 5.73662 | 2454 | 21.0 min |
| slow | 16 ns | 23.4045 (23.4) | 4.46935 | 1895 | 16.4 min |
| fast | 14 ns | 23.1297 (23.1) | 7.92641 | 2555 | 22.5 min |

At every corner the whole probe gave the edge of the early start. The wall times are on idle cores and are not CI's.

A 1.5 ps limit on the probe and the ten cycles was tried as well, with the oscillator deck's converter loads of `bias-enable-node-step.md`. It ran at every corner and saved 13 to 18% of `cycles_cpu_seconds`, but it lengthened the free-running feedback period by 0.8 ps (2 ps by 1.9 ps, in a probe at tt run by hand) and moved `model_err_pct` to 23.78, 22.41 and 23.81% at tt, slow and fast. The limit stays at 1 ps.

The first `.ci/run` of this form failed one unit test, `test_a_failing_watch_stops_the_run`. A 3 ns deck can end before its first checkpoint is read, and when the watch then raised, the run was killed with `Popen.kill`, which reaps an ended process itself, so the `wait4` that followed found no child. A run is now killed by its pid and reaped once, and only when it has not been reaped yet, and `test_a_watch_that_fails_after_the_run_has_ended_raises_its_own_error` holds the ended case. The test suite of `tests/test_ngspice.py` passed eight times in a row after the change.

## The `.ci/run` of b3d3fa9

The `.ci/run` of a clean clone of b3d3fa9 ran on 8 cores with an empty HOME. Up to eight benches ran at once and each started several ngspice runs, which raises every CPU count by an unknown share. Other runs shared the machine as well: a sweep held three of the cores throughout, and three more bench runs at the lowest priority took what CI left.

The spec check took 2912 s of wall time and about 17,800 CPU seconds in the benches. The faults check, which runs the `model`, `pfdcp`, `logic` and `flow` benches again at their rows' corners, took 802 s and about 4,100 CPU seconds. The whole `.ci/run` took 3761 s (63 minutes), against 5854 s for that of b0cc50a, and about 21,900 CPU seconds, or about 3.0 hours on 2 cores.

The `loop` bench starts last, because `signoff` runs the benches in the order of the locked rows, and its three corners ended 45 to 49 minutes into the spec check. The `logic` bench took 115 CPU seconds, twice the 59 it took before its drift cases ran at four phases of the prescaler (Cold start time).
