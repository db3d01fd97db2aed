# weiqpll

weiqpll is the four-phase forwarded clock of a die-to-die link transmitter. A dual-path charge-pump PLL locks a ring oscillator at 6.5 to 8.0 GHz to a 250 MHz reference, and a tail-injected CML ring divider halves it into four phases at 3.25 to 4.0 GHz (0°, 90°, 180° and 270°), each driving a 20 fF lane load. The design is pre-layout, on the ASAP7 predictive FinFET models (nmos_lvt, pmos_lvt) at 0.7 V, with ideal resistors and capacitors scaled by each corner's spread and 0.15 fF of wire load on every local net. Every block is a hand-written SPICE subcircuit for ngspice in `analog/`.

```
 ref ──► pfd ──up/dn──► cp_prop ──► fine ──┐  R_p to vmid, C_rip
          ▲    └──────► cp_int  ──► coarse ┤  C_int
          │                                ▼
          │                 band[3:0] ──► vco ──ck/ckb──┬──► div2 ◄── trim[3:0], vtail
          │                                             │     │ i, q, ib, qb
          │                                      pre ◄──┘   c2c ×4 ──► drv ×4 ──► clk0 clk90 clk180 clk270
          │                                       │ vdiv = ck/16, odiv = clk180/8
          └────── fb ◄── fbdiv (÷13..16) ◄── clk0
 bias: vbn, vbp, vmid, vtail, ipump
```

The divider is carried from a 65 nm, 1.2 V design ("Analysis and Design of High-Speed CMOS Frequency Dividers", section 3.2) to 0.7 V. At this supply a tail current source has no headroom, so the clock device is the tail. The oscillator's ck and ckb reach the tails of stages 1 and 3 through 30 fF, and all four tails are biased from `vtail` through 50 kΩ. Each change from the 65 nm design is listed in `doc/divider_port.rst`.

## Running it

Two commands do all the set-up on a fresh machine. The first runs the main job, the closed loop on transistors at the typical corner, and prints its figures. The second runs the unit tests, prints the open list and runs the whole sign-off.

```
make lock
make test
```

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45, the ASAP7 kit under `$PDK_ROOT` and Python 3 with NumPy. `make` installs the Python packages in `requirements.txt`. `signoff run signoff/weiqpll.toml` judges every row of the specification at the tt, slow and fast corners. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list, `signoff/pending`, which `make test` prints first.

## Results

Every figure below comes from the `.ci/run` of a clean clone of fc28595 (8 cores, empty HOME, CI=true), except the `pfdcp` rows. In that run the `pfdcp` bench was stopped by its 8-minute limit at every corner and gave no figures, so the limit is now 25 minutes and its rows come from `signoff sim signoff/weiqpll.toml pfdcp --corner tt,slow,fast -j 3` of the next revision, 367, 361 and 406 CPU seconds a corner. That CI run's `signoff run` ran each bench at tt (0.70 V, 25 °C), slow (ss, 0.665 V, 125 °C, R +15%, C +10%) and fast (ff, 0.735 V, −40 °C, R −15%, C −10%). The source is the schematic (no layout is drawn), or the real-number model fitted to block simulations of the schematic at the same corner where the run column says model. The limits are the specification's.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| lowest band, lowest frequency (`vco_low`) | ≤ 6.5 GHz | 4.07 | 2.98 | 5.72 | `vco` bench |
| highest band, highest frequency (`vco_high`) | ≥ 8.0 GHz | 11.18 | 9.08 | 13.80 | `vco` bench |
| least band overlap (`band_overlap`) | ≥ 25% | 58.9 | 59.3 | 59.3 | `vco` bench |
| top band with controls at vmid (`vco_vmid_high`) | ≥ 8.0 GHz | 10.37 | 8.37 | 12.88 | `vco` bench |
| bottom band with controls at vmid (`vco_vmid_low`) | ≤ 6.5 GHz | 4.56 | 3.37 | 6.33 | `vco` bench |
| lowest input divided at −6 dB (`div_low`) | ≤ 6.5 GHz | 3.70 | 3.60 | 3.70 | `div` bench, window edge within 50 MHz |
| highest input divided at −6 dB (`div_high`) | ≥ 8.0 GHz | 14.90 | 10.40 | ≥ 16 | `div` bench, window edge within 50 MHz (search bound at fast) |
| input not divided by any code (`div_gap`) | ≤ 0 MHz | 0 | 0 | 0 | `div` bench |
| closed loop locks on transistors (`lock_typical` at tt, `lock_corners`) | ≥ 1 | 1 | 1 | 1 | `loop` bench |
| supply power in lock (`power`, tt only) | ≤ 20 mW | 5.21 | (4.00) | (7.13) | `loop` bench, ten-cycle run |
| model against the ten transistor cycles (`model_agreement`) | ≤ 20% | 8.3 | **31.6**, listed | 13.3 | `loop` bench, model and schematic |
| detector and pump dead zone (`pfdcp_dead_zone`) | ≤ 2.5 ps | 0 | 0 | 0 | `pfdcp` bench, `signoff sim` of 85ea44e with `minutes = 25` |
| worst up and down current mismatch (`pfdcp_mismatch`) | ≤ 5% | 2.06 | 1.51 | 2.87 | `pfdcp` bench, as above |
| reference spur at the oscillator (`spur`, stretch) | ≤ −35 dBc | −75.2 | −78.0 | −71.3 | `pfdcp` bench, as above |
| least bandwidth (`bandwidth_low`) | ≥ 7 MHz | 9.07 | 9.19 | 9.06 | `model` bench, model |
| largest bandwidth (`bandwidth_high`) | ≤ 13 MHz | 12.16 | 12.40 | 11.45 | `model` bench, model |
| peaking (`peaking`) | ≤ 1.5 dB | 0.51 | 0.40 | 0.63 | `model` bench, model |
| cold start to lock, worst multiplier (`lock_time`) | ≤ 3 µs | 2.44 | 2.84 | 1.98 | `model` bench, model with the logic's RTL |
| integrated jitter, 10 kHz to 125 MHz (`jitter`) | ≤ 4 ps | 2.66 | 3.32 | 2.23 | `model` bench, estimate |
| logic cases failed (`logic_bench`, tt only) | 0 | 0 | | | `logic` bench, model with every corner's parameters |
| outputs unknown after reset (`logic_reset`, tt only) | 0 | 0 | | | `logic` bench, Icarus |
| temperature drift cases that lose lock (`band_drift_hold`, tt only) | 0 | 0 | | | `logic` bench, model with every corner's parameters |

