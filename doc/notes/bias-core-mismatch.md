# Bias core mismatch

**Failure.** The `quad` bench at fast read 5.15° spacing error, duty up to 56.01% and 8 of 40 runs undivided (README results, run of a7a9cea). `make quad-split` at fast on b3d3fa9 left all eight undivided runs and 55.6% duty with mismatch on the bias cell alone. Zeroing the mismatch of the vtail branch alone (Ntl1, Ntl2) changed nothing at fast, while zeroing the core's as well left every run dividing with 2.13° worst and duty from 50.29 to 51.54%.

**Cause.** Every output of the cell, vtail included, is copied from the constant-gm core N1 to N4. Its devices were 4 and 16 fins at 42 nm, whose threshold offsets (about 11 mV for N1, N3 and N4 and 5.5 mV for N2 with the project's σ = avt / sqrt(fins × 0.0705 µm × L), avt = 1.2 mV·µm) stand in series with the 78 mV across R1. A 1 mV offset of N1 moved the core current by 1.7% at tt, so one die's core current, and with it vtail, vbn and the servo's tail, moved by tens of percent. The vtail diode Ntl2 (4 fins at 21 nm, σ 15.6 mV) added about 9% of its own at tt.

## Fix

The core keeps its topology and ports and is scaled up in area, with a larger ratio and resistor so that more voltage stands across R1. Every copy of the core shares its 1008 nm length, because devices of equal length and equal fins per micrometre of length track each other across corners, while a short copy of a long core does not. From 168 nm upwards, scaling fins and length together leaves the current at a given gate voltage nearly unchanged in these models (a diode at 20 µA reads 0.354 V at 16 fins and 168 nm and 0.352 V at 64 fins and 672 nm, tt), so the area grows without moving the operating point.

| device | before | after | σ after (mV) | gate capacitance after (fF, tt) |
|---|---|---|---|---|
| N1 | 4 fins, 42 nm | 48 fins, 1008 nm | 0.65 | 53 |
| N2 | 16 fins, 42 nm | 384 fins, 1008 nm | 0.23 | 248 |
| R1 | 3.6 kΩ | 5.4 kΩ | | |
| N3, N4 | 4 fins, 42 nm | 72 fins, 1008 nm | 0.53 | 87 |
| Nbn1 | 4 fins, 42 nm | 72 fins, 1008 nm | 0.53 | 88 |
| Nbp1 | 4 fins, 42 nm | 48 fins, 1008 nm | 0.65 | 54 |
| Ntl1 | 10 fins, 42 nm | 180 fins, 1008 nm | 0.34 | 225 |
| Ntl2 | 4 fins, 21 nm | 64 fins, 672 nm | 0.69 | 49 |
| Nota, Nsink | 2 fins, 42 nm | 24 fins, 1008 nm | 0.92 | 32, 27 |
| N5 | 4 fins, 21 nm | 1 fin, 42 nm | | |

The ratio is now eight to one, and 118 mV stand across R1 at tt (136 mV at slow, 90 mV at fast). Ntl2 is sized to give the vtail of the former 4-fin, 21 nm diode at the same 50 µA. The output diodes Nbn2 and Nbp2 are unchanged, because the oscillator's `Nfloor` is a three-fold copy of Nbn2. The divider (`analog/div2.sp`) is unchanged.

The core's gates now put about 0.41 pF on cn and 0.49 pF on cp, against a few femtofarads before. With the former N5 (4 fins, 21 nm) the start-up released when cn reached about 0.24 V, and the core then climbed alone from a small current, so vbn took 62 ns at tt to come within 1% at 1344 nm. N5 is therefore 1 fin at 42 nm, so that start falls only once cn is near its level. At the final operating point start sits between 0.000 and 0.014 V at every corner and crossing, so Ninj is off. A first form at 1344 nm (N1 64 fins, N2 512, N3 and N4 96, Ntl1 240) gave 1.37% at fast in the linear estimate below, but settled in 62 ns at tt and 75 ns at `ss_cold` against the 80 ns bias wait, and was not kept.

## Scratch decks

The figures below come from ngspice decks outside the benches, written by a script in `build/` that is not committed. Each deck holds the cell with its real loads: both pumps idle on ipump (pump low, up low, down high), the filter with hold high on vmid, the divider (`div2`, trim 0, ck and ckb at mid-supply) on vtail, and a copy of `Nfloor` on vbn with its drain at vdd − 0.33 V. The models are the corner's ASAP7 card at its supply, temperature, rscale and cscale. Tail current is the divider's supply current over four, vbn's current is that of the `Nfloor` copy, and the pump reference is the drop across R4 over its resistance.

- Mismatch. One `.op` for each of seeds 0 to 99 (NumPy `default_rng(seed)`), with `delvtrand` drawn with the σ above on every transistor of the cell and none elsewhere. Where `.op` failed (one seed of the former cell at fast, and the cell without mismatch at `ss_cold` before and after), the levels were taken from the end of a 200 ns transient from a 1 ns supply ramp. Departures are from the same deck without mismatch.
- Start-up. A transient from a 1 ns supply ramp with `uic`, en rising at 5 ns through 200 Ω with a 20 ps edge, 20 ps steps to 400 ns. Settling is the time after en until a signal stays within 1% of its value at 400 ns.
- Linear estimate. Each transistor moved alone by 1 mV, the change scaled by its σ and summed in squares.

## Results

Mismatch of the cell, 100 seeds, schematic, before on 68e34e3 and after on 0391f04:

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| divider tail current, σ | 29.05% | 0.97% | 12.15% | 0.30% | 46.47% | 1.75% |
| divider tail current, worst | −94.50% | −2.22% | −51.77% | +0.69% | −97.17% | +4.01% |
| core current, σ | 29.64% | 1.10% | 14.48% | 0.33% | 42.40% | 1.55% |
| vbn's current, σ | 34.88% | 11.93% | 17.50% | 8.56% | 52.21% | 16.42% |
| vbn's current, worst | −95.22% | +27.23% | −58.68% | −19.98% | +132.93% | +38.41% |
| pump reference, σ | 8.25% | 8.33% | 6.66% | 6.71% | 8.40% | 8.44% |
| pump reference, worst | +19.00% | +19.01% | −17.83% | −17.81% | +21.47% | +22.01% |

The linear estimate at fast gives 1.69% for the tail current after the change. What remains of vbn's spread is Nbn2 (4 fins at 42 nm, σ 11 mV, 16% at fast) against its load, and the pump reference follows the servo's input pair and load (Nina, Ninb, Nlda, Nldb, about 5% and 3.5% each), neither of which passes through the core.

Outputs without mismatch, same decks (V, and µA for the currents):

| figure | tt before | tt after | slow before | slow after | fast before | fast after | ss_cold before | ss_cold after |
|---|---|---|---|---|---|---|---|---|
| vbn | 0.37518 | 0.37687 | 0.38491 | 0.38884 | 0.35781 | 0.35519 | 0.37792 | 0.38183 |
| vbp | 0.28483 | 0.28296 | 0.24538 | 0.24243 | 0.33326 | 0.33688 | 0.25266 | 0.24780 |
| vtail | 0.42597 | 0.42601 | 0.44268 | 0.44526 | 0.39741 | 0.39230 | 0.41930 | 0.42504 |
| ipump | 0.41413 | 0.41413 | 0.42007 | 0.42020 | 0.40528 | 0.40527 | 0.42426 | 0.42429 |
| vmid | 0.35133 | 0.35133 | 0.34421 | 0.34421 | 0.36071 | 0.36071 | 0.33352 | 0.33352 |
| core current | 21.80 | 21.86 | 21.87 | 21.84 | 20.62 | 19.70 | 15.41 | 16.03 |
| divider tail current | 455.6 | 455.8 | 384.5 | 388.9 | 477.3 | 451.4 | 328.1 | 346.2 |

Every output stays within 1.9% of its former level. The largest moves are vbp at `ss_cold` (−1.9%) and vtail at fast (−1.3%), where the long core carries 4.5% less current than the short one, so the divider tails carry 5.4% less. The cell draws 150.6 µW at tt against 148.2 µW before.

Start-up, settling within 1% after en, before and after:

| signal | tt | slow | fast | ss_cold |
|---|---|---|---|---|
| vbn | 2.8 / 28.9 ns | 3.6 / 29.2 ns | 2.3 / 23.8 ns | 4.1 / 29.4 ns |
| vtail | 7.1 / 29.3 ns | 8.9 / 29.0 ns | 5.6 / 24.3 ns | 9.2 / 30.3 ns |
| vbp | 3.6 / 33.0 ns | 5.2 / 35.1 ns | 2.7 / 26.1 ns | 5.1 / 34.3 ns |
| pump reference | 17.1 / 24.4 ns | 31.2 / 18.6 ns | 12.3 / 15.2 ns | 23.7 / 18.4 ns |
| core (R1 drop) | 0.4 / 34.8 ns | 0.4 / 29.9 ns | 0.3 / 30.8 ns | 0.5 / 36.2 ns |

vmid is unchanged (14.9, 25.0, 8.5 and 24.0 ns). At `ff_hot`, `ss_fast_rc` and `ff_slow_rc` the slowest signal after the change settles in 35.5, 31.9 and 31.7 ns. Every run reached the running state, and no seed of the mismatch runs settled at a low current (the least core current was 18.9 µA at fast).

Benches after the change, each `signoff sim signoff/weiqpll.toml BENCH --corner CORNER --out build/NAME` on 0391f04 (schematic, and the model where the `model` bench fits one), against the README figures of a7a9cea:

| bench, corner | row | before | after | CPU s |
|---|---|---|---|---|
| `quad`, fast | `quad_spacing` | 5.15° | 2.35° (seed 13, clk270, 6.5 GHz) | 834 |
| | `duty_low`, `duty_high` | 50.29%, 56.01% | 50.31%, 51.84% | |
| | `quad_undivided`, `quad_unreached` | 8, 0 | 0, 0 | |
| `div`, tt | `div_low`, `div_high`, `div_gap` | 3.30, 13.65 GHz, 0 | 3.30, 13.65 GHz, 0 | 475 |
| `div`, fast | `div_low`, `div_high`, `div_gap` | 2.75, ≥ 16 GHz, 0 | ≤ 2.5 (search bound), ≥ 16 GHz, 0 | 352 |
| `div`, slow | `div_low`, `div_high`, `div_gap` | 3.35, 9.70 GHz, 0 | 3.35, 9.15 GHz, 0 | 411 |
| `pfdcp`, tt | dead zone, mismatch, spur | 0 ps, 2.06%, −74.9 dBc | 0 ps, 2.06%, −75.3 dBc | 258 |
| `model`, tt | `bandwidth_low`, `bandwidth_high` | 7.59, 11.89 MHz | 7.68, 11.80 MHz | 749 |
| | `peaking`, `lock_time` | 0.552 dB, 2.25 µs | 0.550 dB, 2.28 µs | |
| | `jitter` | 4.81 ps (N 32) | 3.25 ps (N 30) | |
| `vco`, tt | `vco_low`, `vco_high`, `band_overlap` | 4.05, 11.03 GHz, 59.45% | 4.06, 11.07 GHz, 59.23% | 239 |
| | `vco_vmid_high`, `vco_vmid_low` | 10.23, 4.54 GHz | 10.27, 4.55 GHz | |

At slow the divider's self-oscillation is unchanged (1.89 and 3.79 GHz, as in `doc/divider_port.rst`), and the calibration now picks code 1 rather than code 0 at the top of the grid, whose window closes at 9.15 GHz. The `quad` bench was not run at tt or slow, and the `loop` bench and the crossings were not run on this design.

After the merge of main with the oscillator's new dummy loads and the bench's third frequency (7.25 GHz), the `quad` bench at fast on 26131b2 (`--out build/quad_fast_merged`, schematic, 1326 CPU s) reads 3.04° (seed 15, clk180), duty 50.18 to 51.87% and no run undivided or unreached, so `quad_spacing` misses by 0.04° at fast on that design.
