# Slow slips cannot be set up on the closed loop

The lock detector is tested on loops that slip at 2%, 1% and 0.1% of frequency (R5 and R13 in the design review). The first form of the logic bench set `vco_scale` so that coarse ended at its limit and then adjusted it towards the wanted slip rate. This works at 1% and 2% but not at 0.1%.

With coarse at its rail the proportional path is still a complete type-1 loop. A constant phase error makes the pump's mean current hold fine away from vmid, and fine reaches 0.62 V before the loop lets go. Beyond that point the phase error sweeps the whole cycle and the mean of fine falls back, so the frequency error jumps to a finite value. A sweep of `vco_scale` on the model with the tt parameters (band 9 held by override, 6.95 GHz at vmid, coarse at 0.70 V, 2,000 reference cycles a point) gave:

| vco_scale | 0.8600 | 0.8625 | 0.8650 | 0.8675 | 0.8700 to 0.9050 |
|---|---|---|---|---|---|
| frequency error | −1.70% | −1.35% | −1.00% | −0.60% | 0 (held by fine) |

No steady slip below about 0.6% exists on the closed loop, so R13's case (one count in 1,000 cycles) can only arise once both controls have run out of range. The bench therefore builds its slip cases in two ways:

- `slip_1pct` and `slip_2pct` hold the band by override and bring `vco_scale` in from outside the band's reach by damped secant steps until the closed loop slips at the wanted rate.
- `recal_off_slip` lets the loop lock, turns the model's pumps off so that both controls stay where they locked, and then raises `vco_scale` by 0.1%.
