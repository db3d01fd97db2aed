# weiqpll

weiqpll is the four-phase forwarded clock of a die-to-die link transmitter. A dual-path charge-pump PLL locks a ring oscillator at 6.5 to 8.0 GHz to a 250 MHz reference, and a tail-injected CML ring divider halves it into four phases at 3.25 to 4.0 GHz (0°, 90°, 180° and 270°), each driving a 20 fF lane load. The design is pre-layout, on the ASAP7 predictive FinFET models (nmos_lvt, pmos_lvt) at 0.7 V, with ideal resistors and capacitors scaled by each corner's spread and 0.15 fF of wire load on each local net. The blocks are hand-written SPICE subcircuits for ngspice in `analog/`.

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

The divider is carried from a 65 nm, 1.2 V design ("Analysis and Design of High-Speed CMOS Frequency Dividers", section 3.2) to 0.7 V. Because a tail current source has no headroom at this supply, the clock device is the tail. The oscillator's ck and ckb reach the tails of stages 1 and 3 through 30 fF, and all four tails are biased from `vtail` through 50 kΩ. Each change from the 65 nm design is listed in `doc/divider_port.rst`.

## Results

Each bench runs at tt (0.70 V, 25 °C), slow (ss, 0.665 V, 125 °C, R +15%, C +10%) and fast (ff, 0.735 V, −40 °C, R −15%, C −10%). Every row comes from the spec check of the `.ci/run` of a clean clone of db97f95 (8 cores, empty HOME), the design with the long bias core, the calibration rule of design review R34 and C_int at 1.0 pF, which ended OPEN with only `band_drift_hold` failing. The source is the schematic (no layout is drawn), or the real-number model fitted to block simulations of the schematic at the same corner where the run column says model. The jitter figures are estimates from simulated sensitivities and device noise. The limits are the specification's. A figure in bold misses its limit and stands in `signoff/pending`.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| lowest band, lowest frequency (`vco_low`) | ≤ 6.5 GHz | 4.04 | 2.99 | 5.61 | `vco` bench |
| highest band, highest frequency (`vco_high`) | ≥ 8.0 GHz | 10.93 | 8.97 | 13.37 | `vco` bench |
| least band overlap (`band_overlap`) | ≥ 25% | 59.76 | 59.58 | 60.71 | `vco` bench |
| top band with controls at vmid (`vco_vmid_high`) | ≥ 8.0 GHz | 10.14 | 8.27 | 12.46 | `vco` bench |
| bottom band with controls at vmid (`vco_vmid_low`) | ≤ 6.5 GHz | 4.53 | 3.37 | 6.21 | `vco` bench |
| lowest input divided at −6 dB (`div_low`) | ≤ 6.5 GHz | 3.15 | 3.50 | ≤ 2.5 | `div` bench, window edge within 50 MHz, 2.5 GHz is the search bound |
| highest input divided at −6 dB (`div_high`) | ≥ 8.0 GHz | 13.65 | 9.70 | ≥ 16 | `div` bench, window edge within 50 MHz, 16 GHz is the search bound |
| input not divided by any code (`div_gap`) | ≤ 0 MHz | 0 | 0 | 0 | `div` bench |
| worst quadrature spacing error under mismatch (`quad_spacing`) | ≤ 3.0° | 1.69 | 2.16 | 2.70 | `quad` bench, 20 seeds at 6.5, 7.25 and 8.0 GHz |
| lowest duty cycle under mismatch (`duty_low`) | ≥ 47% | 49.60 | 49.67 | 49.98 | `quad` bench |
| highest duty cycle under mismatch (`duty_high`) | ≤ 53% | 50.74 | 50.80 | 51.57 | `quad` bench |
| seeded runs not divided at the nominal trim (`quad_undivided`) | 0 | 0 | 0 | 0 | `quad` bench |
| seeded runs whose oscillator cannot reach the frequency (`quad_unreached`) | 0 | 0 | 0 | 0 | `quad` bench |
| closed loop locks on transistors (`lock_typical` at tt, `lock_corners`) | ≥ 1 | 1 | 1 | 1 | `loop` bench, settling and ten-cycle runs |
| supply power in lock (`power`, tt only) | ≤ 20 mW | 5.85 |  |  | `loop` bench, ten-cycle run |
| model against the ten transistor cycles (`model_agreement`) | ≤ 20% | 10.9 | 16.4 | 10.6 | `loop` bench, correction rates, model and schematic |
| detector and pump dead zone (`pfdcp_dead_zone`) | ≤ 2.5 ps | 0.00 | 0.00 | 0.00 | `pfdcp` bench |
| worst up and down current mismatch (`pfdcp_mismatch`) | ≤ 5% | 2.06 | 1.51 | 2.87 | `pfdcp` bench |
| reference spur at the oscillator (`spur`, stretch) | ≤ −35 dBc | −74.9 | −80.4 | −71.1 | `pfdcp` bench |
| least bandwidth (`bandwidth_low`) | ≥ 7 MHz | 7.85 | 7.34 | 8.26 | `model` bench, model |
| largest bandwidth (`bandwidth_high`) | ≤ 13 MHz | 12.11 | 11.66 | 11.41 | `model` bench, model |
| peaking (`peaking`) | ≤ 1.5 dB | 0.781 | 0.701 | 0.940 | `model` bench, model |
| cold start to lock, worst multiplier (`lock_time`) | ≤ 3 µs | 1.90 | 2.07 | 1.52 | `model` bench, model with the logic's RTL |
| cold start to lock, slowest closing phase and multiplier (`lock_time_sweep`) | ≤ 3 µs | 2.03 | 2.18 | 1.73 | `model` bench, 88 starts a multiplier, model with the logic's RTL |
| integrated jitter, 10 kHz to 125 MHz, worst multiplier (`jitter`) | ≤ 4 ps | 2.82 (N 30) | 3.65 (N 30) | 2.35 (N 32) | `model` bench, estimate from simulated sensitivities and device noise |
| logic cases failed (`logic_bench`, tt only) | 0 | 0 |  |  | `logic` bench, model with every corner's parameters |
| outputs unknown after reset (`logic_reset`, tt only) | 0 | 0 |  |  | `logic` bench, Icarus |
| drift cases that lose lock, leave compliance or pick an unexpected band (`band_drift_hold`, tt only) | 0 | **6** (of 48) |  |  | `logic` bench |
| detailed-route violations of the logic (`flow_violations`) | 0 | 0 |  |  | `flow` bench, stock flow, routed layout |
| worst setup slack, slow and fast libraries, 5% derate (`flow_setup`) | ≥ 0 ns | 0.476 |  |  | `flow` bench, extracted routed layout |
| worst hold slack, slow and fast libraries, 5% derate (`flow_hold`) | ≥ 0 ns | 0.024 |  |  | `flow` bench, extracted routed layout |

