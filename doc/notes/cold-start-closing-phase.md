# Cold start and the closing phase

**Failure.** At `ss_cold` (ss, 0.665 V, −40 °C, R +15%, C +10%) a cold start at multiplier 32 took up to 3.016 µs, against the 3 µs of `lock_time`. The `model` bench ran one start a multiplier, at `vco_scale` 1.0 and `osc_start` 0, and that start gave 1.744 µs at N = 32, so the bench and the crossings showed the row met with 2.62 µs. With the closing phase swept (`vco_scale` 0.998 to 1.002 in 11 steps, first edge 0 to 35 ck cycles late in 8), the same bench read `lock_sweep_us` 3.016 µs at N = 32 (`vco_scale` 0.998, `osc_start` 35), while N = 26, 28 and 30 stayed within 2.66 µs (`signoff sim build/crossings/weiqpll-crossings.toml model --corner ss_cold` on c0b9a0c, model fitted to the schematic, 1284 CPU seconds). In 23 of the 88 starts at N = 32 the lock took more than 2.9 µs. Each of them took band 14 and trim 1 and turned the pumps on 1.27 µs after enable, and 2 of the 88 starts took band 15 (the same sweep run with `pllsim.model.cold_start` on that bench's parameter file).

**Cause.** Band 14 runs at 7.72 GHz with both controls at vmid, 3.5% below the 8.0 GHz target, and band 15 is 5.2% above it, so coarse has to move from vmid (0.334 V) to about 0.397 V after the loop closes. Where coarse gets there depends on the phase at which the loop closes. In some starts the up pump runs for most of each cycle with fine at the supply, and coarse slews there within about 150 ns. In the others the proportional path catches the phase first and fine holds most of the residual as a static phase error of about 500 ps. The integral path then works that error off with the time constant Kf·Ip·R_p·C_int/(Kc·Ii), 0.43 µs at this crossing and N = 32, and the error passes 10 ps only about 1.7 µs after closing. A change of 0.01% in the oscillator moves a start from one case to the other, far less than the model can resolve, so a real die can take the slow case.

**Fix.** C_int was lowered from 1.5 to 1.0 pF (`analog/lpf.sp`), which brings the time constant at the lock point to 0.29 µs at `ss_cold` and N = 32, 0.14 to 0.21 µs at tt, slow and fast and 0.13 to 0.24 µs at the other crossings, and moves the loop's zero at tt from about 0.6 to 0.9 MHz (the linear loop of `pllsim.noise.Loop` on the parameter files fitted again). The proportional path is unchanged. The `loop` bench's model side reads the parameter files of `tests/cases`, which were fitted again on this design, and the `.ci/run` of db97f95 reads `model_agreement` 10.9, 16.4 and 10.6% at tt, slow and fast, against 11.1, 15.0 and 11.2% before. At `ff_slow_rc` the `loop` bench reads 13.8% against 14.3% (`corner-crossings.md`). The `model` bench now judges every cold start at the slowest of the sweep, in row `lock_time_sweep` at every corner, and `lock_us` stays the start at `vco_scale` 1.0 and `osc_start` 0. The sweep adds 352 model runs, about 90 CPU seconds a corner.

The 1.0 pF figures below are from the `model` bench on the tree of db97f95 (`signoff sim signoff/weiqpll.toml model --corner C` at tt, slow and fast, whose figures the `.ci/run` of db97f95 repeated to the printed digit, and the crossings' configuration at the crossings), with the model fitted to block simulations of the schematic at each corner or crossing. The jitter figures are estimates from simulated sensitivities and device noise, and read low as design review R20 says.

| figure | C_int | tt | slow | fast | `ss_cold` | `ff_hot` | `ss_fast_rc` | `ff_slow_rc` |
|---|---|---|---|---|---|---|---|---|
| `lock_sweep_us` (≤ 3.0) | 1.5 pF | 2.360 | 2.424 | 2.024 | **3.016** | 1.972 | 2.036 | 2.720 |
| | 1.0 pF | 2.032 | 2.180 | 1.732 | 2.364 | 1.700 | 1.848 | 2.284 |
| `bw_min_mhz` (≥ 7) | 1.5 pF | 7.56 | 7.09 | 7.91 | 7.79 | **6.90** | 8.44 | **6.43** |
| | 1.0 pF | 7.85 | 7.34 | 8.26 | 7.95 | 7.29 | 8.85 | **6.67** |
| `bw_max_mhz` (≤ 13) | 1.5 pF | 11.66 | 11.30 | 10.87 | 11.87 | 9.93 | **15.24** | 8.18 |
| | 1.0 pF | 12.11 | 11.66 | 11.41 | 12.30 | 10.42 | **15.85** | 8.51 |
| `peaking_db` (≤ 1.5) | 1.5 pF | 0.554 | 0.498 | 0.673 | 0.480 | 0.794 | 0.653 | 0.54 |
| | 1.0 pF | 0.781 | 0.701 | 0.940 | 0.683 | 1.104 | 0.910 | 0.763 |
| `jitter_ps` (≤ 4.0) | 1.5 pF | 2.81 | 3.64 | 2.35 | 3.251 | 3.530 | 3.10 | 2.71 |
| | 1.0 pF | 2.819 | 3.648 | 2.355 | 3.251 | 3.547 | 3.116 | 2.710 |

The 1.5 pF sweeps at tt, slow, fast and `ff_slow_rc` were run with `pllsim.model.cold_start` over the same points on the parameter files then in `tests/cases`, which for tt, slow and fast predate the long bias core, and those at `ff_hot` and `ss_fast_rc` on the files that the `model` bench fitted there on e8797fe. The other 1.5 pF figures are those of the README before this change (`.ci/run` of 4f4af6d and the crossings of ff4703e).

Before the circuit was changed, C_int was scaled in copies of the parameter files and the model alone was run. At 0.75 pF (half of 1.5 pF) the sweep at `ss_cold` would have fallen further, but the largest bandwidth at tt reached 12.77 MHz on the older tt parameters and the peaking at fast 1.21 dB, so 1.0 pF was taken. A larger Ii gives the same loop as a smaller C_int, with less of the integral pump's noise on coarse, but it changes the pump's source, replica and sink. An integral pump boosted only while the loop pulls in would leave the rows in lock as they were, and needs a new pin, a new logic output and a pump that settles its servo at each change of current. Neither was built.

The logic bench, run with the parameter files of tt, slow and fast fitted again on this design (`SIGNOFF_DIR=build/logic1 python3 -m bench.logic`, model, 160 CPU seconds), reads 0 failures with `trim_off_high` as its listed miss and `drift_failures` 6 of 48, the count of before, though the six cases are others (`cold-start.md`, resolution of the last step).
