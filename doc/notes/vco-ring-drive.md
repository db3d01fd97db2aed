# Oscillator ring drive against its node load

The first ring had inverters of 3 fins, latches of 1 fin and 30 fF on each node, with the headers and footers copied from an ideal control current. In a plain ngspice transient at tt it ran at 0.9 to 1.1 GHz, and raising the control current from 100 µA to 600 µA left the frequency unchanged. The inverters, not the starving devices, were setting the delay, since an ASAP7 fin carries only about 43 µA at full gate drive.

The inverters were widened until the starving devices set the delay, and the node load was cut to what the band bank needs. In the final ring the inverters have 288 fins, the latches 90 and the headers 288 at twice minimum length. The device capacitance (about 40 fF a node) now outweighs the explicit capacitors, so the top band carries only 1.5 fF of fixed capacitance besides its loads.