The `vco_vmid_high`, `vco_vmid_low`, `pfdcp_dead_zone`, `pfdcp_mismatch`, `quad_undivided`, `quad_unreached`, `lock_time_sweep` and `band_drift_hold` rows are added by the project and are not in the specification. The whole transistor settling run was stopped unfinished after 79.8 CPU minutes, so the `loop` bench takes the two-run form (`doc/notes/loop-whole-run.md`).

The `div` rows are the window edges of the calibrated code at 6 dB below the delivered swing (`doc/notes/div-window-edges.md`). `model_agreement` compares the correction rates fitted to the ten transistor cycles and to the model, and the transistors correct 1.11 to 1.16 times as fast as the model (`doc/notes/loop-model-agreement.md`). The bandwidth and peaking rows are the extremes over coarse at 0.2, 0.35 and 0.5 V and the four multipliers, with Kf measured at each point (`doc/notes/loop-bandwidth-coarse-kf.md`). The lock time runs from the enable write until the phase error stays within 10 ps (`doc/notes/cold-start.md`). `lock_time` is the start at `vco_scale` 1.0 and `osc_start` 0, and `lock_time_sweep` the slowest of 88 starts a multiplier that place the closing of the loop over a whole reference period (`doc/notes/cold-start-closing-phase.md`). The jitter estimate takes the BSIM-CMG flicker defaults, because the ASAP7 cards set none. It reads low, because the budget takes vbn's white level at 100 MHz and the long bias core puts vbn's pole near 20 to 30 MHz: with vbn's spectrum taken as simulated, the `model` bench of 6130f98 read 3.73 ps at tt and 3.96 ps at slow (design review R20, `doc/notes/noise-bias-vbn.md`). The `logic` bench has `trim_off_high` as a listed miss (`tests/cases/logic_misses.txt`). The drift cases that miss pick the farther of two bands because of the band search's resolution (design review R30, `doc/notes/cold-start.md`).

## Running it

Two commands do all the set-up on a fresh machine. The first runs the main job, the closed loop on transistors at the typical corner, which takes 20 to 40 minutes on two cores. It prints each stage as it starts and ends with its CPU seconds, the settling run's phase error at each check and a summary, and then the line of figures and the verdict from `signoff sim`. The second runs the unit tests, prints the open list and runs the whole sign-off.

