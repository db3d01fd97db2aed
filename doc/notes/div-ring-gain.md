# Divider ring gain over corners

The divider ring is four CML stages with 800 Ω loads (times rscale) and tails that copy vtail ten times. It runs free only while the small-signal gain of each stage, gm of one pair device times the load in parallel with its output resistance, stays above 1/cos 45° = 1.41, the threshold of a four-stage ring with one pole a stage. The pairs now have 80 fins in place of 40. This lifts the least stage gain over the corners and crossings from 1.41 to 2.04, and the ring runs free at both end codes everywhere with at least ±0.14 V differential.

## Cause

With 40-fin pairs the stage gain is lowest at ss and 125 °C, and lower still with fast passives. The pair then runs at 5.2 µA a fin, where its gm/Id is only 10 to 11 per volt, so its gm follows the tail current weakly (about as the current to the power 0.45 at ss and 125 °C). The loads follow rscale exactly, so when they fall 26% from slow passives to fast the gain falls with them, and a tail current that rises by 15% recovers only 6% of it.

The operating points below come from `.op` of the free-running deck at trim 0 with ck and ckb held at half the supply (schematic, outside signoff, decks in `build/free/op`). Gain is gm·(R ‖ 1/gds) of pair device Na1.

| condition | tail current | common mode | tail drain | gm | gm/Id | stage gain |
|---|---|---|---|---|---|---|
| tt | 438 µA | 0.525 V | 0.179 V | 2.93 mS | 13.4 /V | 2.20 |
| slow | 361 µA | 0.499 V | 0.162 V | 2.03 mS | 11.3 /V | 1.76 |
| fast | 472 µA | 0.575 V | 0.234 V | 3.89 mS | 16.5 /V | 2.48 |
| `ss_cold` | 314 µA | 0.521 V | 0.166 V | 2.55 mS | 16.3 /V | 2.23 |
| `ff_hot` | 531 µA | 0.485 V | 0.164 V | 3.02 mS | 11.4 /V | 1.91 |
| `ss_fast_rc` | 418 µA | 0.523 V | 0.173 V | 2.17 mS | 10.4 /V | 1.41 |
| `ff_slow_rc` | 316 µA | 0.590 V | 0.271 V | 3.20 mS | 20.3 /V | 2.77 |

At `ss_fast_rc` the gain sits on the threshold, which is why the ring swings ±0.04 V at trim 0 and does not run at trim 15 (Divider ring gain with fast passives at ss and 125 °C). At slow it has 25% to spare and swings ±0.11 V, which leaves the lock window narrow enough for mismatch to move it past the nominal code (Divider lock and spacing under mismatch).

## Candidates

Each candidate was run free for 4 ns at trims 0 and 15 at the three corners and the four crossings with the div bench's deck (`divider_deck` with no clock, converters and drivers as loads, the bias cell on a separate supply). The header files were written as signoff writes them, and the runs are in `build/free/VARIANT/CONDITION_tNN` (schematic, outside signoff, script `build/free/free.py`). The table gives the differential swing of I−IB from 2 to 4 ns at trim 0 and trim 15. A swing of ±0.03 V or less is a decaying ring.

| condition | 40-fin pairs (before) | tail ∝ vdd/R, 50 µA | tail ∝ vdd/R, 60 µA | 48-fin tails | 64-fin pairs | 80-fin pairs |
|---|---|---|---|---|---|---|
| tt | ±0.21, ±0.23 V | ±0.17, ±0.20 V | ±0.21, ±0.23 V | ±0.26, ±0.27 V | ±0.23, ±0.24 V | ±0.23, ±0.25 V |
| slow | ±0.11, ±0.11 V | ±0.09, ±0.06 V | ±0.11, ±0.08 V | ±0.17, ±0.18 V | ±0.21, ±0.22 V | ±0.23, ±0.23 V |
| fast | ±0.18, ±0.20 V | ±0.21, ±0.24 V | ±0.25, ±0.28 V | ±0.23, ±0.25 V | ±0.18, ±0.21 V | ±0.19, ±0.21 V |
| `ss_cold` | ±0.16, ±0.18 V | ±0.16, ±0.18 V | ±0.20, ±0.21 V | ±0.21, ±0.22 V | ±0.18, ±0.20 V | ±0.18, ±0.20 V |
| `ff_hot` | ±0.15, ±0.19 V | ±0.11, ±0.08 V | ±0.10, ±0.15 V | ±0.22, ±0.24 V | ±0.23, ±0.25 V | ±0.24, ±0.26 V |
| `ss_fast_rc` | ±0.04, ±0.03 V | ±0.05, ±0.03 V | ±0.05, ±0.03 V | ±0.03, ±0.03 V | ±0.11, ±0.09 V | ±0.14, ±0.16 V |
| `ff_slow_rc` | ±0.16, ±0.19 V | ±0.24, ±0.26 V | ±0.28, ±0.31 V | ±0.21, ±0.23 V | ±0.17, ±0.19 V | ±0.17, ±0.19 V |

