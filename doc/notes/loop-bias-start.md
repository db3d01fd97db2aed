# Bias start of the ten-cycle transistor run

**Failure.** In the CI run of fc28595 the loop bench read `model_err_pct` 31.6% at slow. Its ten transistor cycles started about 13 ns after en, from a 1 ns supply ramp, with the pumps turned on 1 ns before the first reference edge. The bias cell alone settles within 1% of vmid in 25.0 ns at slow (`bias_settle` in `tests/cases/params_slow.txt`), so the drift probe and the step ran while the bias still moved.

**Cause.** The loop bench's probe deck (`pll_deck` with the pumps off, band 13, trim 4, coarse preset to 0.35 V rather than the lock point) was run alone for 80 ns at slow from the supply ramp. In it vmid came within 1% of its final 0.3439 V after 14.4 ns and vbn after 4.1 ns, and the pump reference current (the drop across R4 of the bias cell) came within 1% of its final 8.23 µA only after 32.1 ns. At 10 ns vmid was 0.3284 V, the current 6.31 µA and fine, which follows vmid through R_p, 0.2876 V. The feedback period moved with them, from 10.9 ps short of 4 ns over the period ending at 11.1 ns to 47.9 ps short at the end of the run. A drift measured over the first periods and applied for the next ten was therefore off by tens of picoseconds a period. Waiting for three settling times (96 ns here) would have more than doubled the transistor run.

**Fix.** The bench first runs the bias cell alone for 150 ns, loaded by both pumps and the filter as in the loop, and the loop decks then start with every node of the bias cell preset to that run's final voltages. The gates of the oscillator, divider and pumps draw no DC current and R_p carries none once fine sits at vmid, so this is the state that the loop's bias reaches. The bias-alone run took 19 and 29 CPU seconds in two runs at slow. Preset nodes did not survive the supply ramp. With the ramp the pump reference current fell to 3.89 µA at 5 ns and took 25.7 ns to settle again. The ramp reaches the servo through the capacitors to the supply (Cref and the gates of its pmos devices), which was not traced further. The preset decks therefore start with the supply, en and the bias at their final levels and `uic`, and fine at vmid. In the same 28 ns probe at slow the bias then stayed within 1% from 0.08 ns on, vmid moved from 0.34404 V to 0.34393 V between 2 and 20 ns, and the current stayed between 8.222 and 8.226 µA.

The bench measures the bias settling in its probe run (vmid, vbn and the pump reference current within 1% of their values at the end of the probe) and turns the pumps on only after three of those settling times, and after two steady feedback periods. It prints the settling time (`cycles_bias_settle_ns`), the bias-alone settling time (`bias_alone_settle_ns`), and vmid, vbn and the current at the first and tenth edge of the step.

**Residual settling.** With the bias settled, the feedback period of the same probe still moved, 60.8, 56.1, 53.7, 52.2 and 51.2 ps short of 4 ns over the periods ending at 11.4 to 27.2 ns. Coarse stayed at 0.35099 V and fine within 0.1 mV, so it is the ring, the divider and the converters starting up (the converters' self-bias is known to need about 15 ns, `doc/notes/div-c2c-bias-settling.md`). Those nodes have no settled run of their own to preset them from. The probe with the pumps off therefore runs on through the ten cycles of the step, its feedback edges give the free-running error at each of the eleven reference edges, the model gets the mean drift over those ten cycles, and the part of the free-running error that departs from that straight line is taken out of the transistor record before the comparison. The probe runs to 57 ns instead of 24 ns, which is the bench's added cost.

These probe runs were made with the bench's functions on the working tree above c1e5790, outside `signoff sim`.
