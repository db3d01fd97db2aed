# Feedback path start-up at ff and −40 °C with slow passives

The characterisation of the `model` bench measures the feedback path delay on one 5.6 ns run of the oscillator's lock band driving the divider at trim 0, the converters, drivers, feedback divider and prescaler. It used to judge division on I−IB from a fixed 1.5 ns. At the `ff_slow_rc` crossing (ff, 0.735 V, −40 °C, rscale 1.15, cscale 1.10) this check failed at trim 0 and again at trim 1, and the bench stopped with no lock time (`taskset -c 6,7 signoff sim build/crossings/weiqpll-crossings.toml model --corner ff_slow_rc --out build/crossings/probe.ff_slow_rc` at 1062e49, schematic).

## Cause

The divider starts to divide late there. For about the first 1.3 ns, I and IB move together at the rate of ck. Their common-mode ripple is 0.21 to 0.25 V peak to peak, while I−IB swings only 0.14 to 0.18 V. The differential output then grows to 0.48 V by 1.5 ns and 0.60 V by 5 ns. The last period that is more than 2% away from two ck periods ends at 1.880 ns for trim 0 and at 2.164 ns for trim 1. From 1.5 ns, the mean rate of I−IB therefore includes the start-up. It was 3.5253 GHz at trim 0, 1.05% below half of ck (7.1258 GHz), and 3.7713 GHz at trim 1, where two periods of 143 and 147 ps fall after 1.5 ns. Both were outside the 1% bound.

Once started, both codes divide. At trim 0 the output periods are 281.7 to 280.9 ps from 2.165 ns, against 280.6 to 280.8 ps for two ck periods, and trim 1 runs at 3.5564 GHz from 2.164 ns. Neither the oscillator's rate nor the self-oscillation is at fault. Trim 0 runs free at 3.856 GHz and trim 1 at 3.561 GHz, so twice their rates (7.71 and 7.12 GHz) bracket ck. The window edges that the same characterisation bisects put ck well inside both codes (4.27 to 11.44 GHz at trim 0 and 4.30 to 10.66 GHz at trim 1, in the `model` run below).

The `div` bench agrees (`taskset -c 6,7 signoff sim build/crossings/weiqpll-crossings.toml div --corner ff_slow_rc --out build/crossings/div.ff_slow_rc` at 923ec33, schematic, 771 CPU seconds). Its window at 7.1 GHz runs from code 0 to code 10, and calibration picks code 5 there.

The same measure on path runs at the three corners and at `ss_cold` and `ff_hot` finds the divider dividing before 1.5 ns:

| corner | band, ck | divides from | I−IB peak to peak at 0.5 ns |
|---|---|---|---|
| tt | 9, 6.8175 GHz | 0.786 ns | 0.83 V |
| slow | 13, 6.9959 GHz | 0.633 ns | 0.59 V |
| fast | 3, 6.9153 GHz | 0.774 ns | 0.89 V |
| `ss_cold` | 13, 7.0040 GHz | 0.633 ns | 0.75 V |
| `ff_hot` | 6, 7.0299 GHz | 1.469 ns | 0.32 V |
| `ff_slow_rc`, trim 0 | 6, 7.1258 GHz | 1.880 ns | 0.18 V |
| `ff_slow_rc`, trim 1 | 6, 7.1260 GHz | 2.164 ns | 0.17 V |

The tt, slow and fast rows come from the path deck alone at 7f6b0e4 with the corner's header in the form that `signoff sim` writes it and vmid and band from the parameter files of the tt, slow and fast `model` runs. The `ss_cold` and `ff_hot` rows are from the `model` runs at those crossings (Corner crossings, section Blocks and loop model). At `ff_hot` the start falls only 31 ps before 1.5 ns. The late start is a power-up transient of the divider. It lasts 1.9 ns at this crossing and is over long before calibration and lock, which take microseconds, so the design is left as it is.

## Fix

The path judge now finds the first rising edge of I−IB from which every output period lies within 2% of two ck periods up to the end of the run (the `div` bench's period bound). At least 8 such periods must remain, or the trim counts as not dividing and the bench runs the path again at the code chosen from the self-oscillation, as before. The rate checks of I−IB and clk0 and the choice of fb edges start at that edge or at 1.5 ns, whichever is later. The prescaler's delay still uses the vdiv edges from 1.5 ns, because the prescaler is clocked by ck alone. The path deck itself is unchanged.

At tt, slow, fast, `ss_cold` and `ff_hot` the divider divides before 1.5 ns, so the judge starts at 1.5 ns as before. On the runs in the table above, the old and new judge give the same figures to the last digit:

| corner | fb delay | vdiv delay |
|---|---|---|
| tt | 62.81 ps | 173.43 ps |
| slow | 89.23 ps | 199.47 ps |
| fast | 50.09 ps | 154.73 ps |
| `ss_cold` | 75.72 ps | 185.66 ps |
| `ff_hot` | 56.72 ps | 170.96 ps |

At `ss_fast_rc` (ss, 0.665 V, 125 °C, fast passives) the divider divides from 2.262 ns. The former judge passed there, but it also took the fb edge at 1.52 ns, before division, and gave 78.47 ps for fb against 78.38 ps from the edge at 4.98 ns alone (`model` run at 923ec33). The vdiv delay is 197.03 ps under either judge.

The corner figures differ from the parameter files of the tt, slow and fast `model` runs (62.69, 89.15 and 49.93 ps for fb) by at most 0.16 ps. Those files were fitted on an earlier tree, and the difference was not traced.

At `ff_slow_rc` the bench now keeps trim 0, which divides from 1.880 ns. It gives fb 55.4 ps from the one fb edge at 3.20 ns and vdiv 152.5 ps (`taskset -c 6,7 signoff sim build/crossings/weiqpll-crossings.toml model --corner ff_slow_rc --out build/crossings/model.ff_slow_rc` at 7f6b0e4, schematic and model). The bench then ran to its end with a lock time of 2.94 µs. Its rows are recorded in Corner crossings, section Blocks and loop model.
