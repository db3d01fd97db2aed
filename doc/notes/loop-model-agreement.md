# Loop model agreement

The loop bench checks the real-number model against its ten-cycle transistor run. After the transistor run, the model runs its `phase_step` scenario from the same start: the band and trim that the bench chose, N = 28, coarse preset to the oscillator fit's lock point, fine preset to 0.35 V, the free-running drift that the transistor probe measured with the pumps off, and the feedback 100 ps ahead of the first reference edge. The model reads the parameters that the model bench fitted at the same corner (`tests/cases/params_tt.txt`, `params_slow.txt` or `params_fast.txt`). The bench fails before any simulation if the file for its corner is missing or does not read.

Both records give the phase error as the feedback edge minus the reference edge, so the feedback's 100 ps head start at the first edge gives a negative error in both. The drift is the free-running feedback period minus the reference period in both, so a positive drift raises the error by that amount each cycle with the pumps off.

`model_err_pct` is the largest difference between the transistor and model errors over all eleven paired edges, the first included, as a percentage of the 100 ps step. The limit is 20% (`model_agreement`). Both runs place the first edge by construction, and it differs by at most 0.1 ps at every corner, so the figure over the ten edges after it would be the same. Records of unequal length or a value that is not finite fail the bench. The bench also prints `model_last_error_ps` beside `cycles_last_error_ps`, and `model_cpu_seconds`, and writes both records to `model_errors.txt`.

The model is built by Verilator beside the fit and the transistor runs. The build takes about 30 CPU seconds and the phase step 0.01 s, so the bench's wall time does not grow.

## Results

Each corner is from `signoff sim signoff/weiqpll.toml loop --corner C`, with every block on the schematic for the transistor run and the model fitted at that corner.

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
