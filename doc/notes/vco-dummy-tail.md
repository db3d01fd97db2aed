# Oscillator dummy loads after the divider's tail change

The oscillator's ck and ckb drive the divider's clocked tails through 30 fF (Cck1 and Cck3 into tail1 and tail3, each biased from vtail through 50 kΩ) and the prescaler's input inverter. The untapped ring nodes p0, n0, p1 and n1 carry dummy loads that copy this, so that the three stages see the same load. Each dummy is 30 fF onto the gate of a grounded nmos, held at dref through 50 kΩ, and a small capacitor for the prescaler input.

## Failure

The dummy gate was 37 fins at 21 nm with dref at half the supply from two 100 kΩ resistors, beside 1.5 fF for the prescaler input. That matched the divider's former tail of 40 fins at 21 nm. The tails have since become 56 fins at 42 nm (`doc/divider_port.rst`, Tail), and the dummies were not resized with them.

## Measurement

The load of each kind of node was measured in the running oscillator. The scratch deck (not committed) is the `vco` bench's oscillator deck with the bias cell, the divider at trim 8, the converters, the drivers with their 20 fF lane loads and the prescaler. Zero-volt sources are placed in series with Cck1, Cck3, the prescaler's input gates (NPI and NNI on ck, NPJ and NNJ on ckb) and each dummy's two capacitors. Coarse and fine are held at 0.35 V through 1 kΩ, the ring starts from the bench's kick, and the transient runs 8 ns at a 1 ps step. The fundamental of each node's voltage and branch current is taken over the whole periods after 6 ns, because the couplers behind 50 kΩ settle with a time constant of about 2 ns. The effective capacitance is Im(I/V)/ω at the fundamental. Every figure is from the schematic.

| corner | band | frequency (GHz) | ck (fF) | untapped, mean of four (fF) | difference |
|---|---|---|---|---|---|
| tt | 8 | 6.50 | 4.16 | 3.32 | −20.3% |
| tt | 10 | 7.27 | 4.16 | 3.32 | −20.3% |
| tt | 12 | 8.27 | 4.18 | 3.31 | −20.8% |
| slow | 12 | 6.53 | 3.78 | 3.25 | −14.0% |
| slow | 13 | 7.03 | 3.79 | 3.25 | −14.2% |
| slow | 15 | 8.28 | 3.80 | 3.25 | −14.5% |
| fast | 1 | 6.42 | 4.65 | 3.50 | −24.7% |
| fast | 4 | 7.27 | 4.62 | 3.50 | −24.2% |
| fast | 7 | 8.12 | 4.59 | 3.50 | −23.7% |

ckb reads within 0.01 fF of ck, and the four untapped nodes lie within 0.02 fF of each other. The two parts of the dummy erred in opposite directions and partly cancelled. At tt and 7.27 GHz the tail path took 3.91 fF against 1.82 fF for the dummy gate, and the prescaler input took 0.25 fF against the dummy's 1.5 fF (0.23 and 0.30 fF at slow and fast). The loads hardly change over 6.5 to 8.0 GHz.

The tail gate sits at vtail, which is 0.426, 0.443 and 0.397 V at tt, slow and fast (0.61, 0.67 and 0.54 of the supply). The dummy load depends strongly on its gate level. A 48-fin 42 nm dummy took 3.23 fF at a dref of 0.348 V and 3.77 fF at 0.426 V (tt), about 8% of the node's load for every 50 mV. No fixed resistor ratio can follow vtail. With dref set to vtail at tt by 78 kΩ over 122 kΩ, a 50-fin dummy read −6.6% at slow (band 13) and +10% at fast (band 4). A resistor-fed diode stays near 0.42 V at every corner and cannot follow vtail either.

## Change

The dummy gate is 51 fins at 42 nm, and the prescaler input is copied by 0.25 fF. dref now comes from a copy of the bias cell's vtail branch at half its current, fed from vbn, which is already a port of the oscillator. An nmos of 2 fins at 42 nm on vbn (as Nbn2) sinks 10 µA from a 2-fin pmos diode (as N3), whose 5-fin mirror (as Ntl1) feeds 25 µA into a 2-fin 21 nm diode (as Ntl2). The replica sits 7, 17 and 1 mV below vtail at tt, slow and fast. The grounded dummy carries full-channel capacitance where the tail is in saturation for part of the cycle, so it needs fewer fins than the tail. 51 fins were chosen over 50 (−1.5%, −3.9% and +0.5% at tt, slow and fast) to centre the three corners. The ports are unchanged and no control is added. The replica draws 35 µA where the resistors drew 3.5 µA, and the oscillator's supply power rises by about 0.02 mW.

