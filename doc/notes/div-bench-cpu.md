# CPU time of the div bench

The first div bench at tt took 1201 s of CPU for 105 transients, against about 480 s allowed. The clock was a PWL source rebuilt from the recorded oscillator period with 64 points a cycle, and each breakpoint cut the time step, so one 4.5 ns run took 10.4 s against 5.4 s with a smooth source.

The clock is now the first seven harmonics of the recorded period, as sine sources in series (within 1.2 mV of the recording). Each frequency starts its code search from the edges found at the previous one, and each run is 4 ns with 2 ns of settling. The bench then took 446 s of CPU at tt, 458 s at slow and 393 s at fast, for 93, 98 and 69 runs.
