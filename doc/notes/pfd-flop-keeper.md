# Keeper on the flop output node

The first tspc_dff left its output node qn floating while clk is low. The first detector transient, at tt with both inputs low at the start, stopped in the operating point with every node voltage NaN. The detector's reset loop runs from both q outputs through the NAND and the delay chain back into both flops, and with qn held only by leakage the loop had no defined DC state.

A weak feedback inverter from q back to qn was added, which also holds qn through the 2 ns clock-low phases of the detector at 125 °C. At a gate length of 63 nm the keeper slowed the divide-by-2 so much that it divided wrongly at 12 GHz at slow (the output ran at 5.986 GHz rather than 6.000 GHz), and it stretched the detector's minimum up and down pulse from 60 ps to 81 ps at tt. The keeper is now 126 nm long and NP4 has two fins. The flop then divides by 2 correctly up to 18 GHz at slow, and the detector's operating point converges at every corner.
