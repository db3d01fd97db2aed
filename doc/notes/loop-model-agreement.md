# Loop model agreement

The loop bench checks the real-number model against its ten-cycle transistor run. After the transistor run, the model runs its `phase_step` scenario from the same start: the band and trim that the bench chose, N = 28, coarse preset to the oscillator fit's lock point, fine preset to the vmid of the bench's bias-alone run, the free-running drift that the transistor probe measured with the pumps off over the same ten cycles, and the feedback 100 ps ahead of the first reference edge. The model reads the parameters that the model bench fitted at the same corner (`tests/cases/params_tt.txt`, `params_slow.txt` or `params_fast.txt`). The bench fails before any simulation if the file for its corner is missing or does not read.

Both records give the phase error as the feedback edge minus the reference edge, so the feedback's 100 ps head start at the first edge gives a negative error in both. The drift is the free-running feedback period minus the reference period in both, so a positive drift raises the error by that amount each cycle with the pumps off.

`model_err_pct` compares the correction rates of the two records, the share of the phase error that the loop takes back each reference cycle, fitted by least squares over the ten cycles. It is the difference of the transistors' rate from the model's in percent of the model's, and the limit is 20% (`model_agreement`). `doc/model.rst` (Comparison with the transistors) gives the equation and why it reads a gain error at its full size. The transistor record is first cleared of the part of its free-running error that departs from a constant drift (`doc/notes/loop-bias-start.md`). The first errors of the two records must agree within 2 ps, and records of unequal length or a value that is not finite fail the bench. The bench also prints both rates (`cycles_rate`, `model_rate`), the largest difference of the two records (`model_largest_difference_ps`), `model_last_error_ps` beside `cycles_last_error_ps`, and `model_cpu_seconds`, and writes both records to `model_errors.txt` and the free-running one to `free_errors.txt`.

The model is built by Verilator beside the fit and the transistor runs. The build takes about 70 CPU seconds and the phase step 0.01 s, so the bench's wall time does not grow.

## Results of the first form

The first form of the bench started the transistor run from a supply ramp, took the drift from the probe's first 24 ns and judged the largest difference of the two records in percent of the step. Each corner is from `signoff sim signoff/weiqpll.toml loop --corner C`, with every block on the schematic for the transistor run and the model fitted at that corner.

| Corner | Band | Trim | Free drift (ps a period) | Transistors, last edge (ps) | Model, last edge (ps) | model_err_pct | cpu_seconds |
|---|---|---|---|---|---|---|---|
| tt | 9 | 6 | +4.50 | 26.8 | 16.3 | 10.7 | 2074 |
| slow | 12 | 2 | +8.92 | 35.2 | 35.6 | 1.3 | 2455 |
| fast | 4 | 7 | −0.67 | 8.7 | −2.6 | 12.2 | 2165 |

Phase error at each reference edge (ps):

| Edge | tt transistors | tt model | slow transistors | slow model | fast transistors | fast model |
|---|---|---|---|---|---|---|
| 0 | −100.1 | −100.0 | −100.1 | −100.0 | −100.1 | −100.0 |
| 1 | −74.4 | −78.4 | −78.7 | −77.4 | −72.4 | −80.5 |
| 2 | −48.7 | −56.4 | −54.3 | −53.5 | −50.2 | −61.8 |
| 3 | −28.7 | −38.0 | −32.5 | −32.4 | −34.5 | −46.7 |
| 4 | −13.6 | −23.4 | −14.9 | −15.0 | −22.7 | −34.8 |
| 5 | −1.9 | −12.0 | −0.9 | −1.0 | −13.5 | −25.6 |
| 6 | 7.3 | −3.1 | 10.2 | 10.2 | −6.4 | −18.4 |
| 7 | 14.4 | 3.8 | 18.9 | 19.0 | −1.0 | −12.8 |
| 8 | 19.8 | 9.1 | 25.7 | 25.9 | 3.2 | −8.5 |
| 9 | 23.8 | 13.2 | 31.0 | 31.4 | 6.3 | −5.1 |
| 10 | 26.8 | 16.3 | 35.2 | 35.6 | 8.7 | −2.6 |

At tt and fast the difference builds up over the first three cycles and from then on stays within 1.5 ps of its largest value. A drift error would add the same amount every cycle, so the difference comes from the size of the first corrections. It follows the fine control's step over the first cycle, which is 13.6 mV in the model and 16.3 mV on transistors at tt, 14.0 and 13.1 mV at slow, and 11.8 and 16.3 mV at fast. At slow, with the largest drift, the two records agree within 1.3 ps at every edge, which also confirms the drift's sign.

## Slow corner with the divider's 80-fin pairs

The CI run of fc28595, the first with the divider's input pairs widened to 80 fins (Divider ring gain over corners) and the model refitted for them, missed the row at slow with 31.6% (8.3% at tt, 13.3% at fast). The loop bench chose band 13 and trim 4 there, against trim 2 before. The ten transistor cycles drifted +13.66 ps a reference period with the pumps off, against +6.59 ps in the run before, so the behavioural fit's preset coarse left about twice the frequency error. The transistor phase error at the tenth edge was +24.9 ps and the model's +56.5 ps, after a correction of 21 ps beyond the drift against 48 ps before. The cause was not traced in this run. The doubled drift suggests the preset rather than the model's gains, but no run has checked that. The row stands in `signoff/pending`.