The bandwidth and peaking rows are the extremes over coarse at 0.2, 0.35 and 0.5 V and the four multipliers. The lock time is the worst cold start from reset over the four multipliers, from the enable write to the phase error staying within 10 ps, with the band search and trim calibration of the control logic. The jitter is an estimate for multiplier 28 from simulated sensitivities and device noise (`doc/noise.rst`), not a noise simulation of the closed loop. The oscillator's share is 2.49, 3.07 and 2.11 ps. `doc/plots/phase_noise_tt.png` shows the phase noise by source at tt.

The loop figures come from the `loop` bench of the same run. At tt it chose band 9 and trim 7, and the settling run started 100 ps behind, stayed within ±10 ps after 1.00 µs and ended at its check at 1.2 µs. At slow it chose band 13 and trim 4 (within ±10 ps after 0.92 µs, ended at 1.2 µs), and at fast band 3 and trim 7 (after 0.53 µs, ended at 0.8 µs). In each ten-cycle run on transistors 14 clk0 cycles fall in every feedback cycle, and the feedback's 100 ps head start is corrected by 54, 21 and 64 ps more than the free-running drift over three cycles. That drift, measured with the pumps off because the preset coarse voltage of the behavioural fit leaves a small frequency error, is +2.65, +13.66 and −3.63 ps a reference period at tt, slow and fast. The model starts from the same band, trim, control voltages, drift and step, with the parameters that the `model` bench fitted at that corner (`tests/cases/params_*.txt`). Its phase error at the tenth edge is 8.0, 56.5 and −18.8 ps against 16.3, 24.9 and −5.7 ps on transistors (`doc/notes/loop-model-agreement.md`). At slow that misses the 20% row. It is the first run with the divider's 80-fin pairs, and the drift at slow doubled from 6.6 ps in the run before, so the row stands in `signoff/pending` until the comparison is traced. The figures in parentheses are printed for information, because the `power` row holds at tt only. The whole transistor settling run was stopped unfinished after 79.8 CPU minutes, so the loop bench takes the two-run form (`doc/notes/loop-whole-run.md`).

The `vco_vmid_high`, `vco_vmid_low` and `band_drift_hold` rows are the project's own, added because the band search runs with both controls at vmid and because a band must hold over temperature after calibration (R9). The `div` rows are the edges of the band that the calibrated code divides at 6 dB below, found by walking out from the 6.5 to 8.0 GHz grid and bisecting to 50 MHz. At fast nothing failed up to the search's 16 GHz bound (`fhigh_is_bound = 1`), so that figure is the bound and not an edge (`doc/notes/div-window-edges.md`). The logic bench runs 34 cases of the logic and 12 temperature drift cases; `trim_off_high` is a listed miss (`tests/cases/logic_misses.txt`, `doc/notes/logic-trim-narrow-window.md`).

