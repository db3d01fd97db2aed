# Step stops named at the bias enable node

**Failure.** Benches that hold the bias cell stopped on "timestep too small" above a certain step limit, and ngspice named `xbias.enb`. In the `vco` bench at tt, 9 of 34 runs of a 2 ps sweep stopped (bands 1, 5 to 9 and 11 to 13), and at fast runs stopped at 1.5 and 1.25 ps in bands 0 to 3, so the fast sweep ran at 1 ps (`vco-cpu.md`). The `div` bench's driven decks stopped 0.2 ns into a 2 ps run at tt, and the `model` bench's free-running divider decks all stopped at 2 ps at tt and none at slow (`div-bench-cpu.md`, `model-bench-cpu.md`). The last step before each stop was 2.5e-24 s, so Newton's iteration failed outright rather than the truncation error check.

**The named node is not the cause.** With `en` high, `enb` is the output of a 2-fin inverter held at ground. Four fast `vco` decks that stopped at 2 ps (bands 3, 5 and 14 at coarse 0.5 V, schematic, run outside the bench from the decks of `signoff sim signoff/weiqpll.toml vco --corner fast`) were run again with the cell changed in a copy. Every one of these still stopped at 2 ps with `xbias.enb` named, mostly at the same time:

- 2 fF more on `enb`, or its pull-down at 4 fins
- the clamps' gates on ground instead of `enb`, or the pull-ups' gates on ground
- every load taken off `enb` except its inverter
- `enb` held 6 mV off ground by a weak pmos, or by 500 kΩ or 5 MΩ to the supply
- Gear integration, `vntol` of 10 µV, `abstol` of 0.1 nA (one deck of three ran through with each of the last two)

A 1 TΩ shunt on every node and gmin of 1e-11 had not removed the stops either (`vco-cpu.md`).

**Cause.** The `vco` deck left the four converter outputs with nothing but their wire load, and p180 drove the prescaler directly, while in `analog/weiqpll.sp` each converter drives its driver, and the prescaler takes clk180. A converter's output stage (40 and 32 fins) into 0.15 fF is a node far stiffer than the step, the same fault as the converter's dummy output (`quad-converter-dummy-step.md`). Without the converters, or with each converter driving its driver into a 20 fF lane load and the prescaler on clk180, the same four decks ran through at 2 ps.

**Fix.** The `vco` deck, which the `model`, `pfdcp` and `loop` benches also use, now loads each converter with its driver and lane load and feeds the prescaler from clk180. The `vco` bench at fast then ran every band at 1.5 ps, or at 1 ps where the 50-steps-a-period rule asks for it, with no stop, in 629 CPU seconds on two cores, and its rows moved by at most 0.014 percentage points (`vco-cpu.md`). The `div` decks already carried the drivers, and their 2 ps stops predate the dummy's load. The decks of the `div` and `quad` benches were not run again at 2 ps after these changes.