## Slow corner with the bias preset and the rate comparison

`taskset -c 5,7 signoff sim signoff/weiqpll.toml loop --corner slow --out build/sim-loop-slow` at d92ada5 (schematic for the transistor runs, model from `tests/cases/params_slow.txt`) chose band 13 and trim 4, with coarse preset to 0.332 V. The bias cell alone settled in 31.7 ns (vmid, vbn and the pump reference current within 1%). Started from its settled state, the loop deck's bias stayed within 1% from 0.08 ns on, and the pumps turned on at 14.25 ns.

| Figure | First edge | Tenth edge after it |
|---|---|---|
| vmid (V) | 0.343932 | 0.344006 |
| vbn (V) | 0.384754 | 0.384755 |
| pump reference current (µA) | 8.2265 | 8.2289 |

With the bias settled the free-running feedback period still moved, from 7.54 ps short of 4 ns over the period ending at 11.3 ns to 4.29 ps long at 55.3 ns, with coarse at 0.3325 V and fine within 0.05 mV of vmid from 10 ns on. The drift was −5.06 ps a period over the two periods before the step and +3.10 ps a period over the ten cycles, and the free-running error departed from that straight line by up to 5.46 ps. The first form of the bench would have applied the drift of the first periods to all ten.

| Edge | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| transistors, as run (ps) | −100.08 | −81.89 | −58.94 | −38.68 | −22.76 | −10.63 | −1.32 | 5.91 | 11.50 | 15.85 | 19.16 |
| pumps off (ps) | −100.00 | −100.08 | −98.63 | −96.17 | −93.06 | −89.52 | −85.69 | −81.67 | −77.53 | −73.30 | −69.01 |
| transistors, bend removed (ps) | −100.08 | −78.71 | −54.11 | −33.22 | −17.31 | −5.61 | 2.97 | 9.27 | 13.83 | 17.04 | 19.16 |
| model (ps) | −100.00 | −81.92 | −61.72 | −43.84 | −29.23 | −17.68 | −8.69 | −1.77 | 3.54 | 7.60 | 10.70 |

The correction rate is 0.2403 on transistors and 0.1979 in the model, so `model_err_pct` is 21.4% and the row still misses at slow. The largest difference of the two records is 12.1 ps. The bench took 5047 CPU seconds: 151 for the fit, 29 for the bias-alone run, 2016 for the settling run and 2414 for the probe and the ten-cycle run (113 ns of loop time). The machine was shared with other simulations, and the tt run that started beside it was stopped during its transistor runs, so these times are above what CI would see, but the transistor runs hold about 50% more loop time than before (57 ns of probe against 24 ns).

The difference lies in the size of the corrections, not in the drift. What the pumps added to the transistors' phase error, against the run with the pumps off, was 18.2, 39.7, 57.5 and 70.3 ps at the first four edges, and the model's, against its constant drift, 15.0, 32.1, 46.9 and 58.4 ps, 1.22 to 1.24 times less. The ratio falls to 1.11 by the tenth edge, as both loops approach the whole step. The fine control fell by 16.7 mV over the first cycle on transistors and by 13.9 mV in the model (at its first feedback edge), 1.20 times less, so each detector pulse moves the fine node about 20% further on transistors than the model's I_p/C_rip predicts. The model's I_p comes from 1 ns pulses into an output held at vmid (`tests/cases/params_slow.txt`), while the pulses here are 100 ps and shorter, so charge that each pulse carries beyond I_p times its width (switch charge, the detector's reset pulse) is the first suspect. It was not simulated. The same shortfall was seen at tt and fast in the first form (fine step 13.6 against 16.3 mV at tt, 11.8 against 16.3 mV at fast), so if the rate follows the fine step there as it does at slow, tt would read about 20% and fast about 38%. That is an estimate from the first form's figures, because tt and fast were not run with this form of the bench.

## On the long bias core

The `loop` bench ran at every corner on cd0a60e (`signoff sim signoff/weiqpll.toml loop --corner C`, schematic, the analog design of 30eeef5 with the long bias core, and trim codes 9, 2 and 9 from the calibration rule of design review R34). The three runs shared the machine at low priority with the `quad` and `div` runs of that commit, so their CPU seconds read high.

| corner | band, trim | `cycles_rate` | `model_rate` | `model_err_pct` | `power_mw` | CPU s (probe, ten cycles) |
|---|---|---|---|---|---|---|
| tt | 9, 9 | 0.1925 | 0.1733 | 11.1 | 5.85 | 3554 (1573, 2532) |
| slow | 13, 2 | 0.1928 | 0.1677 | 15.0 | 4.41 | 1852 (664, 1293) |
| fast | 4, 9 | 0.2254 | 0.2027 | 11.2 | 7.87 | 3558 (1550, 2515) |

The row is met at every corner, against 24.3, 23.3 and 23.1% before the long core. The `.ci/run` of 350ed12, on the same analog design with trim 7, 4 and 7, reported the row met as well. The transistors still correct 1.11 to 1.15 times as fast as the model. The probe at tt and fast ran twice, to 57 ns and again to 90 ns, because the step's edge now falls near 45 ns (`loop-bench-cost.md`), which is where the extra CPU seconds of those corners go.
