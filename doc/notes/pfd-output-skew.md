# Alignment of the complementary outputs

Each of up, upb, dn and dnb is made from the flop's q by two inverters, or by a pass gate and one inverter, and the pump switches need the two edges of a pair to cross mid-supply within 3 ps. With a pass gate of minimum length and estimated pump loads, upb led up by 2.7 to 3.0 ps at tt, because the pass gate is faster than an inverter. The pass gates were lengthened to 56 nm, which brought every pair within 1.5 ps at tt, slow and fast.

The first pumps hung their 16-fin switch gates directly on the detector outputs. With them as the load, dn and dnb were 3.6 ps apart at slow in the first reference cycle and 1.2 ps apart once the pumps had settled, because the 2-fin output inverters let the changing gate load move the crossing. Three fins still left 2.9 ps in the first cycle, and four fins gave 1.4 ps from the first cycle on. The output inverters keep four fins now that the pumps have their own steering inverters (12 fins on each detector output). With the current pumps in the detector testbench, the worst pair is 0.6 ps apart at tt, 1.3 ps at slow and 0.8 ps at fast, in every reference cycle.
