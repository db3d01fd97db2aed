# Quadrature bench settling and step

The bench measures spacing and duty from 12.0 to 13.5 ns of each run, with a 1 ps step limit. After the operating point the four converters start with their self-bias away from the running point and the spacing error decays with a time constant of about 2 ns, from about ±6° at 3 ns. A start that kicked an inner divider stage by 10 mV instead of the outputs by 150 mV decayed the same way, so the error comes from the converters' own bias and not from the kick.

Two 24 ns runs at tt (schematic, band 8, coarse 0.35 V, trim 6, about 6.54 GHz, controls not retuned) measured in 1 ns windows gave these spacing errors:

| run | 12 to 13 ns | 22 to 23 ns |
|---|---|---|
| no mismatch, 2 ps | +0.084, −0.064, +0.063, −0.066° | +0.011, +0.006, −0.006, +0.005° |
| seed 3, 2 ps | −0.853, +0.379, −0.078, +0.562° | −0.989, +0.456, −0.091, +0.634° |

The window from 12 ns is within 0.14° of the settled value, so the bench may read a seed's error up to about 0.14° low. A window from 11 ns was up to 0.20° off in 18 ns runs of the same case with the inner-stage kick. Duty cycle settled within 0.03% by 12 ns.

The same run with a 1 ps step limit gave 6.5467 GHz against 6.5440 GHz and the same spacing within 0.01° at 22 ns, for 160 CPU seconds against 100. The tt and slow runs of `quad-divider-lock-mismatch.md` used the 2 ps limit. At fast every run with that limit stopped on "timestep too small", on the nodes en or coarse, with trap or gear alike and with en driven through 1 Ω. The nominal 6.5 GHz deck of that run completed with a 1 ps limit (6.498 GHz, spacing within 0.014°, duty 50.24%), so the bench now uses 1 ps at every corner. The whole bench has not been run with it.

A 13.5 ns run of the whole path (518 transistors) took about 60 to 75 CPU seconds with the 2 ps limit on a loaded machine, and each seed's frequency probe another 10 to 15. The 1 ps limit takes about 1.6 times as long. At tt, with the machine's eight cores loaded by other work, the band, coarse and trim searches took about 3 minutes, and 31 of the 42 runs had finished on four workers after 16 minutes (56 CPU minutes), when the first bench stopped at a failed run. The slow bench took 18.5 minutes and 63 CPU minutes for all 42 runs. With the 1 ps limit the bench should take about 30 minutes on such a machine, twice the 15 minutes aimed for, and `minutes` is 60.