**Tail current from a resistor.** The vtail diode was fed from a copy of ipump (an nmos of 10 or 12 fins at 84 nm on the ipump gate and a pmos mirror in place of Ntl1), so that the tail current follows vdd/R of a resistor matched to the loads and drops the constant-gm cell's rise with temperature. At 50 µA the tails carried 411 µA at tt, 314 µA at slow and 366 µA at `ss_fast_rc`, and at 60 µA 459, 340 and 391 µA. The ring still decays at `ss_fast_rc` and at slow trim 15 it weakens, because holding I·R fixed does not hold gm·R when gm grows as the square root of the current or less. A current that held gm·R against the 26% resistor spread would have to nearly double, which the tail and pair cannot take at 0.665 V. The copy also rose only 17% from slow to `ss_fast_rc`, against 35% for vdd/R, and the difference was not traced. A replica half-stage with a servo on its load drop was not built, because it holds the same product I·R and meets the same limit.

**More tail fins.** Tails of 48 fins raise the stage current by about 11% at every corner (slow 399 µA, `ss_fast_rc` 464 µA at the operating point). gm rose by 4.5%, the gain at `ss_fast_rc` only from 1.41 to 1.46, and the common mode fell by 16 mV, which took the tail drain down to 0.147 V. The ring at `ss_fast_rc` still decays. A different load to tail ratio was not run. A larger load would raise gm·R directly, but it moves the self-oscillation and the trim range at every corner, and it lowers the common mode unless the current falls with it, which gives back part of the gm.

**Wider pairs.** At the same current a wider pair runs at a lower density and has more gm. Because the pair needs less gate-source voltage, the tail drain rises and the tail gains headroom. The added gate and drain capacitance of the pair is small beside the 37 fF fixed load and the trim bank. With 80 fins the operating points become:

| condition | tail current | common mode | tail drain | gm | gm/Id | stage gain |
|---|---|---|---|---|---|---|
| tt | 457 µA | 0.517 V | 0.212 V | 4.22 mS | 18.5 /V | 3.13 |
| slow | 388 µA | 0.486 V | 0.196 V | 2.93 mS | 15.1 /V | 2.50 |
| fast | 480 µA | 0.572 V | 0.265 V | 5.52 mS | 23.0 /V | 3.48 |
| `ss_cold` | 324 µA | 0.516 V | 0.195 V | 3.67 mS | 22.7 /V | 3.18 |
| `ff_hot` | 570 µA | 0.471 V | 0.197 V | 4.32 mS | 15.2 /V | 2.68 |
| `ss_fast_rc` | 451 µA | 0.512 V | 0.211 V | 3.19 mS | 14.2 /V | 2.04 |
| `ff_slow_rc` | 319 µA | 0.588 V | 0.298 V | 4.31 mS | 27.0 /V | 3.68 |

The spread of the gain stays near 1.8 to 1 over the corners, as before, but its floor moves from the threshold to 1.45 times it. The swing spreads over ±0.14 to ±0.26 V against ±0.03 to ±0.23 V before, and the swing at slow doubles. 64 fins left `ss_fast_rc` at ±0.11 and ±0.09 V, with a trim 0 rate of 7.89 GHz that is well off the trend of the other corners, so 80 fins were taken.

Free-running rate of the ring (trim 0 and trim 15, I−IB from 2 to 4 ns, same runs):

| condition | 40-fin pairs | 80-fin pairs |
|---|---|---|
| tt | 5.10, 2.45 GHz | 5.28, 2.59 GHz |
| slow | 4.70, 2.26 GHz | 4.12, 2.02 GHz |
| fast | 6.70, 3.21 GHz | 6.87, 3.39 GHz |
| `ss_cold` | 4.39, 2.03 GHz | 4.50, 2.15 GHz |
| `ff_hot` | 6.49, 3.12 GHz | 6.38, 3.25 GHz |
| `ss_fast_rc` | 6.51 GHz, does not run | 6.65, 3.29 GHz |
| `ff_slow_rc` | 4.34, 2.02 GHz | 4.43, 2.11 GHz |

