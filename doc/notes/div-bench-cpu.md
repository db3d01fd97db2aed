# CPU time of the div bench

The first div bench at tt took 1201 s of CPU for 105 transients, against about 480 s allowed. The clock was a PWL source rebuilt from the recorded oscillator period with 64 points a cycle, and each breakpoint cut the time step, so one 4.5 ns run took 10.4 s against 5.4 s with a smooth source.

The clock is now the first seven harmonics of the recorded period, as sine sources in series (within 1.2 mV of the recording). Each frequency starts its code search from the edges found at the previous one, and each run is 4 ns with 2 ns of settling. The bench then took 446 s of CPU at tt, 458 s at slow and 393 s at fast, for 93, 98 and 69 runs.

## Time step

The search later grew to about 150 runs a corner, and the bench took 2645, 2626 and 2218 s of CPU at tt, slow and fast in the CI of 5e48a0a, every run at a 1 ps step limit. The driven runs now take 70 steps an input cycle, never above 1.8 ps and never below 1 ps. The grid and every run below it use 1.8 ps, and the edge search above the grid falls to 1 ps at 14.3 GHz. The oscillator run and the two free-running runs use 1.8 ps. `calibrated_trim`, which the model bench's fit calls, keeps the 1 ps step that the fit was made with.

A 2 ps limit does not work on these decks. The driven run at 6.507 GHz stopped on "timestep too small" 0.2 ns in, at the bias cell's enable inverter (`xbias.enb`), which carries only its wire load. At 1.9 ps the same deck finished but cost more than at 1.8 ps. A run that still stops on a step too small is run again at 1 ps, and both attempts count in `cpu_seconds`. At tt 1 to 3 runs of about 150 took that retry, always at `xbias.enb`, some of them more than 3 ns in. At some step limits ngspice writes the stop time twice, and the repeated point is dropped before a run is judged.

One driven deck at tt (6.507 GHz, code 8, full swing) took 17.5 s of CPU at 1 ps and 8.5 s at 1.8 ps, and the oscillator run 32 s and 19 s. The deck's tail currents, common modes and output frequency moved by less than 0.05% and the converter power by 0.3%. The free-running output of code 15 at 8.0 GHz moved by less than 0.01%.

The limit was first 50 steps an input cycle, as for an oscillator's frequency. That run at tt kept every grid code, `flow_ghz` and `gap_mhz`, but code 0 divided 13.70 GHz at 6 dB below at 1.46 ps with 3.4° of phase spread, and the same deck does not divide at 1 ps. `fhigh_ghz` read 13.75 GHz against 13.65 GHz at 1 ps. Near the window's edge the verdict needs the finer step, so the limit was raised to 70 steps, which is about 1 ps there.

## Settling

The settle leaves no room. The runs of the 50-step run at tt were judged again with the window moved earlier and the judged length kept. Moved by 0.25 ns, code 15 at 7.1 GHz at full swing failed where it had divided, and moved by 0.5 ns, code 12 at 7.9 GHz went from 1.2° to 3.1° of phase spread. The runs keep 2 ns of settling and 4 ns at least.

## Search

When the inside code of an edge search was the guessed edge itself, the search bisected the rest of the trim range. It now walks from the next code first. Above 13.6 GHz at tt only code 0 divides, and its high edge then costs one run instead of four. Both forms take the window to be one interval, as the bisection already did.

## Results

The figures are from the schematic, by `signoff sim signoff/weiqpll.toml div --corner C` on branch cpu-div, one core. The 1 ps figures are those of 5e48a0a, whose CPU seconds were taken in CI under load.

| figure | tt, 1 ps | tt, this step | slow, 1 ps | slow, this step |
|---|---|---|---|---|
| `flow_ghz` | 3.30 | 3.30 | 3.35 | 3.35 |
| `fhigh_ghz` | 13.65 | 13.65 | 9.70 | not reached |
| `gap_mhz` | 0 | 0 | 0 | 0 |
| grid codes, 6.5 to 8.0 GHz | 7, 6, 5 | 7, 6, 5 | 4, 3, 2 | 4, 3, 2 |
| `cpu_seconds` | 2645 | 1392 | 2626 | not reached |

At tt the bench ran to its end and printed every figure, with `fhigh_fail_ghz` 13.70 GHz, `trim_flow` 7, `trim_fhigh` 0 and `trim_mid` 7, but `signoff sim` voided the run, because the retry line on stderr then quoted ngspice's message, whose "time = ..." reads as a figure. The line now names the run and the step alone, and that form was not run again. The 1392 s were taken alone on one core, about half of the CI figure, which carried load, and above the 1200 s aimed at.

The slow run shared its core with a tt run and stopped at 11.2 GHz on the repeated stop time, after its grid and its low edge. Every grid verdict at 6 dB below matched the 1 ps run at both corners. The fast corner was not run.

## Locking ranges

