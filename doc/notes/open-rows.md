# Open rows and their attempts

Six rows of the specification are unmet in the `.ci/run` of a7a9cea (schematic; jitter is an estimate from simulated sensitivities and device noise). Each design attempt made on a row is listed with its figures, so that a row can be judged against three recorded attempts. Bench changes that only measured a row more closely are not counted as attempts.

| row | limit | figure (tt / slow / fast) | attempts | recorded in |
|---|---|---|---|---|
| `quad_spacing` | 3.0° | 2.60 / 2.52 / 5.15° | 3 | `quad-spacing-attempts.md` |
| `duty_high` | 53% | 50.89 / 50.68 / 56.01% | 3, shared with `quad_spacing` | `quad-spacing-attempts.md` |
| `quad_undivided` | 0 runs | 3 / 0 / 8 | 3, shared with `quad_spacing` | `quad-spacing-attempts.md` |
| `jitter` | 4.0 ps | 4.81 / 4.60 / 3.97 ps | 2 | `noise-oscillator-mirror.md`, `noise-bias-vbn.md` |
| `model_agreement` | 20% | 24.3 / 23.3 / 23.1% | 0 on the design | `loop-model-agreement.md` |
| `band_drift_hold` | 0 cases | 6 of 48 | 0 on the design | `cold-start.md` |

## Quadrature rows

1. Tails of 56 fins at 42 nm, converter inputs of four times the gate area, a larger cross-coupled pair and drivers (5e48a0a, kept). The replay deck gave 2.60° at tt and 2.47° at slow at 8.0 GHz, against 4.70° before. The `quad` bench, which calibrates each seed's code, then gave 2.60, 2.52 and 5.15° at tt, slow and fast, duty up to 56.01% at fast and 3, 0 and 8 undivided runs.
2. Converter inputs of 208 and 256 fins at 84 nm (reverted). The divider's own swing fell from 0.412 to 0.352 V peak to peak, and the first 14 seeds at tt reached 3.27° and 47.18% duty against 1.94° and 50.4% for the same seed in attempt 1.
3. A higher calibration code where every code divides (not kept). At fast, code 15 brought the duty to about 52.2% but raised seed 13 from 5.09 to 6.33° at 6.5 GHz. No code brought fast under 4.5°, and seeds 12, 16, 18 and 19 divided at none of codes 7 to 15.

`make quad-split` at fast on b3d3fa9 traced the fast misses to the bias cell's mismatch, which moves vtail and the divider's window, and gives all eight undivided runs and 55.6% duty by itself. The next design step is the bias core. The oscillator's dummy loads still match the former 40-fin tail (`vco-dummy-tail.md`), which no run has measured.

## Other rows

The jitter row had two attempts. The control mirror was widened and the headers copy `pc` six times (kept), which brought the oscillator's share from 3.32 to 2.49 ps at tt. A 2 pF decoupling on vbn removed about a tenth of the bias cell's share and was taken out. The bias cell's vbn gives 3.76 ps of the 4.81 ps at tt, and a quieter vbn is not designed yet.

`model_agreement` has had no design attempt. The bench's comparison was changed three times (the first form, the bias preset, the rate comparison), and the miss is traced to the transistors' first corrections being about 1.2 times the model's, which the detector gain curve in the model is to address.

`band_drift_hold` has had no design attempt on its own. The cold-start steps changed the band search for lock time, and the 1% resolution needs counts that share a window edge (design review R30).
