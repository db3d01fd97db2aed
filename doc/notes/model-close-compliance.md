# Pumps out of compliance at loop closure

The sequencer closes the loop at whatever phase the feedback has after trim calibration, so the first detector pulses can last most of a reference period. In cold starts with the tt parameters (band codes reversed to suit the logic's search, N = 26 to 32, oscillator scaled by 0.97 to 1.03), the fine control rose to the 0.7 V rail in 7 of 12 runs and left the pumps' compliance range (0.076 to 0.609 V at tt) 3 to 23 times in 11 of them. Every excursion ended within 0.13 µs of closure, long before lock was flagged.

The model keeps the full pump current up to the rail, while the circuit's current falls beyond comp_high, so the first 0.1 µs of pull-in is not exact in the model, and the lock time it gives carries that error. Cold starts therefore count compliance excursions before lock is flagged and report them as compliance_errors, and fail on any after it.
