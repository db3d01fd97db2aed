# Cold start time

The aim for the cold start is now at most 2.0 µs at every corner and crossing, against the 3.0 µs limit of the `lock_time` row. The cold start runs from the enable write through the bias wait, the preset, the band search and the trim calibration with hold high, and then the loop closes and pulls in. The lock time is taken from the enable write to the phase error staying within 10 ps.

Every figure below comes from the model with the control logic's RTL (Verilator), run by `pllsim.model.cold_start`, which the `model` bench uses for its `lock_time` row, at multipliers 26, 28, 30 and 32. The model binary was built by `pllsim.model.build` from the logic of the commit or working tree named. The parameters are `tests/cases/params_{tt,slow,fast}.txt`, and for the crossings the parameter files that the `model` bench wrote at `ss_cold`, `ff_hot`, `ss_fast_rc` and `ff_slow_rc` on the schematic.

## Where the time goes

On 1062e49 the bias wait ends 0.106 µs after the enable write, the band search runs from 0.122 to 0.830 µs and the trim calibration takes 0.26 µs (three codes) to 0.51 µs (six codes), so the loop closes at 1.09 to 1.34 µs. Pull-in then takes 0.47 to 1.24 µs. It has a fast part of about 0.2 µs, in which the loop takes up the arbitrary phase at which it closes, and a slow exponential tail. The tail comes from the band's residual frequency error at vmid, which the proportional path holds as a static phase error until coarse takes it over, at the rate of the integral path's zero. A fit of the phase error between 150 and 15 ps gives a time constant of 0.225 µs at tt and N = 32 and 0.290 µs at slow and N = 32 (logic of f023c0b). At slow and N = 32 the error is still 190 ps 0.5 µs after closing and 34 ps after 1.0 µs.

The tail is the larger share, and its length depends on the phase of the feedback at closing as much as on the band. Two runs that close 20 ns apart on the same band and trim differed by 0.36 µs at slow and N = 26 (steps before and 1 below). A single run per multiplier is therefore a poor measure of a change to the logic. Every attempt below is also given as the worst over a sweep of the oscillator scale (`vco_scale`) from 0.998 to 1.002 in eleven steps, which moves the feedback phase at closing by about ±2.4 ns and the band's residual by ±0.2%.

## Attempts

Lock time in µs at N = 26/28/30/32, single runs at `vco_scale` 1.0.

| step | logic | tt | slow | fast |
|---|---|---|---|---|
| before | 1062e49 | 2.020/1.852/2.308/2.380 | 2.344/2.080/2.472/2.500 | 1.556/1.820/1.768/1.648 |
| 1 | bias wait 20 cycles | 2.000/1.932/2.340/2.324 | 1.984/2.360/2.448/2.496 | 1.752/1.720/1.856/1.792 |
| 2 | band windows 8, 8, 16, 56, bit 1 count reused | 1.804/1.964/2.240/1.600 | 2.076/1.388/2.152/2.276 | 1.800/1.948/1.172/1.768 |
| 2a | as 2 with windows 8, 16, 16, 56 | 1.964/1.920/2.296/2.108 | 2.128/2.276/2.212/2.452 | 1.848/1.700/1.736/1.184 |
| 3 | trim from code 0 with early stop | 1.712/1.636/2.248/1.764 | 2.076/1.388/1.968/2.360 | 1.740/1.420/1.220/1.520 |
| 3a | as 3, code 7 tried before code 15 | 1.804/1.964/2.240/1.600 | 2.076/1.388/2.152/2.264 | 1.800/1.948/1.172/1.768 |
| 4 | kept band counted itself when at its target | 1.712/1.636/2.248/1.764 | 2.140/1.388/1.968/2.360 | 1.740/1.828/1.220/1.760 |
| 4a | as 4 with the bias wait at 25 cycles | 1.736/2.004/2.164/2.176 | 2.380/2.156/2.320/2.012 | 1.632/1.760/1.708/1.564 |

Worst over the sweep of the oscillator scale, with the latest closing of the loop in the sweep.