Other figures from the same runs:

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| Kc, Kf at band 8 (GHz/V) | 4.36, 0.869 | 3.76, 0.745 | 5.14, 1.020 | `vco` bench |
| Kc over coarse 0.2 to 0.5 V, against mid value | 0.86 to 1.08 | 0.88 to 1.03 | 0.87 to 1.07 | `vco` bench |
| ck duty, ck against ckb skew (no mismatch) | 49.7%, 0.68 ps | 50.6%, 1.54 ps | 49.5%, −0.35 ps | `vco` bench |
| oscillator power, band 8 | 2.13 mW | 1.41 mW | 3.29 mW | `vco` bench |
| oscillator swing at the divider's tail gate | 0.589 V | 0.526 V | 0.623 V | `div` bench |
| divider self-oscillation, trim 15 to trim 0 | 2.59 to 5.28 GHz | 2.02 to 4.12 GHz | 3.39 to 6.87 GHz | `div` bench |
| divider power, c2c and drv power each | 1.37, 0.30, 0.047 mW | 1.05, 0.28, 0.041 mW | 1.64, 0.40, 0.053 mW | `div` bench |

A band drifts by at most +3.6% between 25 °C and either end of the temperature range at a fixed supply, and every case of calibration at one temperature and operation at another keeps coarse within 0.22 to 0.50 V at every process and supply (`python3 bench/vco_drift.py --process P`, schematic, outside CI; `doc/notes/vco-band-drift.md`). With the first control current a band moved up to 8.2% between the ends, and a die calibrated hot then ran out of coarse range when cooled.

Spacing and duty under mismatch belong to the `quad` bench (`bench/quad.py`), which runs the transistor oscillator with its own seeded mismatch into the divider, converters, drivers and their loads and calibrates each seed's trim on its own path (R11). It is not in the sign-off yet, because it took about 5000 CPU seconds a corner and its short trials from a settled state are not yet reliable after a band change or near a window edge (`doc/notes/quad-bench-settling.md`, `doc/notes/quad-divider-lock-mismatch.md`). With the divider's earlier 40-fin pairs, the seeded runs that divided reached 2.89° at tt and 3.57° at fast (30 of 40 runs) with each seed's own trim, and 9.84° at slow with the trim calibrated without mismatch, and some seeds found no dividing code. The spacing and duty rows are therefore open and listed in `signoff/pending`, together with the flow and the reports that are not built yet.

### Corner crossings

The specification's ranges also allow four crossings that the sign-off corners do not cover: ss at 0.665 V and −40 °C with slow passives (`ss_cold`), ff at 0.665 V and 125 °C with fast passives (`ff_hot`), ss at 0.665 V and 125 °C with fast passives (`ss_fast_rc`) and ff at 0.735 V and −40 °C with slow passives (`ff_slow_rc`). `make crossings` ran the `vco`, `div` and `model` benches there once, outside CI, on the schematic (`doc/notes/corner-crossings.md`).

| bench | ss_cold | ff_hot | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|
| `vco`, every row | met | met | met | met |
| `div`, every row | met | met | missed with 40-fin divider pairs, met with 80 (6.15 to 15.9 GHz) | met |
| `model`, every row | met (lock 2.91 µs) | met | not run to its end | `lock_time` missed, 3.08 µs |

With its first 40-fin pairs the divider's ring fell below its oscillation threshold at `ss_fast_rc`, because the load resistors were 15% low while the devices were slow and hot, and it divided nothing from 6.5 to 8.0 GHz (`doc/notes/div-ring-gain-fast-passives.md`). The pairs were widened to 80 fins, which lifts the least stage gain over the corners and crossings from 1.41 to 2.04, and the `div` bench then met its rows there and at slow and fast (`doc/notes/div-ring-gain.md`). The `vco` and `model` columns and the other `div` columns were run with 40-fin pairs and were not rerun. The `lock_time` miss at `ff_slow_rc` stands in `signoff/pending`. The `loop`, `pfdcp`, `quad` and `logic` benches were not run at the crossings.


