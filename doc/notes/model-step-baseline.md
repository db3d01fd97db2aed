# Closed-loop step against its baseline

The closed-loop scenario starts in lock with coarse preset and fine at vmid. With the tt parameters the pump currents differ by 2%, so the true lock point has fine a few tenths of a millivolt off vmid and a static phase offset of about 0.2 ps, and after 1 µs the phase error was still drifting from 1.1 ps towards it. Measured against the mean error just before the step, the 5 ps and 10 ps steps gave 10.99 and 10.89 MHz, 0.50 and 0.45 dB, and the responses ended at 0.986 and 0.993 of the step.

The scenario is now also run without a step, and that run's errors are subtracted edge by edge from the stepped run's. The two steps then agree within 0.3% in bandwidth and 0.001 dB in peaking, and their normalised responses within 0.07%.
