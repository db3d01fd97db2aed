# Whole settling run on transistors

The whole settling run (`make settle-full`: every analog block on transistors, preset band 9 and trim 8 at tt, coarse preset to vmid, 1.5 µs of loop time at a 1 ps step limit) was started once at tt to decide the form of the loop bench. It was stopped unfinished after 79.8 minutes of CPU on one core, run at low priority beside other simulations, so its CPU time is above 30 minutes and the loop bench takes the two-run form. The same netlist in the ten-cycle transistor run of the loop bench takes about 5.4 CPU seconds for each nanosecond of loop time at tt, which puts a whole 1.5 µs settling run near 2.3 hours of CPU.

The stopped run used the detector start of the first settling runs (see the note on the detector state when the pumps turn on), which `bench/settle_full.py` still has. That start affects the first reference cycles, not the CPU time.
