# Start and step of the pfdcp bench

The pfdcp bench measures the net charge per reference cycle, which near zero phase error is a difference of two pulses of about 3 fC each. Its first decks started from an operating point and failed at every step limit tried, with a time step too small about 38 ps after the first reference edge. The operating point had settled at the reset loop's balanced point, with the flop outputs, the NAND and every delay node near mid-supply, and holding the flops idle by `.ic` did not help. The decks now start from a 1 ns supply ramp as the model bench's detector deck does, with the loop filter, vmid and the pumps' dummy nodes set to their levels. The charges then settle within six reference cycles, and the bench measures from the seventh.

The step limit sets the accuracy of the charge. At tt with fb 7 ps behind, the proportional pump's charge per cycle came out at 200 aC under a 4 ps limit, 159 aC under 2 ps and 166 aC under 1 ps. A reltol of 1e-4 did not change the 4 ps figure. The bench runs at 2 ps, which keeps the slope of the transfer within 4% of the pump currents from the pulse runs (35.1 µA against 33.9 µA at tt) at 4.4 CPU seconds a reference cycle. At fast the slope is 49.1 µA against 42.7 µA, 15% high, which is not explained yet.
