# Operating point of decks with the dividers

A transient of fbdiv at slow whose clock source started low failed in the operating point, after gmin stepping, source stepping and the transient operating point had all failed. The clock buffer turns a low clk into a high clock on every flop. With its clock held high, a TSPC flop connected as a toggle closes a loop through nodes that only leakage holds, and the loop has an odd number of inversions, so there is no clean DC solution. One such flop converges slowly, and the five flops of fbdiv did not converge.

Every dynamic flop has this property, so the cell was not changed. A deck that holds fbdiv or pre must either ramp the supply from zero (a PWL from 0 to vdd over 100 ps, so the operating point is the trivial one and the flops power up in the transient) or set the transient operating point to short steps with `optran 1 1 1 10p 2n 0` in the control block. Both remedies were tried on the failing deck, and fbdiv then divided by 13 at 4.5 GHz.