`doc/plots/tuning_tt.png` shows the 16 bands at tt from the `vco` bench, `doc/plots/lock_tt.png` the phase error of the two loop runs at tt, and `doc/plots/phase_noise_tt.png` the phase noise by source from the `model` bench's noise budget at tt, all from the CI run above. They are generated by `doc/plots.py` (`make plots`, or `python3 doc/plots.py SPEC_FOLDER [LOOP_SPEC_FOLDER [NOISE_SPECTRA]]` for `signoff sim` runs).

That CI run ended SIGNOFF FAIL after 3624 s of wall time. Its spec check took 2789 s, and besides the rows of `signoff/pending` it failed the three `pfdcp` rows on the bench's time-out and `model_agreement` at slow, which is now listed. Its benches took, in CPU seconds at tt, slow and fast: `vco` 1160, 1104 and 1254, `div` 1744, 1995 and 1364, `loop` 2512, 2453 and 2144, `model` 893, 825 and 1155, and `logic` 68 in its one run. The `div` bench costs about 1.6 times its earlier 1000 CPU seconds since it searches the window's edges beyond the grid. Its faults check took 824 s and caught the logic and model faults. The `pfdcp` fault was not judged, because its row had no figure without the fault either. The whole CI was not run again after the `pfdcp` limit was raised. The fault was checked by hand instead: with the patch applied to a copy, `signoff sim` of the `pfdcp` bench at tt printed `mismatch_pct` 20.6 against the row's 5. `.ci/run` prints its own wall time at the end. The earlier form of the loop bench, whose runs went in series, made CI overrun its 120 minutes (`doc/notes/loop-bench-cost.md`).

## Blocks

| block | file | ports |
|---|---|---|
| bias | `analog/bias.sp` | vdd vss en vbn vbp vmid vtail ipump |
| TSPC flop | `analog/tspc_dff.sp` | vdd vss clk d rst q qb |
| detector | `analog/pfd.sp` | vdd vss ref fb up upb dn dnb |
| proportional pump | `analog/cp_prop.sp` | vdd vss en up upb dn dnb ipump out |
| integral pump | `analog/cp_int.sp` | vdd vss en up upb dn dnb ipump out |
| loop filter | `analog/lpf.sp` | vdd vss vmid hold fine coarse |
| oscillator | `analog/vco.sp` | vdd vss coarse fine vbn band0 band1 band2 band3 ck ckb |
| divider | `analog/div2.sp` | vdd vss ck ckb vtail trim0 trim1 trim2 trim3 i ib q qb |
| CML to CMOS | `analog/c2c.sp` | vdd vss inp inn out |
| driver | `analog/drv.sp` | vdd vss in out |
| feedback divider | `analog/fbdiv.sp` | vdd vss clk m0 m1 fb |
| prescalers | `analog/pre.sp` | vdd vss ck ckb clk180 vdiv odiv |
| top level | `analog/weiqpll.sp` | vdd vss ref en pump hold band0..3 trim0..3 m0 m1 clk0 clk90 clk180 clk270 vdiv odiv |

`pfd`, `fbdiv`, `pre` and `weiqpll` are built of the listed cells and are included by the benches. The top level's `en` enables the bias, `pump` enables both pumps (the sequencer's close step), `hold` ties fine and coarse to vmid for the open-loop searches, and `m1 m0` select a feedback divide of 13, 14, 15 or 16 (multiplier 26, 28, 30 or 32).

## Control logic

The control logic (`logic/`, top `weiqpll_ctrl`) is synthesisable SystemVerilog clocked by the 250 MHz reference. It enables the bias, holds both controls at vmid while it searches the band and calibrates the trim, closes the loop and watches the feedback count for lock. `doc/logic.rst` describes the sequence, the search, the calibration, the lock rule and the clock-domain crossing.

| port | dir | width | function |
|---|---|---|---|
| `ref_clk` | in | 1 | reference, the clock of the logic |
| `rst_n` | in | 1 | asynchronous reset, active low, released on the second `ref_clk` edge |
| `vdiv`, `odiv` | in | 1 each | ck/16 and clk180/8 from the prescalers, counted in Gray code |
| `fb` | in | 1 | feedback divider output, counted on the reference's falling edge |
| `reg_we`, `reg_addr`, `reg_wdata` | in | 1, 3, 8 | register write |
| `reg_rdata` | out | 8 | register read, combinational from `reg_addr` |
| `en`, `hold`, `pump` | out | 1 each | bias enable, controls held at vmid, pumps enabled |
| `band`, `trim` | out | 4 each | oscillator band (higher is faster) and divider trim |
| `m0`, `m1` | out | 1 each | feedback divide select (N = 26, 28, 30, 32) |
| `lock` | out | 1 | lock status |