| step | logic | tt | slow | fast | latest closing |
|---|---|---|---|---|---|
| before | 1062e49 | 2.428 | 2.812 | 1.988 | 1.494 (slow) |
| 3 | 205f355 | 2.456 | 2.396 | 2.064 | 1.494 (tt) |
| 2a and 3 | working tree on 205f355 | 2.372 | 2.476 | 1.816 | 1.290 |
| 4 | f023c0b | 2.296 | 2.424 | 1.828 | 1.258 |
| 4a | 556ea03 | 2.308 | 2.504 | 2.028 | 1.262 |

Steps 1 to 3 are in 205f355 and step 4 in f023c0b. Steps 2a and 3a were run on a working tree and not kept. Step 4a was committed as 556ea03 and undone in 2217229, whose logic is that of f023c0b.

**Bias wait.** The bias cell settles to within 1% in 25.0 ns at slow, 14.9 ns at tt and 8.5 ns at fast (`bias_settle` of the parameter files), and in 24.0 ns at `ss_cold`, 12.2 ns at `ff_hot`, 20.4 ns at `ss_fast_rc` and 10.4 ns at `ff_slow_rc`. `BIAS_CYCLES` went from 25 to 20 cycles (80 ns), which is three settling times of the slowest of them (75 ns at slow) with one cycle to spare. A wait of 12 cycles would leave less than two settling times at slow. The wait saves 20 ns. The bias wait also bounds the settling of vbn, which a quieter vbn for the jitter row (R20 of the design review) must meet, and that design now has 80 ns instead of 100 ns. For that reason step 4a put the wait back to 25 cycles. It made `drift_fast_cold_to_hot` and `drift_fast_room_to_hot` of the `logic` bench pick band 3 instead of band 4 (see the resolution of the last step below), so the wait is 20 cycles again.

**Band windows.** The successive-approximation steps of bits 3 and 2 count over 8 cycles instead of 16, bit 1 stays at 16, and bit 0, the neighbour and the walk stay at 56 cycles, so the final choice between two bands keeps its resolution. A short count can only misjudge a band that lies within one count (6 to 8% with 8 cycles) above the target, and the walk corrects it. The search takes 161 cycles instead of 177. The neighbour of the band counted at bit 0 is always a band already counted in an earlier step, in half of the cases the one of bit 1. When the 16-cycle count of that neighbour puts it farther from the target than the band of bit 0 for any error under one edge in each window, its long count is skipped, which saves 59 cycles (slow at N = 28 and fast at N = 30). A second form that also took the neighbour from its short count when it was surely nearer gave the same twelve runs of step 3 as the logic without it, because the band steps of 2 to 9% are smaller than the error of a 16-cycle count, and it was removed. Windows of 8, 16 and 16 cycles (2a) walk less often at tt and fast, but a Python rendering of the search over every corner's bands scaled from 0.95 to 1.05, with sixteen count phases each, gave a longer mean search (172 against 166 cycles at tt) and a longer worst one (226 against 218 cycles), so 8, 8 and 16 were kept.

**Trim calibration.** The calibration starts at code 0 instead of code 7, and each edge search still tries the end of the range first. When codes 0 and 15 both divide, the code is 7 after two trials instead of three. A search also stops once the lone-edge rule no longer depends on the edge still open, that is when code 0 divides and the upper edge is known to lie at code 6 or below (the code is then 0), and the mirror case at the top. At slow, N = 30 and 32, this takes three codes instead of five. Trying code 7 before code 15 once code 0 divides (3a) takes two codes there and three when the window covers the range. Its single runs were no better (worst 2.264 µs at slow against 2.360 µs, but 1.948 µs at fast against 1.740 µs), and the order with the end first was kept. A Python rendering of the old and the new rules over all 136 windows of neighbouring dividing codes gave the same code for each window. Calibration still takes at most nine codes when both edges lie inside the range and six when the window runs past one end.

**Kept band at its target.** A short count that equals its target is the only count that can misjudge a band, because a band just above the target can read one edge short. When the band kept by steps 3 to 1 rests on such a count, the bit 0 step counts that band itself over 56 cycles and then its neighbour on the side its long count points to. Before, it counted the next band up first, found both it and the kept band above the target and walked one band further. The change removes the walks that the sweep met at tt (N = 32) and fast (N = 28) and in single runs at `ff_slow_rc` (N = 26 and 28), and the latest closing in every sweep is now 1.258 µs.