The range moves by up to 6% except at slow, and still spans 3.25 to 4.0 GHz except at fast (3.39 GHz at trim 15) and `ss_fast_rc` (3.29 GHz), where the lowest free rate lies just above 3.25 GHz. Injection pulls the ring over more than that. At `ss_fast_rc` the div bench divides 6.5 GHz at code 8, and at fast it divides the whole grid at code 7. At slow the rate at trim 0 falls by 12%, most likely because the doubled swing takes longer to slew, which was not checked further.

## Div bench with 80-fin pairs

`signoff sim build/crossings/weiqpll-crossings.toml div --corner ss_fast_rc --out build/runs/div.ss_fast_rc` and `signoff sim signoff/weiqpll.toml div --corner slow --out build/runs/div.slow`, then the same at fast (schematic):

| figure | limit | slow | `ss_fast_rc` | fast |
|---|---|---|---|---|
| `flow_ghz` (`div_low`) | ≤ 6.5 | 3.6 | 6.15 | 3.7 |
| `fhigh_ghz` (`div_high`) | ≥ 8.0 | 10.4 | 15.9 | 16 (bound) |
| `gap_mhz` (`div_gap`) | ≤ 0 | 0 | 0 | 0 |
| codes chosen, 6.5 to 8.0 GHz | | 5 to 3 | 8 to 7 | 7 |
| `fself_max_ghz`, `fself_min_ghz` | | 4.12, 2.02 | 6.65, 3.29 | 6.87, 3.39 |
| `swing_v_full`, `swing_v_half` (I at 7.0 GHz) | | 0.328, 0.277 | 0.300, 0.247 | 0.498, 0.435 |
| `vcm_s1_full`, `vsrc_s1_full` | | 0.490, 0.235 V | 0.518, 0.248 V | 0.527, 0.284 V |
| `tail_ua_s1_full`, `tail_ua_s2_full` | | 381, 405 µA | 433, 469 µA | 611, 490 µA |
| `power_mw`, `c2c_power_mw` | | 1.05, 0.28 | 1.22, 0.30 | 1.64, 0.40 |
| CPU seconds | | 1865 | 1765 | 1269 |

At slow the window now reaches from 3.6 to 10.4 GHz at −6 dB, against 4.10 to 8.70 GHz with 40-fin pairs (Divider window edges), so the margin above 8.0 GHz grows from 0.70 to 2.4 GHz. The codes picked over the grid moved from 3 to 1 toward the middle of the bank (windows of codes 0 to 10 at 6.5 GHz and 0 to 6 at 8.0 GHz at full amplitude), and the swing of I at 7.0 GHz rose from 0.23 V to 0.328 V (Divider port from 65 nm). At `ss_fast_rc` the swing of I at 7.0 GHz rose from 0.092 V to 0.300 V. The full-amplitude windows there are wide (codes 2 to 15 at 6.5 GHz, every code at 8.0 GHz), and the upper edge walks out to 15.9 GHz at code 0, which accounts for the run's CPU time (696 s before, when nothing on the grid divided and no edge was searched).

At fast every code divides the grid at full amplitude and code 7 is picked throughout, as before. The window reaches from 3.7 GHz to the search's 16 GHz bound, against 3.95 to 16 GHz with 40-fin pairs (Divider window edges), although trim 15 runs free at 3.39 GHz.

The div bench at tt (`signoff sim signoff/weiqpll.toml div --corner tt --out build/runs/div.tt`, schematic) was stopped in its walk beyond the grid at 14.9 GHz, so it printed no figures. Its log shows every grid frequency from 6.5 to 8.0 GHz dividing at 6 dB below with the code picked (7 from 6.5 to 7.8 GHz, 6 at 7.9 and 8.0 GHz, against 7 to 4 with 40-fin pairs), so `gap_mhz` would be 0 and both grid ends pass. On the high side the window still divided at 14.9 GHz at code 0.

The pairs draw their current through a higher tail drain, so the stage current rises by 1 to 8% at the operating points above. The divider takes 1.31 mW free-running at tt against 1.25 mW (free runs above), and 1.05 mW in the slow bench against 0.93 mW (Divider port from 65 nm), within its 2 mW share. The converters are AC-coupled through 60 fF and bias themselves, so the common mode only has to keep the pair and tail in saturation. It moves by less than 15 mV at any condition.

## Not run

The div bench at tt to its end, the `vco`, `model`, `loop`, `pfdcp` and `quad` benches, and the crossings `ss_cold`, `ff_hot` and `ff_slow_rc` were not rerun with 80-fin pairs. The oscillator drives only the tail gates through 30 fF, which did not change, and its load is therefore the same. Each pair device's threshold mismatch falls by √2 (σ of 3.5 mV against 4.9 mV) and the window at slow is wider, so the quad bench's failures at slow may change. They stay on the open list until the quad bench is run.