```
make lock
make test
```

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45, the ASAP7 kit under `$PDK_ROOT` and Python 3 with NumPy. `make` installs the Python packages in `requirements.txt`. `signoff run signoff/weiqpll.toml` judges every row of the specification at the tt, slow and fast corners. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list, `signoff/pending`, which `make test` prints first. A release run (`signoff run signoff/weiqpll.toml --release`) admits no open item. Its one run so far, on 67b4505, is recorded in `doc/notes/release-run.md`, and the attempts on each unmet row are in `doc/notes/open-rows.md`.

## Quadrature under mismatch

The error was split by block at tt and 8.0 GHz over 20 seeds, before the blocks were resized, on a replay deck at commit c1e5790 (schematic, `doc/notes/quad-spacing-attempts.md`):

| mismatch on | worst | rms |
|---|---|---|
| bias, divider, converters and drivers | 4.70° | 1.53° |
| bias | 0.20° | 0.10° |
| divider (tails 1.27°, pairs 0.39°, 10 seeds) | 1.16° | 0.53° |
| converters (input inverters 1.37°, cross-coupled pair 0.74°, 10 seeds) | 1.86° | 0.74° |
| drivers | 1.15° | 0.42° |
| bias and divider | 4.64° | 1.13° |

The bias cell moves vtail and with it the divider's window, and a divider near the edge of its window turns its mismatch into a much larger error. The divider's clocked tails, the converters' input inverters and the drivers were enlarged, the bias core was lengthened to 1008 nm (`doc/notes/bias-core-mismatch.md`), and calibration places the code half a full window below code 15 where both ends of the trim range divide (design review R34). The attempts and their figures are in `doc/notes/quad-spacing-attempts.md`.

## Cost

Each bench prints its CPU seconds. The table is from the `.ci/run` of a clean clone of 4f4af6d on 8 cores with an empty HOME, on an otherwise idle machine.

| bench | tt | slow | fast |
|---|---|---|---|
| `vco` | 306 | 273 | 361 |
| `div` | 544 | 493 | 402 |
| `quad` | 1340 | 1337 | 1303 |
| `model` | 1003 | 931 | 1029 |
| `pfdcp` | 335 | 314 | 322 |
| `loop` | 3126 | 1567 | 3053 |
| `logic` | 113 | | |
| `flow` | 519 | | |

The spec check took 2800 s and about 18,700 CPU seconds, the faults check 708 s and about 4,050 CPU seconds, and the whole `.ci/run` 3553 s (59 minutes). The `model` bench has since gained its sweep of the closing phase, 352 model runs that cost about 100 CPU seconds a corner (`model_cpu_seconds` 98, 111 and 93 at tt, slow and fast), in the spec check and again in the `model_prop_pump_double` fault. The `.ci/run` of db97f95 took 4949 s (82 minutes), with 3749 s for the spec check and 1142 s for the faults, but it shared the machine with a two-core `loop` run for its first 58 minutes, and it read 22,400 CPU seconds in the spec check, each bench 11 to 27% above its figure in the table, and 6,400 in the faults. CI needs about 22,700 CPU seconds, at least 3.2 hours on 2 cores, so a machine of 2 cores exceeds CI's limit of two hours and the aim of 15,000 CPU seconds is not reached. The `loop` bench is 40% of the spec check (`doc/notes/loop-bench-cost.md`), and the cuts made and tried are recorded in each bench's note on its CPU time (`vco-cpu.md`, `div-bench-cpu.md`, `quad-bench-cpu.md`, `model-bench-cpu.md`).

## Corner crossings

The specification's ranges also allow four crossings that the sign-off corners do not cover: ss at 0.665 V and −40 °C with slow passives (`ss_cold`), ff at 0.665 V and 125 °C with fast passives (`ff_hot`), ss at 0.665 V and 125 °C with fast passives (`ss_fast_rc`) and ff at 0.735 V and −40 °C with slow passives (`ff_slow_rc`). Each bench ran there once, outside CI, on the schematic, by `signoff sim` of the configuration that `pllsim/crossings.py` writes (`doc/notes/corner-crossings.md`). The `pfdcp`, `model` and `loop` runs are on db97f95, the design with C_int at 1.0 pF, the `vco` runs on ff4703e, and the `div` and `quad` runs on cd0a60e. The `vco`, `div` and `quad` decks hold no loop filter and are the same on all three.

