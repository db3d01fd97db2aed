# Bandwidth over coarse

The fine gain Kf falls as coarse rises, and its cause in the control path has not been traced. The characterisation measures it at band 8 at tt as 0.941, 0.865 and 0.818 GHz/V at coarse 0.2, 0.35 and 0.5 V, so Kf at 0.2 V is 9% above its value at vmid, and the model follows it (`osc_kfc`, `osc_kfc2`). The bandwidth therefore spans a ratio of about 1.5 over coarse at each multiplier.

## Before the change

With R_p at 45 kOhm the `model` bench of commit b675ad9 at tt (`taskset -c 6 signoff sim build/weiqpll-patience.toml model --corner tt`, the project's configuration with `patience = 3`, schematic characterisation and model) gave 8.55 to 13.36 MHz, the top at multiplier 26 and coarse 0.2 V, against the 13 MHz of the `bandwidth_high` row. The largest peaking was 0.47 dB and the slowest lock 2.43 µs.

## R_p at 41 kOhm

R_p in `lpf.sp` is now 41 kOhm (commit a90d9bd). The pump currents are set by R4 of the bias cell, which is not changed, so they stay at about 34 µA and the bandwidth scales with R_p. Note that R4 is still two 45 kOhm units in parallel, and it tracks R_p through rscale only. The value centres the range at tt on 7 to 13 MHz and allows for the slow corner, whose top was 12.40 MHz with Kf taken at vmid in an earlier CI run and is expected to rise with the coarse-dependent Kf.

The `model` bench at tt on commit a90d9bd, with the 2 pF vbn decoupling of the same commit (`taskset -c 5,6,7 signoff sim signoff/weiqpll.toml model --corner tt --out build/sim-model-tt`, schematic characterisation and model, 1783 CPU s), gave:

| multiplier | coarse 0.2 V | coarse 0.35 V | coarse 0.5 V |
|---|---|---|---|
| 26 | 11.93 MHz | 9.48 MHz | 8.04 MHz |
| 28 | 11.78 MHz | 9.38 MHz | 7.94 MHz |
| 30 | 11.57 MHz | 9.22 MHz | 7.83 MHz |
| 32 | 11.40 MHz | 9.11 MHz | 7.73 MHz |

| row | figure at tt | limit |
|---|---|---|
| `bw_min_mhz` | 7.73 MHz | at least 7 |
| `bw_max_mhz` | 11.93 MHz | at most 13 |
| `peaking_db` | 0.54 dB | at most 1.5 |
| `lock_us` | 2.37 µs (flag 2.86 µs) | at most 3.0 |

At slow the same bench on the same commit (`taskset -c 5,6,7 signoff sim signoff/weiqpll.toml model --corner slow --out build/sim-model-slow`) gave 7.48 MHz (multiplier 32, coarse 0.5 V) to 11.78 MHz (multiplier 26, coarse 0.2 V), a largest peaking of 0.46 dB and a slowest lock of 2.76 µs at multiplier 30, where the lock flag rose at 3.09 µs.

The filter characterisation at tt reads 41.81 kOhm for R_p, 54.7 fF for the ripple capacitance and 1.504 pF for Cint. The lower bandwidth lets more of the oscillator's noise through, and its share of the jitter estimate rose from 2.51 to 2.68 ps (doc/notes/noise-bias-vbn.md). Fast has not been run with this value.