The `logic` bench (`python3 -m bench.logic`, model at tt, slow and fast) passes every case on 205f355, f023c0b and 2217229, with `trim_off_high` as the listed miss. On 556ea03 it printed `drift_failures = 2`. The cases that would catch a wrong skip of the neighbour's count were checked by making the skip unconditional on a working tree, which failed `cold_slow_30`, `cold_fast_32` and two drift cases on the band.

## Resolution of the last step

The search keeps the nearer of two bands that straddle the target from two 56-cycle counts taken apart. Each count is off by less than one edge, so the difference of the two distances is off by less than two counts, which is 2.0% of the frequency at N = 28. The `logic` bench counts a band as right when its distance lies within 0.5% of the nearest band's, and each drift case places the target 1% nearer one band of its pair. Such a case passes or fails with the phase at which the windows fall among the vdiv edges. In `drift_fast_cold_to_hot` (fast, N = 28, oscillator scaled by 0.976) band 3 lies 3.38% below the target and band 4 2.38% above it, about 3.3 and 2.3 counts. A Python rendering of the search with the count phase stepped over sixteen points picks band 3 at five of them, both with the rules of 1062e49 and with those of f023c0b. The bench passed on 1062e49 and on f023c0b because its windows fell elsewhere. A resolution of 1% would need the two counts to share a window edge, for example a total count across both windows less the edges of the gap between them, and windows of about 64 cycles. This was not designed.

The `logic` bench now runs every drift case four times, with the oscillator's first edge 0, 4, 8 and 12 ck cycles late (`+osc_start`), which puts the vdiv edges at four phases a quarter of a period apart. On the logic of 2217229 it printed `drift_failures = 6` of 48 (`SIGNOFF_DIR=... python3 -m bench.logic`, model, 118 CPU seconds for the whole bench): `drift_slow_hot_to_cold_s04` and `drift_slow_room_to_cold_s04` picked band 13 for 14, `drift_fast_cold_to_hot_s08` and `drift_fast_room_to_hot_s08` band 3 for 4, and `drift_fast_hot_to_cold_s12` and `drift_fast_hot_to_room_s12` band 4 for 3. Lock held and coarse stayed within 0.30 to 0.43 V in all six, so the miss is the band alone. Row `band_drift_hold` stays open with that figure. With the parameter files fitted again on db97f95 (C_int at 1.0 pF) the `.ci/run` of db97f95 still printed 6 of 48, but other cases: `drift_tt_cold_to_hot_s04` and `drift_tt_room_to_hot_s04` picked band 11 for 12, `drift_fast_cold_to_hot_s00` and `drift_fast_room_to_hot_s00` band 3 for 4, and `drift_fast_hot_to_cold_s04` and `drift_fast_hot_to_room_s04` band 4 for 3, again with lock held and coarse within 0.30 to 0.43 V.

## Corner crossings

| crossing | logic | single runs, N = 26/28/30/32 | worst of the sweep |
|---|---|---|---|
| `ss_cold` | 1062e49 | 2.060/2.124/2.748/2.588 | 3.188 |
| `ss_cold` | f023c0b | 1.516/2.024/2.528/2.336 | 2.892 |
| `ff_hot` | 1062e49 | 1.840/1.732/1.872/1.584 | 2.164 |
| `ff_hot` | f023c0b | 1.452/1.648/1.612/1.508 | 1.892 |
| `ss_fast_rc` | 1062e49 | 2.024/1.580/2.096/2.120 | 2.352 |
| `ss_fast_rc` | f023c0b | 2.016/1.588/2.044/2.012 | 2.044 |
| `ff_slow_rc` | 1062e49 | 2.460/2.940/2.480/2.460 | 2.972 |
| `ff_slow_rc` | f023c0b | 2.652/2.644/2.300/2.092 | 2.692 |

Every single run stays within the 3.0 µs limit. On 1062e49 the sweep at `ss_cold` reached 3.188 µs at N = 32, over the limit, and on f023c0b its worst is 2.892 µs.

The same parameter files put the least closed-loop bandwidth (`pllsim.model.closed_loop` over the four multipliers and coarse at 0.2, 0.35 and 0.5 V, as the `model` bench runs it) at 6.42 MHz at `ff_slow_rc` and 6.96 MHz at `ff_hot`, under the 7 MHz of `bandwidth_low`, and the largest at 15.54 MHz at `ss_fast_rc`, over the 13 MHz of `bandwidth_high`. The cause was not traced.

## Result and the next step

