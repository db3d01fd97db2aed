# Bias start-up run of the model bench

The characterisation measures `bias_settle` from a transient in which en rises with the bias cell loaded by both pumps and the loop filter (hold high). The first form of that deck started from an operating point with en low. At fast the operating point failed through gmin and source stepping and then in the transient's operating point ("Transient op failed, timestep too small"), because with en low most nodes of the bias cell and the pumps are held only by off devices. Moving the enable edge from 1 ns to 5 ns on the same operating-point start then stopped the run at tt with "timestep too small" 72 ps after the edge, with the default step limit of 0.2 ns.

The deck now starts from a 1 ns supply ramp with `uic`, as the loop decks do, raises en at 5 ns and limits the step to 20 ps. It runs at tt, slow and fast and gives the same vmid and settling time at tt and slow as the operating-point start (14.9 ns and 25.0 ns).