| bench | ss_cold | ff_hot | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|
| `vco`, every row | met | met | met | met |
| `div`, every row | met | met | met | met |
| `pfdcp`, every row | met | met | met | met |
| `quad`, spacing | 2.15° | 1.74° | 2.20° | **3.30°** |
| `model`, bandwidth | 7.95 to 12.30 MHz | 7.29 to 10.42 MHz | 8.85 to **15.85** MHz | **6.67** to 8.51 MHz |
| `model`, peaking | 0.68 dB | 1.10 dB | 0.91 dB | 0.76 dB |
| `model`, lock time, slowest closing phase (`lock_time_sweep`) | 2.36 µs | 1.70 µs | 1.85 µs | 2.28 µs |
| `model`, jitter (low, see below) | 3.25 ps | 3.55 ps | 3.12 ps | 2.71 ps |
| `loop` | not run | not run | not run | locked, `model_agreement` 13.8% |

The bandwidth misses follow Kf against the resistor scale and need a retune of Ip or R_p that is not made yet. C_int at 1.0 pF raised every bandwidth by 2 to 6%, which brought `ff_hot` within `bandwidth_low` and took `ss_fast_rc` from 15.24 to 15.85 MHz. With C_int at 1.5 pF the slowest closing phase at `ss_cold` took 3.02 µs. The quadrature miss at `ff_slow_rc` is seed 15 at 8.0 GHz, whose code is set by the lone-edge rule. The jitter estimates read low because the budget takes vbn's white level above the long core's pole (design review R20). The `crossings` entry of `signoff/pending` holds these misses.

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

The first lock after each calibration must come within 512 reference cycles. Otherwise the logic sets the timeout alarm, and with `auto_recal` set it calibrates again. A loss of lock stays visible in status bit 1 until software writes one to it or clears enable. The override bits are taken at the end of the preset, so a write during the search or the calibration acts at the next preset, and a change of `mult` while busy or locked starts again from the preset. A trim code divides only when both prescaler counts reach a minimum. Each of these has a case in the `logic` bench (design review R24 to R29).

The logic also goes through the stock OpenROAD-flow-scripts flow for asap7 (`flow/run.sh`, run in `build/flow`), synthesised on the slow library and timed at the kit's slow and fast libraries with a 5% derate, with every clock constrained at the top of its range and the Gray crossings held to one source period (`doc/logic.rst`, Stock flow). The bench fails when the flow's `check_setup` finds an unclocked register or an unconstrained endpoint. `doc/plots/logic_layout.png` shows the routed block.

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
| 3 | `status` | RO, [1] W1C | [0] lock, [1] lost (held until a write of one or an enable cycle), [2] band_fail, [3] trim_fail, [4] busy, [7:5] state | 0x00 |
| 4 | `result` | RO | [3:0] band, [7:4] trim in use | 0x88 |
| 5 | `recal` | RO | recalibrations after a loss of lock or a lock timeout since enable, saturating | 0x00 |
| 6 | `alarm` | RO, [0] W1C | [0] timeout, no lock within `LOCK_LIMIT` (512) reference cycles of closing the loop | 0x00 |

## Benches

The benches are Python command scripts in `bench/` that write ngspice decks, run them at the corner that `signoff` hands them and print `name = number` figures. Edge times, frequency, duty cycle and the phase from zero crossings (section 3.1.4 of the divider thesis) are measured by `pllsim/measure.py`, which is tested in `tests/`. A bench imports only `pllsim/`, never another bench. Code that several benches share lives there: the characterisation of the blocks (`pllsim/characterise.py`), the oscillator fit and band search (`pllsim/fit.py`), the oscillator deck with its loads and its runs (`pllsim/oscillation.py`), the divider's decks, runs and trim calibration (`pllsim/division.py`), and the whole-loop deck, control lines and settling figures (`pllsim/loopdeck.py`). `tests/test_decks.py` builds every deck of the benches and of the noise budget from fixed arguments and compares it with the golden files in `tests/cases/decks/`, which `tests/cases/decks/generate.py` writes.

