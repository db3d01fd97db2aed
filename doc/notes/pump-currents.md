# Pump currents

Both pumps are mirrored from ipump of the bias cell. Nset runs at the density of the ipump diode and feeds the PMOS diode Npd, Nsrc copies Npd, and the servo sets the sink to match the source. Ip is set by the fins of Nset (7 in cp_prop, with Nsrc equal to Npd) and Ii by Nset of cp_int (1 fin, with Nsrc at a third of Npd). Ip·R_p follows only the supply, because ipump follows 1/R of a resistor matched to R_p.

The currents were lowered from Ip = 65 µA and Ii = 3.9 µA when the oscillator's measured gains (Oscillator gains against the starting loop values) came out at Kf ≈ 0.96 GHz/V at 7 GHz and Kc ≈ 3.6 GHz/V, about twice the values the loop was started from. Halving Ip holds the crossover Kf·Ip·R_p/N, and Ii of about 2 µA then keeps the zero Kc·Ii/(Kf·Ip·R_p·C_int) where it was. Npd of cp_int was later widened from 10 to 12 fins when the coarse gain rose by about a quarter (Oscillator band drift over temperature). The model bench's characterisation then gives Ii of 1.67 µA at tt, 1.41 µA at slow and 2.07 µA at fast. The results below are from before that change.

## Results

Pulse transients on the schematic, with the real bias cell, detector sources of 20 ps edges behind 1 kΩ and out held by a source. The current is the charge of a 1 ns up or down pulse divided by its width. Mismatch is (up − down) over their mean, worst over out = 0.15, 0.25, 0.35, 0.45 and 0.55 V.

| corner | Ip at 0.35 V (µA) | Ii at 0.35 V (µA) | Ip over 0.15 to 0.55 V (µA) | worst mismatch, cp_prop | worst mismatch, cp_int |
|---|---|---|---|---|---|
| tt | 33.6 | 2.00 | 29.1 to 34.3 | −0.3% | −0.4% |
| slow | 27.3 | 1.67 | 19.4 to 28.6 | −1.9% | −2.3% |
| fast | 42.2 | 2.48 | 39.3 to 42.7 | −0.2% | −0.1% |

Ip·R_p is 6.4% below its tt value at slow and 6.7% above it at fast. At slow the source runs short of headroom at the top of the range, so Ip falls to 19.4 µA at out = 0.55 V, matched by the sink. The fine node sits at vmid in lock, so this only affects large excursions.

The two pumps draw 153 µA from the supply at tt (107 µW), 128 µA at slow (85 µW) and 195 µA at fast (143 µW), with the detector toggling and en high. With en low the current is the same within 1%, because every branch stays biased.
