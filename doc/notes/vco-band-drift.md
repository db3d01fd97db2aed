# Oscillator band drift over temperature

A band is chosen once at calibration, and the loop then holds the frequency with coarse alone, so a band that drifts after calibration uses up coarse range. A die calibrated at one end of the temperature range must hold lock at the other at a fixed supply (R9 of the design review). `PYTHONPATH=. python3 bench/vco_drift.py --process P` measures bands 0, 8 and 15 at coarse 0.2, vmid and 0.5 V over 0.665, 0.70 and 0.735 V and −40, 25 and 125 °C on the schematic (real bias cell, divider and prescaler loads as in the `vco` bench). For every target from 6.5 to 8.0 GHz and every band the search can choose, it finds the coarse voltage at calibration and after the move, between the two ends and between 25 °C and either end.

## Design

The control current has three parts that are balanced against temperature. At a fixed control current the ring runs faster as it warms. Nsupply, in strong inversion with its gate on the supply, falls with temperature. The floor from vbn and the current that Ncoarse takes away both rise. The control path runs at twice the current the ring needs, and the headers copy it six times, which halves the mirror noise that reaches the ring. Ncoarse is wide and short with a 3.4 kΩ degeneration, so the coarse gain is about a quarter above the first design's, and the integral pump current was lowered in the same ratio (cp_int, Nsrc a third of Npd) to keep Kc·Ii. The bank unit is 4.8 fF so that the top band at vmid still reaches 8.0 GHz at slow.

Band 8 against 25 °C at 0.70 V, and the coarse range that holds every case, from `bench/vco_drift.py` on the schematic of each process:

| process | band 8 at 25 °C | −40 °C | 125 °C | coarse over every case | within 0.15 to 0.55 V |
|---|---|---|---|---|---|
| tt | 6.549 GHz | +2.3% | +3.0% | 0.236 to 0.487 V | yes |
| ss | 5.235 GHz | +2.7% | +2.7% | 0.223 to 0.501 V | yes |
| ff | 8.090 GHz | +2.3% | +2.7% | 0.237 to 0.483 V | yes |

Over all three supplies the widest band span between the ends is −1.2% to −3.0%, and the largest move from 25 °C is +3.6% (band 0 at tt, 125 °C). Every process and supply holds within the pumps' compliance. At ss and 0.735 V the highest coarse is 0.501 V, just past the 0.5 V end of the measured gain. The `logic` bench's drift cases use the band 8 figures at 0.70 V with each corner's fitted parameters (row `band_drift_hold`).

## Attempts

| design | band 8 at tt, −40 / 125 °C | holds | other rows |
|---|---|---|---|
| first control current (Nfloor 8 fins, Nsupply 4, Ncoarse 48 at 42 nm, 8.2 kΩ, bank 4.4 fF) | −0.8% / +6.5% | no at every process: calibrated hot, coarse must rise above 0.55 V | met |
| Nfloor 4, Nsupply 5, bank 4.8 fF | not kept | tt and ff only | not run |
| Nfloor 6, Nsupply 5, Ncoarse 96 at 21 nm, 6.8 kΩ, bank 4.8 fF, Ii × 0.83 | +2.3% / +3.0% | yes at every process and supply | jitter 4.14 ps at slow (limit 4.0) |
| the same with the whole control path at twice the current and headers at six copies | +2.3% / +3.0% | yes | every row met |

The figures of the third and fourth designs come from `bench/vco_drift.py` at tt, ss and ff, `signoff sim signoff/weiqpll.toml vco --corner C` and `signoff sim signoff/weiqpll.toml model --corner C` (schematic). With the first design the logic bench's three cases calibrated hot ran coarse to 0.63 to 0.70 V. The second design's figures were not kept, so only its outcome is given. With the fourth design the `loop` bench locks at tt, slow and fast with 5.28, 4.18 and 7.20 mW from the supply (`signoff sim signoff/weiqpll.toml loop --corner C`, schematic, and the same figures in the CI run that the README names).

A band still follows the supply, because Nsupply does: band 8 at tt and 25 °C runs at 6.047 GHz at 0.665 V and 7.011 GHz at 0.735 V. A supply that moves after calibration is not covered by the coarse range, and recalibration on loss of lock (`auto_recal`) covers that case.
