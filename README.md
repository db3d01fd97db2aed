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

Every figure below comes from the schematic (no layout is drawn), from the named bench run through `signoff` at each corner, and the `vco` and `div` figures were given again, to the digits shown, by the CI run of 2100 s named below: tt (0.70 V, 25 °C), slow (ss, 0.665 V, 125 °C, R +15%, C +10%) and fast (ff, 0.735 V, −40 °C, R −15%, C −10%). The limits are the specification's.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| lowest band, lowest frequency (`vco_low`) | ≤ 6.5 GHz | 4.30 | 3.34 | 5.71 | `vco` bench |
| highest band, highest frequency (`vco_high`) | ≥ 8.0 GHz | 10.84 | 9.12 | 12.90 | `vco` bench |
| least band overlap (`band_overlap`) | ≥ 25% | 49.9 | 47.6 | 53.7 | `vco` bench |
| top band with controls at vmid (`vco_vmid_high`) | ≥ 8.0 GHz | 10.23 | 8.61 | 12.18 | `vco` bench |
| bottom band with controls at vmid (`vco_vmid_low`) | ≤ 6.5 GHz | 4.72 | 3.66 | 6.24 | `vco` bench |
| lowest input divided at −6 dB (`div_low`) | ≤ 6.5 GHz | 6.5 | 6.5 | 6.5 | `div` bench, grid 6.5 to 8.0 GHz |
| highest input divided at −6 dB (`div_high`) | ≥ 8.0 GHz | 8.0 | 8.0 | 8.0 | `div` bench |
| input not divided by any code (`div_gap`) | ≤ 0 MHz | 0 | 0 | 0 | `div` bench |
| closed loop locks on transistors (`lock_typical` at tt, `lock_corners`) | ≥ 1 | 1 | 1 | 1 | `loop` bench |
| supply power in lock (`power`, tt only) | ≤ 20 mW | 5.05 | (4.14) | (6.67) | `loop` bench, ten-cycle run |

The loop figures at tt come from `signoff sim signoff/weiqpll.toml loop --corner tt` with the settling run ending once settled (schematic, 2309 CPU seconds and 23 minutes beside other simulations): band 9 and trim 6 chosen, Kf 0.970 and Kc 3.69 GHz/V fitted at the lock point, the settling run starting 100.0 ps behind, within ±10 ps after 0.77 µs and ended at its check at 1.0 µs (8.9 ps the largest error of its last 40 cycles), and in the ten-cycle run 14 clk0 cycles in every feedback cycle, the 100 ps feedback lead corrected by 58 ps more than the free-running drift over three cycles, and 5.05 mW from the supply. The slow and fast figures come from the loop bench of the CI run named below (schematic): at slow band 12 and trim 2, the settling run within ±10 ps after 1.37 µs and ended at 1.6 µs, 4.14 mW; at fast band 4 and trim 7, within ±10 ps after 0.84 µs and ended at 1.1 µs, 6.67 mW; both with 14 clk0 cycles in every feedback cycle and a correction of the right sign in the ten-cycle run (41 and 68 ps more than the drift over three cycles). The tt run of that CI run gave the same figures as the run above. The figures in parentheses are printed for information; the `power` row holds at tt only. The whole transistor settling run was stopped unfinished after 79.8 CPU minutes, so the loop bench takes the two-run form (`doc/notes/loop-whole-run.md`).

The `vco_vmid_high` and `vco_vmid_low` rows are the project's own, added because the band search runs with both controls at vmid. The `div` rows read 6.5 and 8.0 GHz because the bench's grid ends there; the window is wider than the grid at every corner.

Other figures from the same runs:

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| Kc, Kf at band 8 (GHz/V) | 3.53, 0.913 | 2.88, 0.752 | 4.33, 1.088 | `vco` bench |
| Kc over coarse 0.2 to 0.5 V, against mid value | 0.81 to 1.10 | 0.84 to 1.08 | 0.81 to 1.08 | `vco` bench |
| ck duty, ck against ckb skew (no mismatch) | 49.7%, 0.57 ps | 50.4%, 1.12 ps | 49.6%, 0.33 ps | `vco` bench |
| oscillator power, band 8 | 1.93 mW | 1.34 mW | 2.86 mW | `vco` bench |
| oscillator swing at the divider's tail gate | 0.589 V | 0.528 V | 0.623 V | `div` bench |
| divider self-oscillation, trim 15 to trim 0 | 2.45 to 5.10 GHz | 2.26 to 4.70 GHz | 3.21 to 6.70 GHz | `div` bench |
| divider power, c2c and drv power each | 1.24, 0.34, 0.047 mW | 0.93, 0.36, 0.041 mW | 1.54, 0.45, 0.053 mW | `div` bench |

The loop's bandwidth, peaking, lock time and jitter rows belong to the model bench, and spacing and duty under mismatch to the quadrature bench. Neither exists yet, so those rows are open and listed in `signoff/pending`, together with the logic, the flow, the faults and the reports that are not built yet. Random jitter and phase noise will be estimates from simulated sensitivities and device noise when they are given.

`doc/plots/tuning_tt.png` shows the 16 bands at tt from a `vco` bench run, and `doc/plots/lock_tt.png` the phase error of the two loop runs at tt from the loop run named above. Both are generated by `doc/plots.py` (`make plots`, or `python3 doc/plots.py VCO_SPEC LOOP_SPEC` for two `signoff sim` runs).

A whole CI run (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 2100 s. In it the `vco` and `div` benches ended within about 17 minutes at all three corners (about 650 to 1060 CPU seconds a run). The loop bench was the critical path: 2305, 2698 and 2473 CPU seconds at tt, slow and fast, with the settling run ending at 1.0, 1.6 and 1.1 µs. `.ci/run` prints its own wall time at the end. The earlier form of the loop bench, whose runs went in series, made CI overrun its 120 minutes (`doc/notes/loop-bench-cost.md`).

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
| `div` | the oscillator's delivered swing at the divider's tail, then each trim's window over 6.5 to 8.0 GHz at full swing, the calibrated code for each frequency, and that code at 6 dB below |
| `model` | the blocks measured at the corner with short runs, the real-number model fitted to them and run under Verilator: bandwidth and peaking over coarse 0.2, 0.35 and 0.5 V and the four multipliers, cold start from reset at the four multipliers, and the jitter estimate of the noise budget |
| `logic` | the control logic around the model with each corner's fitted parameters (`tests/cases/params_*.txt`): cold starts, failures, trim windows, lock and slips, drift across the temperature range, overrides and resets, then the Icarus reset test |
| `loop` | the two-run form: a settling run with transistor bias, detector, pumps and filter around a behavioural oscillator and dividers fitted at the corner, judged every 0.1 µs from 0.5 µs and ended once settled (2 µs at most), and beside it ten reference cycles of the whole loop on transistors started in lock with a 100 ps step |

`make settle-full` runs the whole settling run on transistors at tt, and `python3 bench/vco_drift.py` (after `make vco`, with the same environment) measures how far one band moves over supply and temperature.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the test or run for each.
- `doc/divider_port.rst`: what changed from the 65 nm divider, and why.
- `doc/notes/`: one short note for each design failure met, with its cause and fix.
