# Open trim switches in the divider

The first trim bank had only an nmos switch under each capacitor. In a 12 ns transient of div2 with its converters, drivers and 20 fF loads at tt (7 GHz rail-to-rail clock, trim 0, stand-in diode for vtail), every open switch node swung from −0.29 V to +0.17 V at the start and was still reaching −0.15 V after 11 ns. An open switch then conducts backwards on each low swing, so the effective trim capacitance drifted for tens of nanoseconds.

Each switch node now has a pull-up resistor to the supply, 1.6 MΩ at bit 0 down to 200 kΩ at bit 3, so every bit settles with the same 5.6 ns time constant. In a 15 ns free-running transient at trims 0, 5 and 15 the open nodes sit between 0.60 and 0.79 V, and the frequency settles within 0.01% after 3 ns. With all bits on, the pull-ups draw 52 µA in total.