| bench | what it runs |
|---|---|
| `vco` | 16 bands at coarse 0.2, 0.35 and 0.5 V with fine at vmid, the gains at mid-band, the end bands at vmid, and ck against ckb |
| `div` | the oscillator's delivered swing at the divider's tail, then each trim's window over 6.5 to 8.0 GHz at full swing, the calibrated code for each frequency, and that code at 6 dB below, then outward from each end of the grid in 3.2 GHz steps and by bisection to 50 MHz until the calibrated code at 6 dB below stops dividing (2.5 and 16 GHz bound the search) |
| `pfdcp` | the detector and both pumps into the loop filter, with the reference from a 50 Ω source and the feedback edge through a copy of the feedback divider's output stage: reset pulse, pump currents at coarse 0.2, 0.35 and 0.5 V and vmid, charge per cycle from −25 to +25 ps, and the ripple in lock with the oscillator and divider as the filter's load, turned into the reference spur with the oscillator's Kc and Kf measured by the bench |
| `quad` | each of the corner's 20 fixed seeds, with `delvtrand` on every device, retuned to 6.5, 7.25 and 8.0 GHz on the seed's bias cell and oscillator, then one recorded period of ck and ckb replayed through 200 Ω into a cold start of the same seed's divider, converters, drivers, lane loads and the input stages of the feedback divider and prescaler, at the code calibrated without mismatch. Spacing, duty and the divider's mean tail current against the run without mismatch are taken over the last 16 clock cycles |
| `model` | the blocks measured at the corner with short runs, the real-number model fitted to them and run under Verilator: bandwidth and peaking over coarse 0.2, 0.35 and 0.5 V and the four multipliers, 88 cold starts from reset at each multiplier over a sweep of the phase at which the loop closes, and the jitter estimate of the noise budget |
| `logic` | the control logic around the model with each corner's fitted parameters (`tests/cases/params_*.txt`): cold starts, failures, trim windows, lock and slips, drift across the temperature range, overrides and resets, then the Icarus reset test |
| `loop` | the two-run form: a settling run with transistor bias, detector, pumps and filter around a behavioural oscillator and dividers fitted at the corner, judged every five reference cycles from 0.3 µs and ended once settled (2 µs at most), and beside it ten reference cycles of the whole loop on transistors started in lock with a 100 ps step |

The Makefile also has these targets, which run outside CI:

- `make quad` runs the `quad` bench alone at the three corners.
- `make quad-split` runs it with mismatch on one block at a time, and on the bias with each block, at tt and at `QUAD_CORNER`.
- `make quad-check` compares two seeds a corner of the replay with the whole path on transistors (`doc/notes/quad-bench-replay.md`).
- `make crossings` runs the `vco`, `div`, `pfdcp`, `quad` and `model` benches at the four corner crossings.
- `make crossing-loop CROSSING=ff_slow_rc` runs the `loop` bench at one crossing with the parameters that the `model` bench fitted there (`tests/cases/params_CROSSING.txt`).
- `make wire-load` runs the sign-off's rows again with `cwire` doubled and writes `doc/wire_load.rst` from the two reports (`doc/notes/wire-load-check.md`).
- `make settle-full` runs the whole settling run on transistors at tt.
- `make plots` draws `doc/plots/`, and `python3 doc/plots.py SPEC_FOLDER [LOOP_SPEC_FOLDER [NOISE_SPECTRA]]` draws them from `signoff sim` runs.

`PYTHONPATH=. python3 bench/vco_drift.py --process P` (P is tt, ss or ff) measures how far bands 0, 8 and 15 move over supply and temperature and whether coarse holds every case of calibration at one temperature and operation at another (`doc/notes/vco-band-drift.md`).

## Documents

- `doc/datasheet.rst`: the reference manual of the block, with its pins, registers, start-up, every row at each corner, the crossings, the doubled wire load and the open list.
- `doc/design_review.rst`: the faults found in the plan, their fixes and the test or run for each.
- `doc/divider_port.rst`: what changed from the 65 nm divider, and why.
- `doc/divider_report.rst`: the divider alone at tt, slow and fast (`make divider-report` of 102cd07): self-oscillation at every code, the sensitivity curve at trims 0 and 15, and the locking phase of stage 1 against the thesis and the paper.
- `doc/logic.rst`: the control logic, its sequence, registers and parameters.
- `doc/model.rst`: the real-number model, its equations, parameters and assertions.
- `doc/noise.rst`: the noise budget and how the jitter estimate is made.
- `doc/wire_load.rst`: every row at the locked wire load and at twice it (`make wire-load` of ff4703e against the `.ci/run` of 4f4af6d, same decks, both with C_int at 1.5 pF and not run again with 1.0 pF). No row changes its verdict at twice the load, and the thinnest margins are `vco_vmid_high` at slow, 0.14 GHz, and `model_agreement` at slow, 1.4 points.
- `doc/plots/`: the 16 bands at tt from the `vco` bench (`tuning_tt.png`), the phase error of the two loop runs at tt (`lock_tt.png`) and the phase noise by source at tt and multiplier 32 from the `model` bench's noise budget (`phase_noise_tt.png`), all from the CI run of db97f95, the routed logic block from that of b3d3fa9 (`logic_layout.png`), and the divider report's self-oscillation, sensitivity and locking-phase plots (`divider_*.png`, `make divider-report` of 102cd07).
- `doc/notes/`: one short note for each design failure met, with its cause and fix.