| addr | register | access | fields | reset |
|---|---|---|---|---|
| 0 | `ctrl` | RW | [0] enable, [1] auto_recal, [3:2] mult | 0x06 |
| 1 | `band_ovr` | RW | [3:0] band, [4] override | 0x08 |
| 2 | `trim_ovr` | RW | [3:0] trim, [4] override | 0x08 |
| 3 | `status` | RO | [0] lock, [1] lost (sticky), [2] band_fail, [3] trim_fail, [4] busy, [7:5] state | 0x00 |
| 4 | `result` | RO | [3:0] band, [7:4] trim in use | 0x88 |
| 5 | `recal` | RO | recalibrations after a loss of lock since enable, saturating | 0x00 |

## Benches

The benches are Python command scripts in `bench/` that write ngspice decks, run them at the corner that `signoff` hands them and print `name = number` figures. Edge times, frequency, duty cycle and the phase from zero crossings (section 3.1.4 of the divider thesis) are measured by `pllsim/measure.py`, which has its own tests in `tests/`.

| bench | what it runs |
|---|---|
| `vco` | 16 bands at coarse 0.2, 0.35 and 0.5 V with fine at vmid, the gains at mid-band, the end bands at vmid, and ck against ckb |
| `div` | the oscillator's delivered swing at the divider's tail, then each trim's window over 6.5 to 8.0 GHz at full swing, the calibrated code for each frequency, and that code at 6 dB below, then outward from each end of the grid in 1.6 GHz steps and by bisection to 50 MHz until the calibrated code at 6 dB below stops dividing (2.5 and 16 GHz bound the search) |
| `pfdcp` | the detector and both pumps into the loop filter, with the reference from a 50 Ω source and the feedback edge through a copy of the feedback divider's output stage: reset pulse, pump currents at coarse 0.2, 0.35 and 0.5 V and vmid, charge per cycle from −25 to +25 ps, and the ripple in lock with the oscillator and divider as the filter's load, turned into the reference spur with the oscillator's Kc and Kf measured by the bench |
| `quad` | each of the corner's 20 fixed seeds, with `delvtrand` on every device, retuned to 6.5 and 8.0 GHz on its own bias cell and oscillator, then one recorded period of ck and ckb replayed through 200 Ω into a cold start of the same seed's divider, converters, drivers, lane loads and the input stages of the feedback divider and prescaler, at the code calibrated without mismatch; spacing and duty over the last 16 clock cycles |
| `model` | the blocks measured at the corner with short runs, the real-number model fitted to them and run under Verilator: bandwidth and peaking over coarse 0.2, 0.35 and 0.5 V and the four multipliers, cold start from reset at the four multipliers, and the jitter estimate of the noise budget |
| `logic` | the control logic around the model with each corner's fitted parameters (`tests/cases/params_*.txt`): cold starts, failures, trim windows, lock and slips, drift across the temperature range, overrides and resets, then the Icarus reset test |
| `loop` | the two-run form: a settling run with transistor bias, detector, pumps and filter around a behavioural oscillator and dividers fitted at the corner, judged every 0.1 µs from 0.5 µs and ended once settled (2 µs at most), and beside it ten reference cycles of the whole loop on transistors started in lock with a 100 ps step |

`make crossings` runs the `vco`, `div` and `model` benches at the four corner crossings (`pllsim/crossings.py` writes their configuration), and `make wire-load` runs the sign-off's rows again with `cwire` doubled and writes `doc/wire_load.rst` from the two reports (`signoff/wire2x.py`, `doc/wire_load.py`). Both are sweeps outside CI. `make settle-full` runs the whole settling run on transistors at tt, and `PYTHONPATH=. python3 bench/vco_drift.py --process P` (P is tt, ss or ff) measures how far bands 0, 8 and 15 move over supply and temperature and whether coarse holds every case of calibration at one temperature and operation at another. `make quad-split` runs the `quad` bench with mismatch on one block at a time, and on the bias with each block, at tt and at `QUAD_CORNER`, and `make quad-check` compares two seeds a corner of the replay with the whole path on transistors.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the test or run for each.
- `doc/divider_port.rst`: what changed from the 65 nm divider, and why.
- `doc/logic.rst`: the control logic, its sequence, registers and parameters.
- `doc/model.rst`: the real-number model, its equations, parameters and assertions.
- `doc/noise.rst`: the noise budget and how the jitter estimate is made.
- `doc/notes/`: one short note for each design failure met, with its cause and fix.