The logic alone does not reach the 2.0 µs aim. With f023c0b the worst single run is 2.248 µs at tt, 2.360 µs at slow and 1.828 µs at fast, against 2.380, 2.500 and 1.820 µs before. The loop now closes at 0.92 µs when the divider's window covers the trim range and at 1.26 µs at the latest, so the tail after closing sets what is left.

A faster integral path during the settle state was tried in the model only, on a copy of `model/` in which the integral pump's current is scaled from the rise of `pump` for a fixed time. It is not part of the product, and `model/` and the analog design are unchanged. Ii doubled for 992 ns, from the closing of the loop to the entry into detection, gives the following lock times (logic of f023c0b).

| Ii during settle | tt | slow | fast | `ss_cold` | `ff_hot` | `ss_fast_rc` | `ff_slow_rc` |
|---|---|---|---|---|---|---|---|
| as designed, single runs | 2.248 | 2.360 | 1.828 | 2.528 | 1.648 | 2.044 | 2.652 |
| as designed, sweep | 2.296 | 2.424 | 1.828 | 2.892 | 1.892 | 2.044 | 2.692 |
| × 1.5, single runs | 1.908 | 1.980 | 1.500 | | | | |
| × 1.5, sweep | 1.956 | 2.136 | 1.536 | 2.244 | | | 2.264 |
| × 2, single runs | 1.740 | 1.856 | 1.344 | 1.892 | 1.312 | 1.700 | 2.008 |
| × 2, sweep | 1.784 | 1.960 | 1.376 | 2.044 | 1.564 | 1.700 | 2.012 |
| × 2 for 500 ns, single runs | 1.740 | 1.936 | 1.344 | | | | |
| × 3, single runs | 1.604 | 1.692 | 1.316 | | | | |

Doubling Ii halves the tail's time constant (0.101 µs at tt and 0.133 µs at slow, both at N = 32). It brings tt, slow and fast within 2.0 µs, in the single runs and in the sweep, and leaves `ff_slow_rc` at 2.008 µs in its single runs and `ss_cold` and `ff_slow_rc` at 2.044 and 2.012 µs in the sweep. The stability cost was taken from `pllsim.model.closed_loop` with `ii_up` and `ii_dn` scaled in a copy of each parameter file, over the four multipliers and coarse at 0.2, 0.35 and 0.5 V.

| Ii | tt | slow | fast | `ss_cold` | `ff_hot` | `ss_fast_rc` | `ff_slow_rc` |
|---|---|---|---|---|---|---|---|
| as designed | 0.553 dB, 7.62 to 11.91 MHz | 0.493, 7.19 to 11.48 | 0.683, 7.73 to 10.82 | 0.452, 8.22 to 12.44 | 0.785, 6.96 to 9.93 | 0.638, 8.60 to 15.54 | 0.544, 6.42 to 8.15 |
| × 1.5 | 0.780, 7.91 to 12.35 | 0.696, 7.44 to 11.84 | 0.954, 8.10 to 11.34 | 0.647, 8.37 to 12.86 | | | 0.766, 6.66 to 8.48 |
| × 2 | 0.993, 8.20 to 12.77 | 0.885, 7.71 to 12.22 | 1.205, 8.44 to 11.85 | 0.825, 8.50 to 13.29 | 1.374, 7.74 to 10.92 | 1.132, 9.39 to 16.75 | 0.970, 6.88 to 8.80 |
| × 3 | 1.371, 8.73 to 13.61 | 1.230, 8.20 to 12.89 | 1.656, 9.12 to 12.83 | | | | |

With Ii doubled the peaking stays below 1.5 dB everywhere (1.374 dB at `ff_hot`), so the loop stays stable with margin while the boost lasts. Tripled, it reaches 1.656 dB at fast. The return of Ii to its normal value at the entry into detection was not examined beyond the lock times above, which include it.

No boost was built. When the `model` bench took the slowest of a sweep of the closing phase (row `lock_time_sweep`), `ss_cold` at N = 32 read 3.016 µs, and C_int was lowered from 1.5 to 1.0 pF instead, which speeds the integral path by the same factor in lock as during the pull-in (`cold-start-closing-phase.md`). The sweep there now reads 2.364 µs at `ss_cold` and 2.032, 2.180 and 1.732 µs at tt, slow and fast.
