# Oscillator noise from the control mirror

The noise budget gives the oscillator, high-passed by the loop, 3.32 ps at tt and 3.58 ps at slow against the 2.5 ps that weiqpll architecture (section Model and noise) allows it, for multiplier 28. The total estimate still meets the specification's 4.0 ps, at 3.45 ps at tt and 3.78 ps at slow, but with little margin at slow. Multiplier 32 is worse, at 3.67 ps at tt and 3.85 ps at slow. These are estimates from simulated sensitivities and device noise (Noise budget, section Accuracy and omissions).

The cause is the oscillator's control mirror. The ring takes its frequency from one control current, which the summing diode `Npd` and the footer diode `Nnd` copy to all three stages at once through `pc` and `nc`. A charge on `pc` moves the edges about 20 times as far as the same charge on a ring node. At tt the five mirror devices (`Npd`, `Nsupply`, `Nnd`, `Nfloor`, `Npm`) give 74% of the free-running oscillator's white noise and 98% of its flicker noise, and the flicker corner lies near 0.6 MHz. The ring devices themselves add little.

The fix belongs to the oscillator. The mirror's noise must fall against its current. Longer and wider mirror devices lower the flicker part, source degeneration of the diodes and their copies lowers both parts, and one mirror stage fewer between the control inputs and the footers removes the noise of `Npm` and `Nnd`. A capacitor on `pc` alone does not help, because a charge on `pc` moves the edges by the same amount whatever the node's capacitance, and a filter between the diode and the header gates would put a pole in the control path. A loop bandwidth nearer the top of the 7 to 13 MHz range would also suppress more of the oscillator's noise.

The control path, mirrors included, is now twice as wide and the headers copy `pc` six times, which halves the mirror noise at the ring for the same frequencies (Oscillator band drift over temperature). The model bench gives the oscillator 2.49 ps at tt, 3.07 ps at slow and 2.12 ps at fast, and the total 2.67, 3.33 and 2.24 ps. The budget of the `model` bench of commit b675ad9 at tt, which takes every multiplier and now counts the bias cell's noise on vbn, finds multiplier 28 the worst, with the oscillator at 2.51 ps and the total at 4.46 ps, and multiplier 32 at 4.29 ps (Oscillator noise from the bias on vbn).
