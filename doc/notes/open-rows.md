# Open rows and their attempts

One row of the specification is unmet (schematic), `band_drift_hold`, from runs before the long bias core with the logic unchanged since. `quad_spacing` is met at every corner since the calibration rule of attempt 5 (cd0a60e), and `model_agreement` since the long bias core (`.ci/run` of 350ed12). `duty_high`, `quad_undivided` and `jitter`, unmet in the `.ci/run` of a7a9cea, are met at every corner since the bias core of attempt 4. Each design attempt made on a row is listed with its figures, so that a row can be judged against three recorded attempts. Bench changes that only measured a row more closely are not counted as attempts.

| row | limit | figure (tt / slow / fast) | attempts | recorded in |
|---|---|---|---|---|
| `band_drift_hold` | 0 cases | 6 of 48 (`.ci/run` of db97f95, logic unchanged since a7a9cea) | 0 on the design | `cold-start.md` |

## Quadrature rows

1. Tails of 56 fins at 42 nm, converter inputs of four times the gate area, a larger cross-coupled pair and drivers (5e48a0a, kept). The replay deck gave 2.60° at tt and 2.47° at slow at 8.0 GHz, against 4.70° before. The `quad` bench, which calibrates each seed's code, then gave 2.60, 2.52 and 5.15° at tt, slow and fast, duty up to 56.01% at fast and 3, 0 and 8 undivided runs.
2. Converter inputs of 208 and 256 fins at 84 nm (reverted). The divider's own swing fell from 0.412 to 0.352 V peak to peak, and the first 14 seeds at tt reached 3.27° and 47.18% duty against 1.94° and 50.4% for the same seed in attempt 1.
3. A higher calibration code where every code divides (not kept). At fast, code 15 brought the duty to about 52.2% but raised seed 13 from 5.09 to 6.33° at 6.5 GHz. No code brought fast under 4.5°, and seeds 12, 16, 18 and 19 divided at none of codes 7 to 15.
4. The bias core and its copies at 1008 nm, eight to one with 118 mV across R1 (30eeef5, kept), after `make quad-split` at fast on b3d3fa9 had traced the fast misses to the bias cell's mismatch. In the three-frequency `quad` bench the fast corner went from 7.20° with duty up to 56.01% and 12 undivided runs to 3.04° with duty up to 51.87% and none undivided, and tt from 2.60° to 1.80°. The oscillator's dummy loads were matched to the 56-fin tail in the same change (`vco-dummy-tail.md`).
5. Where both ends of the trim range divide, calibration treats code 15 as the upper edge and places the code half a full window below it, code 9 instead of the centre code 7 (cd0a60e, kept). The `quad` bench read 1.69, 2.16 and 2.70° at tt, slow and fast, against 1.80, 2.16 and 3.04° with code 7, so the row is met. Codes 12 and 15 gave 2.24° and 2.10° at worst in scratch runs, and were not taken because they leave 3 codes and none to an upper edge just beyond the range.

## Other rows

The jitter row had two attempts of its own. The control mirror was widened and the headers copy `pc` six times (kept), which brought the oscillator's share from 3.32 to 2.49 ps at tt. A 2 pF decoupling on vbn removed about a tenth of the bias cell's share and was taken out. The long bias core of quadrature attempt 4 then lowered vbn's noise at 1 MHz from 25.3 to 11.4 nV/√Hz at tt, and the `model` bench on 30eeef5 gave 2.81, 3.64 and 2.35 ps at tt, slow and fast (multipliers 30, 30 and 32, estimates from simulated sensitivities and device noise), so the row is met.

`model_agreement` had no design attempt of its own. The bench's comparison was changed three times (the first form, the bias preset, the rate comparison), and the transistors' first corrections were about 1.2 times the model's. With the long bias core the row is met: the `loop` bench of cd0a60e reads 11.1, 15.0 and 11.2% at tt, slow and fast (`loop-model-agreement.md`).

`band_drift_hold` has had no design attempt on its own. The cold-start steps changed the band search for lock time, and the 1% resolution needs counts that share a window edge (design review R30).

`lock_time_sweep` had one design attempt. With C_int at 1.5 pF the slowest closing phase at `ss_cold` took 3.016 µs at N = 32, and C_int of 1.0 pF (db97f95, kept) brought it to 2.364 µs there and to 2.032, 2.180 and 1.732 µs at tt, slow and fast (`model` benches on that tree, `cold-start-closing-phase.md`).
