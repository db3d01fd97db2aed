# Oscillator noise from the bias on vbn

The noise budget counts the bias cell's noise on `vbn`, which reaches the ring through the floor device `Nfloor`. `Nfloor` is a copy of the vbn diode `Nbn2` at three times its fins, and the oscillator's gain from vbn is about 15 GHz/V, some 17 times its fine gain. The loop suppresses this noise only below its bandwidth of about 10 MHz, as it does the oscillator's own.

## Before the change

In the `model` bench of commit b675ad9 at tt (`taskset -c 6 signoff sim build/weiqpll-patience.toml model --corner tt`, the project's configuration with `patience = 3`, schematic characterisation and model), vbn carried 25.7 nV/√Hz at 1 MHz and 20.5 nV/√Hz at 100 MHz with its 100 fF decoupling. The bias source alone gave 3.57 ps, the oscillator's devices 2.51 ps, and the total estimate was 4.46 ps at multiplier 28 against the 4.0 ps limit. Most of the vbn noise comes from the constant-gm core through `Nbn1`. In a `.noise` run of the bias cell at tt with `Nbn1` and `Nbn2` at two and four times their fins, vbn fell only from 25.7 to 24.5 and 23.9 nV/√Hz at 1 MHz, so a larger vbn branch current was not pursued.

## Decoupling

`Cbn` is now 2 pF (commit a90d9bd), which puts the pole of vbn near 22 MHz. The floor device draws no DC, so the operating point and the gains are unchanged. The oscillator frequencies at band 8 of the characterisation are identical to those of b675ad9 (5.8408, 6.5479 and 7.1053 GHz at coarse 0.2, 0.35 and 0.5 V), and so are Kf (0.941, 0.865 and 0.818 GHz/V) and Kc.

The pole cannot go lower because the sequencer waits only 0.1 µs after `en` before the band search counts the oscillator. A cold start of the bias cell alone with the floor device as its load (a separate ngspice deck from `en` with the supply up, not a bench of the project) gave these settling times after `en`:

| Cbn | corner | within 1% | within 0.2% |
|---|---|---|---|
| 100 fF | tt | 2.8 ns | 3.4 ns |
| 1 pF | tt | 26.1 ns | 32.0 ns |
| 2 pF | tt | 51.9 ns | 63.8 ns |
| 2 pF | slow | 66.0 ns | 82.7 ns |
| 2 pF | fast | 42.4 ns | 51.0 ns |
| 3 pF | tt | 77.8 ns | 95.6 ns |

At slow with 2 pF vbn is 0.15 mV short of its final level 0.1 µs after `en`, which is about 2 MHz or 0.03% of the oscillator frequency. The settling of the bias that the model is given (`char_bias`) is that of vmid, so the characterisation does not see the slower vbn, and neither does the loop bench, which starts from the settled bias.

## Results

The `model` bench at tt on commit a90d9bd, with R_p at 41 kOhm (`taskset -c 5,6,7 signoff sim signoff/weiqpll.toml model --corner tt --out build/sim-model-tt`, schematic characterisation and model, 1783 CPU s), prints 3.17 ps at multiplier 30 (3.01, 3.13 and 2.96 ps at 26, 28 and 32). These are estimates from simulated sensitivities and device noise. The BSIM-CMG flicker defaults apply, and with ten times the flicker the estimate is 5.58 ps.

| source at multiplier 30 | ps |
|---|---|
| oscillator | 2.68 |
| bias on vbn | 1.44 |
| pumps | 0.85 |
| R_p | 0.26 |
| detector and feedback divider | 0.10 |
| divider and buffers | 0.04 |
| reference | 0.002 |

The bias figure is too low. The budget fits the vbn spectrum as a white level, taken at its 100 MHz point, plus flicker, so a pole below 100 MHz is read as a white level about 20 times too low and the noise between the loop bandwidth and the pole is lost. The bench prints 16.1 nV/√Hz at 1 MHz for vbn, where `.noise` gives 25.6 nV/√Hz. The bench's vbn deck was rerun at 20 points a decade, and the bias column of its spectra was scaled by the ratio of that spectrum to the fit. This raises the bias share at multiplier 30 from 1.44 to about 3.2 ps and the totals to about 4.19, 4.32, 4.29 and 4.17 ps at multipliers 26, 28, 30 and 32. The same correction changes the b675ad9 run by only 1%, to 4.52 ps at multiplier 28, because its vbn was flat to 100 MHz. The decoupling therefore removes about a tenth of the bias share and the total stays above 4.0 ps at tt. The fit in `pllsim/noise.py` has to take in the pole of vbn before the bench's jitter figure can be trusted with this decoupling.

At slow the same bench on the same commit (`taskset -c 5,6,7 signoff sim signoff/weiqpll.toml model --corner slow --out build/sim-model-slow`, 1771 CPU s) prints 3.62 ps at multiplier 28, with 3.17 ps from the oscillator, 1.24 ps from the bias on vbn and 1.15 ps from the pumps. The same correction raises the bias share to about 2.7 ps and the totals to about 4.21, 4.33, 4.20 and 4.15 ps at multipliers 26, 28, 30 and 32. Fast has not been run.

A lower pole needs a longer wait for the bias in the sequencer or a quieter vbn reference, for instance a floor current taken from a source other than the constant-gm core. Neither has been made or simulated.

## Decoupling taken out again

`Cbn` is back at 100 fF and R_p stays at 41 kΩ. The 2 pF removed only about a tenth of the bias share, it left vbn settling for 83 ns at slow against the sequencer's 0.1 µs wait, and it put the pole of vbn below the 100 MHz point from which the budget takes its white level, so the bench printed a jitter figure that was too low. With 100 fF the pole lies above that point again and the printed bias share is the one that `.noise` gives. The jitter row stays open until vbn is quieter at the oscillator within the bias wait.

The sequencer's bias wait is now 20 cycles, 0.08 µs, since the shorter cold start (Cold start time), so a quieter vbn has 80 ns to settle. The runs above were made with the 0.1 µs wait.

## Share in CI

In the `model` bench of the `.ci/run` of b3d3fa9 (schematic characterisation and model, `Cbn` at 100 fF, 0.08 µs bias wait), the bias cell's noise on vbn gives 3.76 ps of the 4.81 ps at tt and multiplier 32, against 2.85 ps from the oscillator's devices. With every flicker coefficient ten times higher the estimate at tt is 6.55 ps. That figure is a sensitivity and no row judges it, because the flicker parts rest on the BSIM-CMG defaults.

## Larger bias core

The core and its copies were enlarged to reduce their mismatch (`bias-core-mismatch.md`), which also lowers their flicker noise. `Cbn` stays at 100 fF, so the pole of vbn stays above the 100 MHz point of the fit. In the `model` bench at tt on 0391f04 (`signoff sim signoff/weiqpll.toml model --corner tt --out build/model_tt`, schematic characterisation and model, 749 CPU s), vbn carries 11.4 nV/√Hz at 1 MHz and the bias share is 1.64 ps of 3.25 ps at multiplier 30, against 2.66 ps from the oscillator's devices. The multipliers 26, 28 and 32 give 3.20, 3.24 and 3.06 ps, and with every flicker coefficient ten times higher the estimate is 4.49 ps. The cell settles within 1% in 36 ns at worst over tt, slow, fast and `ss_cold`, inside the 0.08 µs bias wait. Slow and fast were not run.

With the oscillator's matched dummy loads as well, the `model` bench on 30eeef5 (`signoff sim signoff/weiqpll.toml model --corner C`, schematic characterisation and model, runs sharing the machine) gives 2.81, 3.64 and 2.35 ps at tt, slow and fast (multipliers 30, 30 and 32), with bias shares of 1.71, 1.79 and 1.30 ps and oscillator shares of 2.03, 2.93 and 1.82 ps. The jitter row is met at every corner. These are estimates from simulated sensitivities and device noise.
