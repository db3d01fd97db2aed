# Oscillator bench measurement fixes

Two faults of the vco bench itself showed up during its bring-up.

The tail gates of the divider copy were first biased from the bias cell's vtail through 50 kΩ. At some conditions (tt process at 0.735 V, and slow process cold) the first operating point reported a singular matrix at a tail gate. ngspice recovered by gmin stepping and the frequencies were right, but the run check rejects any such log, so the bench failed. The tail gates are now biased from 0.42 V through 50 kΩ, exactly as the divider's input is specified, and the warning is gone at every condition tried.

The skew first paired each ck rise with the nearest ckb fall. When the fall that belonged to the first rise in the window came just before the window opened, the rise was paired with a fall a period away, and the slow run printed a skew of −29 ps. A rise now counts only when its ckb fall lies within a quarter period, and the slow corner gives 1.1 ps.