At e2180ba every transient of the bench costs about the same, 4 to 5 s of CPU at 4 ns and 6 to 9 s below the grid or above 11 GHz, so the CPU follows the count of runs. The operating point and the parse take 0.35 s of a 4.75 s run at 8.0 GHz, so several runs in one ngspice process would save about 7%. Ending a failing run once a period is out of tolerance was not taken either. The stop and resume of a checkpoint restart ngspice's step sequence, and the same deck with checkpoints every 0.25 ns moved i−ib by up to 0.5 mV after the first one, so a verdict would no longer be the plain run's. The runs at full swing were the bulk, and many of them asked again what a code's runs at other frequencies already said.

A code divides over one interval of input frequency (its locking range), as a window is one interval of codes. At full swing the bench therefore takes a code's verdict without a run when the code divides at a lower and at a higher frequency (it divides), or fails at a frequency between the one asked and one where it divides (it fails). A window found at a frequency gives every code's verdict there. Verdicts that contradict the interval stop the bench with an error. No verdict at 6 dB below is inferred, so `gap_mhz` and the edge figures come from runs alone. The log names each inferred verdict ("divides by the code's other runs").

The grid is searched in rounds of bisection over frequency (6.5 and 8.0 GHz, then 7.2 GHz, then the quarters and so on), each frequency from the nearest windows already found, so that most verdicts are bracketed by the neighbours' runs. The two searches of a round run side by side, and each infers only from the runs made before the round and its own, so the set of runs does not depend on the threads' timing. The walk outward from the grid takes 3.2 GHz steps instead of 1.6 GHz and then bisects to 50 MHz. At tt and fast it skips the probes at 4.9 and 9.6 GHz, which pass, and at fast it reaches 16 GHz in three probes instead of five. At slow the first step fails on both sides, and the bisection probes the same frequencies as before. As before, the walk stops at the first failure it meets. The inference sits in the `Divider` of `pllsim/division.py` and stays off unless a bench sets its `inferred_swing`. `edge`, `find_dividing` and `calibrated_trim`, which the quad, loop and model benches call, are unchanged, and so are their decks (`tests/test_decks.py` passes).

The runs by phase at tt (before e2180ba, after 9de018d, CPU seconds of the runs alone, `signoff sim signoff/weiqpll.toml div --corner tt`, schematic):

| phase | runs before | CPU s before | runs after | CPU s after |
|---|---|---|---|---|
| oscillator and two free-running runs | 3 | 17 | 3 | not printed |
| swing trial | 1 | 5 | 1 | 5 |
| grid at full swing | 50 | 216 | 25 | 104 |
| grid at 6 dB below | 16 | 73 | 16 | 69 |
| edge below the grid, full swing | 23 | 152 | 15 | 100 |
| edge below the grid, 6 dB below | 7 | 45 | 6 | 39 |
| edge above the grid, full swing | 25 | 163 | 13 | 80 |
| edge above the grid, 6 dB below | 9 | 59 | 8 | 54 |
| driven runs | 131 | 711 | 84 | 451 |

Every printed figure of the three corners is the same before and after, to the last digit, except `cpu_seconds`: the grid codes, `flow_ghz`, `fhigh_ghz`, their failing frequencies and codes, `gap_mhz`, the free-running ends, the swings and the tail, common-mode and power figures at 7.0 GHz. The window and the 6 dB verdict at every frequency searched in both runs are the same too. The edge figures, `gap_mhz` and the grid codes also match the CI of b3d3fa9.

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| `flow_ghz` (`trim_flow`) | 3.30 (7) | 3.30 (7) | 3.35 (8) | 3.35 (8) | 2.75 (10) | 2.75 (10) |
| `flow_fail_ghz` | 3.25 | 3.25 | 3.30 | 3.30 | 2.70 | 2.70 |
| `fhigh_ghz` (`trim_fhigh`) | 13.65 (0) | 13.65 (0) | 9.70 (0) | 9.70 (0) | 16 bound (1) | 16 bound (1) |
| `fhigh_fail_ghz` | 13.70 | 13.70 | 9.75 | 9.75 | none | none |
| `gap_mhz` | 0 | 0 | 0 | 0 | 0 | 0 |
| grid codes, 6.5 to 8.0 GHz | 7, 6, 5 | 7, 6, 5 | 4, 3, 2 | 4, 3, 2 | 7 | 7 |
| transients | 134 | 87 | 134 | 84 | 115 | 70 |
| `cpu_seconds` | 732 | 472 | 659 | 422 | 698 | 479 |

Before is e2180ba, with one line on stderr a run giving its CPU seconds, and after 9de018d, each by `signoff sim signoff/weiqpll.toml div --corner C --out build/...` on the schematic, one bench at a time on a machine shared with other simulations (load average about 25 on 8 cores). The load moves a run's CPU seconds by 10 to 20%, so the accepted time points are a steadier measure of the work. They fell by 34% at tt, 38% at slow and 35% at fast. The CPU seconds fell by 36%, 36% and 31%, 34% over the three corners. In the CI of b3d3fa9 the bench took 847, 730 and 773 s. After the merge of main, which moved the divider code into `pllsim/division.py`, the bench at 8aa71c4 ran the same 87 transients at tt and printed the same figures, in 482 CPU seconds.
