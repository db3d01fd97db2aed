# vmid diode stack current

With a 6-fin NMOS and 12-fin PMOS diode stack (about 15 µA at tt) vmid had an output impedance of 1.6 kΩ at tt and 2.4 kΩ at slow. A hold transient at slow (bias, both pumps disabled, lpf and the real oscillator, coarse starting at 0 V) took 38 ns to bring coarse within 2 mV of vmid, close to the 50 ns allowed. Most of that time was vmid recovering from the charge that Cint took from its decoupling capacitor.

The stack was doubled to 12 and 24 fins. The impedance is now 0.81 kΩ at tt, 1.21 kΩ at slow and 0.51 kΩ at fast, and the same transient settles in 24 ns at slow. The stack draws about 30 µA at tt.
