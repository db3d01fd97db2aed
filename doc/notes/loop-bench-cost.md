# Loop bench cost in CI

**Failure.** A whole `.ci/run` did not finish within CI's 120 minutes. `signoff run` runs the nine bench runs (three benches at three corners) on eight worker threads, so one loop run waited for a `vco` or `div` run to end. Each loop run then took fit, settling run, feedback probe and ten-cycle run one after another. Alone on the machine, the loop bench at fast took 2874 CPU seconds and 47 minutes: fit 188 s, settling run 1487 s (2 µs at a 3 ps step limit), transistor probe and ten-cycle run 1079 s. With every bench running at once, each run is slower, and one loop run started about a quarter of an hour late.

**Cause.** The settling run always went to 2 µs, although the loop at fast had settled after 0.84 µs. The settling run and the transistor runs share only the fit, but they ran in series.

**Fix.** The settling run runs in ngspice's shared library (`pllsim/shared.py`). It stops every 0.1 µs from 0.5 µs on, and it ends at the first stop where the last 40 reference cycles lie within ±10 ps, with one feedback edge each and coarse inside 0.2 to 0.5 V. That is the same test that judged the whole 2 µs run at its end, and 2 µs is still the limit. The settling run and the transistor runs now run side by side, so the loop bench takes two cores. The step limit stays at 3 ps. A 10 ps limit stopped on "timestep too small" at the first feedback edge, at fast and at tt alike. A 5 ps limit had already stopped the run at fast. The kit's models are known to need small steps (tool notes).

Each run now reports its own CPU time, which `wait4` reads for the ngspice process or the thread reads for the library, so figures from runs that ran side by side do not mix.

**Result.** The oscillator's fit and the divider's trim also run side by side now. A whole `.ci/run` on a clean clone then took 2100 s on 8 cores. The loop bench took 2305, 2698 and 2473 CPU seconds at tt, slow and fast, and its settling runs ended at 1.0, 1.6 and 1.1 µs. Every corner locked.
