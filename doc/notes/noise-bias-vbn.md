# Oscillator noise from the bias on vbn

The noise budget now counts the bias cell's noise on `vbn`, which reaches the ring through the floor device `Nfloor`. In the `model` bench of commit b675ad9 at tt (`taskset -c 6 signoff sim build/weiqpll-patience.toml model --corner tt`, the project's configuration with `patience = 3`), this source alone gives 3.57 ps, against 2.51 ps for the oscillator's own devices, and the total estimate is 4.46 ps at multiplier 28 against the specification's 4.0 ps. The other multipliers give 4.36, 4.41 and 4.29 ps. Slow and fast were not run with it. These are estimates from simulated sensitivities and device noise (Noise budget).

The cause is the gain from vbn. `Nfloor` is a copy of the vbn diode `Nbn2` at three times its fins, so the noise of the constant-gm core and of the vbn branch (`Nbn1`, `Nbn2`) is copied three times into the control current. `.noise` gives 25 nV/√Hz on vbn at 1 MHz, flat up to the pole that its 100 fF and the diode set well above the loop bandwidth, and the oscillator's gain from vbn is 14.7 GHz/V, about 17 times its fine gain. The loop suppresses this noise only below its bandwidth of about 10 MHz, as it does the oscillator's own.

The fix belongs to the bias cell and the oscillator. vbn carries only a DC level, so a low-pass between the bias cell's output and the gate of `Nfloor`, with its corner well below 1 MHz, would remove most of this share. A floor current taken from a source of lower noise, or a smaller share of the control current in the floor, would also help. None of these has been made or simulated yet.