| corner | band | frequency (GHz) | ck (fF) | untapped, mean of four (fF) | difference |
|---|---|---|---|---|---|
| tt | 8 | 6.45 | 4.16 | 4.15 | −0.2% |
| tt | 10 | 7.20 | 4.16 | 4.16 | 0.0% |
| tt | 12 | 8.19 | 4.18 | 4.16 | −0.5% |
| slow | 12 | 6.49 | 3.78 | 3.69 | −2.3% |
| slow | 13 | 6.98 | 3.79 | 3.70 | −2.4% |
| slow | 15 | 8.22 | 3.81 | 3.70 | −3.0% |
| fast | 1 | 6.37 | 4.65 | 4.71 | +1.3% |
| fast | 4 | 7.21 | 4.62 | 4.72 | +2.1% |
| fast | 7 | 8.03 | 4.60 | 4.73 | +2.8% |

The real part is not matched as closely. The untapped nodes read 13 to 14 µS where ck reads 15.7 to 18.4 µS at tt, 14.6 to 16.6 µS at slow and 22.1 to 23.4 µS at fast (15 to 19 µS before the change). Against a susceptance of about 190 µS this moves the magnitude of the load by under 1%.

## Results

The `vco` bench ran at each corner on 68e34e3 (before) and 9dc24b9 (after), by `signoff sim signoff/weiqpll.toml vco --corner C` on the schematic. Every row holds at every corner. The untapped nodes now carry 0.4 to 1.2 fF more each, so every band runs 0.3% to 1.6% slower.

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| `fmin_ghz` | 4.047 | 4.026 | 2.969 | 2.961 | 5.689 | 5.646 |
| `fmax_ghz` | 11.035 | 10.902 | 8.980 | 8.922 | 13.624 | 13.413 |
| `overlap_min_pct` | 59.45 | 59.95 | 59.73 | 60.08 | 59.72 | 60.48 |
| `width_min_pct` | 17.97 | 18.06 | 19.04 | 19.10 | 16.26 | 16.40 |
| `kc_ghz_per_v` | 4.324 | 4.288 | 3.726 | 3.707 | 5.102 | 5.047 |
| `kf_ghz_per_v` | 0.862 | 0.855 | 0.740 | 0.737 | 1.010 | 1.000 |
| `kc_ratio_min` | 0.863 | 0.865 | 0.880 | 0.881 | 0.869 | 0.873 |
| `kc_ratio_max` | 1.079 | 1.080 | 1.033 | 1.033 | 1.068 | 1.069 |
| `fvmid_low_ghz` | 4.536 | 4.512 | 3.356 | 3.346 | 6.287 | 6.240 |
| `fvmid_high_ghz` | 10.235 | 10.108 | 8.273 | 8.216 | 12.713 | 12.507 |
| `duty_pct` | 50.51 | 50.48 | 50.68 | 50.67 | 50.45 | 50.41 |
| `skew_ps` | 1.137 | 1.088 | 1.961 | 1.900 | 0.723 | 0.668 |
| `swing_ck_v` | 0.610 | 0.612 | 0.534 | 0.535 | 0.659 | 0.661 |
| `swing_tail_v` | 0.530 | 0.532 | 0.476 | 0.477 | 0.556 | 0.557 |
| `power_mw` | 2.129 | 2.148 | 1.406 | 1.423 | 3.287 | 3.304 |
| `cpu_seconds` | 220 | 229 | 228 | 212 | 284 | 271 |

The thinnest margin is `vco_vmid_high` at slow, now 0.22 GHz. The doubled wire load took 0.135 GHz from it in `make wire-load` of 584f27d (`doc/wire_load.rst`), which would leave about 0.08 GHz. `make wire-load` was not run.

The `quad` bench ran at fast by `signoff sim signoff/weiqpll.toml quad --corner fast` on 68e34e3 and on 9dc24b9. The bench draws every transistor's mismatch from one stream a seed, in netlist order, so the replica's four devices shift the draws of the oscillator's dummies and of every block after the oscillator. A third run therefore used a copy of 9dc24b9 with the former dummies and dref, and the four replica devices left in place on a node of their own (control). The control against the after run gives the effect of the loads alone, and 68e34e3 against the control gives the effect of the redrawn mismatch.

| figure | 68e34e3 | control | 9dc24b9 |
|---|---|---|---|
| `spacing_err_deg` | 5.147 (seed 13, 270, 8.0 GHz) | 3.366 (seed 2, 270, 6.5 GHz) | 3.313 (seed 5, 90, 6.5 GHz) |
| `spacing_rms_deg` | 1.367 | 1.195 | 1.193 |
| `duty_min_pct` | 50.29 | 50.22 | 50.22 |
| `duty_max_pct` | 56.01 | 56.66 | 56.65 |
| `undivided_runs` | 8 | 8 | 8 |
| `unreached_runs` | 0 | 0 | 0 |
| `nominal_spacing_err_deg` | 0.269 | 0.269 | 0.215 |
| `cpu_seconds` | 954 | 920 | 915 |

Matching the loads moved the worst spacing by 0.05° and the duty by 0.01%. The fall from 5.15° to about 3.3° comes from the redrawn mismatch of the divider and the blocks after it, not from the loads, and the fast quadrature rows still miss.
