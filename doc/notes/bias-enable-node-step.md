# Bias enable node and the time step

**Failure.** Every bench that holds the bias cell stops on "timestep too small" above a certain step limit, and ngspice names `xbias.enb`. In the `vco` bench at tt, 9 of 34 runs of a 2 ps sweep stopped (bands 1, 5 to 9 and 11 to 13), and at fast runs stopped at 1.5 and 1.25 ps in bands 0 to 3 (`vco-cpu.md`). The `div` bench's driven decks stopped 0.2 ns into a 2 ps run at tt, and the `model` bench's free-running divider decks all stopped at 2 ps at tt and none at slow (`div-bench-cpu.md`, `model-bench-cpu.md`).

**Cause.** With `en` high, `enb` is the output of a 2-fin inverter held at vss and loaded only by gates and its wire load. At fast and −40 °C it sits within 0.2 µV of ground and crosses it, where the pull-down device runs at zero drain voltage. A 1 TΩ shunt on every node and gmin of 1e-11 did not remove the stops, in runs of the `vco` bench's decks at tt.

**State.** Not mended in the cell. Each bench keeps the longest step that ran at every corner tried, reruns finer on a stop and counts the CPU seconds of both attempts. The settling run of the `loop` bench stops on its supply node instead, which is fed through 0.1 Ω into 20 pF, a 2 ps time constant (`loop-bench-cost.md`). A cell that holds `enb` off its rail, or a bench supply of a longer time constant, could let 2 ps run everywhere and would roughly halve the CPU of the transistor runs. Neither has been tried.
