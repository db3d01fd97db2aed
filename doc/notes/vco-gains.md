# Oscillator gains against the starting loop values

The plan started the loop from Kc ≈ 1.9 GHz/V and Kf ≈ 0.5 GHz/V (weiqpll architecture, Loop design). The measured gains are higher, because the bands were made about 14% wide at every corner so that the top pair keeps its overlap with margin (Design review of the plan, finding R1), and because the range grew to cover the corner crossings. Kf was set to about a quarter of Kc. The vco bench gives, on the schematic, at band 8 with coarse and fine at 0.35 V:

| corner | f (GHz) | Kc (GHz/V) | Kf (GHz/V) | Kc/f (1/V) | Kf/f (1/V) | Kc, low half / mid | Kc, high half / mid |
|---|---|---|---|---|---|---|---|
| tt | 6.69 | 3.55 | 0.917 | 0.531 | 0.137 | 1.10 | 0.81 |
| slow | 5.36 | 2.89 | 0.754 | 0.539 | 0.141 | 1.08 | 0.84 |
| fast | 8.51 | 4.36 | 1.095 | 0.512 | 0.129 | 1.08 | 0.81 |

Both gains are close to proportional to frequency, so at a given lock frequency the band search picks a different band at each corner and the gain there stays within about 6% of its tt value (Kf ≈ 0.96 GHz/V at 7.0 GHz at tt). Band 8 itself moves −18% and +19% in Kf over the corners. Kc stays within 0.81 to 1.10 of its mid-range value over coarse 0.2 to 0.5 V. The loop values must be redone from these gains.

With the control path and band bank of Oscillator band drift over temperature the vco bench gives, at band 8, Kc of 4.36, 3.76 and 5.14 GHz/V and Kf of 0.868, 0.745 and 1.020 GHz/V at tt, slow and fast. Kf is now about a fifth of Kc, and each half of the coarse range lies within 0.86 to 1.08 of the mid-range gain. The integral pump was lowered with Kc, so Kc·Ii moved by less than the gain did.
