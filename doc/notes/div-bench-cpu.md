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
