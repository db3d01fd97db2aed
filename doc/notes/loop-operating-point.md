# Whole-loop operating point

The first transistor run of the whole loop stopped before its first time step. ngspice's operating point failed through gmin and source stepping, with singular-matrix warnings on the oscillator's dummy tail gates, and then the transient's operating point failed with "timestep too small". The TSPC toggle flops of `fbdiv` and `pre` have no clean DC state while their clock sits high, and the ring oscillator and the CML ring divider have only a metastable one, so the solver has nothing stable to converge to.

The loop bench now starts the whole loop from a 1 ns supply ramp with `uic`, with the ring kicked by an initial condition on two ring nodes and coarse preset by another. Every run of the same deck starts the same way, which the ten-cycle run relies on. The same cause and the same fix apply to the oscillator bench since it was loaded by the real prescaler (its load supply ramps over 100 ps).
