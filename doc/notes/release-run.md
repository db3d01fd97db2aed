# Release run

`signoff run signoff/weiqpll.toml --release` ran once, outside CI, on a clean clone of 67b4505 with an empty HOME on 8 cores (shared with other simulations for part of the run). It ended `SIGNOFF FAIL` with exit code 1 after 3294 s of wall time. A release admits no open item, so the six rows of `signoff/pending` that fail count as failures here, where `make test` reports them as open. Every other row passed, the lock matched, and the four planted faults were caught.

Every figure of the run is the same as in the `.ci/run` of a7a9cea, to the digits printed, and the analog design of 67b4505 is that of a7a9cea. The divider report, the datasheet and the style pass came after 67b4505 and change no circuit or bench figure.

What it printed, unchanged (long lines run on):

    signoff 1.6c: weiqpll (models, asap7); logs in build/signoff/weiqpll
    N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: the blocks are analog and mixed-signal subcircuits with no timing library, and the specification's rows judge them through the project's own benches
    N/A   logic        no Liberty is given, and [[spec]] rows judge the model: the blocks are analog and mixed-signal subcircuits with no timing library, and the specification's rows judge them through the project's own benches
    N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: the blocks are analog and mixed-signal subcircuits with no timing library, and the specification's rows judge them through the project's own benches
    N/A   reference    no Liberty is given, and [[spec]] rows judge the model: the blocks are analog and mixed-signal subcircuits with no timing library, and the specification's rows judge them through the project's own benches
    N/A   rebuilt      no [[rebuilt]] view is listed
    PASS  lock         2 of 2 items passed, 0 s
    FAIL  spec         24 of 30 items passed, 2344 s
            fail quad_spacing: 5.14681 deg (at most 3) at fast; 3 values from 2.5176 to 5.1468, 1 outside [open: 5.15 deg at fast (seed 13, clk270 to clk0, 8.0 GHz; seed 2 at 6.5 GHz reads 5.14) and 2.60 deg at tt (seed 13, 6.5 GHz) in the quad bench of a80ee43 (schematic), and 5.15, 2.60 and 2.52 deg at fast, tt and slow in the .ci/runs of b0cc50a and 1062e49. Three attempts are recorded in doc/notes/quad-spacing-attempts.md: the resized tails, converters and drivers (kept), 84 nm converter inputs (reverted), and a higher calibration code where every code divides, which lowered the fast duty but left no code under 4.5 deg at fast (not kept)]
            fail duty_high: 56.0117 % (at most 53) at fast; 3 values from 50.68 to 56.012, 1 outside [open: 56.01% at fast (clk270, 6.5 GHz, code 7) in the quad bench of a80ee43; code 15 would bring it to about 52.2% but raises the spacing error at fast (doc/notes/quad-spacing-attempts.md, attempt 3); 50.89% at tt; with mismatch on the bias cell alone the fast duty reaches 55.6% (make quad-split at fast on b3d3fa9)]
            fail jitter: 4.81291 ps (at most 4) at tt; 3 values from 3.9719 to 4.8129, 2 outside [open: 4.81 ps at tt (multiplier 32) and 4.60 ps at slow (multiplier 28) in the model bench of the .ci/runs of 1062e49 and b3d3fa9, an estimate from simulated sensitivities and device noise; fast meets it at 3.97 ps (multiplier 30). The bias cell's noise on vbn into the oscillator's floor current is the largest share (3.76 ps at tt against 2.85 ps from the oscillator's own devices in the same run). A 2 pF vbn decoupling removed only a tenth of that share and was taken out (doc/notes/noise-bias-vbn.md); a quieter vbn that settles within the sequencer's bias wait, 0.08 us since the shorter cold start (0.1 us when the 2 pF was tried), is not designed yet]
            fail model_agreement: 24.316 % (at most 20) at tt; 3 values from 23.124 to 24.316, 3 outside [open: 24.3% at tt, 23.3% at slow and 23.1% at fast in the loop bench of the .ci/runs of 1062e49 and b3d3fa9 (the difference of the correction rates fitted to the two ten-cycle records, bias preset settled, pumps-off drift over the same ten cycles). The transistors' first corrections and fine step are about 1.2 times the model's, which points at the charge of short pump pulses beyond ip times width; not simulated]
            fail band_drift_hold: 6 (at most 0) at tt [open: 6 of 48 drift cases (twelve moves at four phases of the prescaler's edges) pick the farther of the two bands that straddle the target in the logic bench on the logic of 2217229 (model, tests/cases parameters), and the same 6 in the .ci/run of b3d3fa9: band 13 for 14 at slow (hot to cold, room to cold) and band 3 for 4 and 4 for 3 at fast. Lock holds and coarse stays within 0.30 to 0.43 V in all six. The search's last step compares two 56-cycle counts taken apart, off by up to two counts (2% at N 28) against the 1% by which each case places its target nearer one band; a 1% resolution needs counts that share a window edge, not designed yet (design review R30, doc/notes/cold-start.md)]
            fail quad_undivided: 8 (at most 0) at fast; 3 values from 0 to 8, 2 outside [open: 3 runs at tt (seeds 16 and 19) and 8 at fast (seeds 12, 16, 18 and 19 at both ends) do not divide at the code calibrated without mismatch in the quad bench of a80ee43; at fast those four seeds divided at none of codes 7 to 15 in replays of their own recordings, so their windows are closed rather than misplaced; make quad-split at fast on b3d3fa9 gives all eight with mismatch on the bias cell alone (doc/notes/quad-spacing-attempts.md, Split at fast)]
            note: vco, bias, div2, c2c, drv and 1 more: simulated from the SPICE netlist, with no layout extracted
            note: div2, c2c, drv, bias, vco: simulated from the SPICE netlist, with no layout extracted
            note: bias, tspc_dff, vco, div2, c2c and 1 more: simulated from the SPICE netlist, with no layout extracted
            note: stretch row quad_spacing_stretch, missed on the schematic: 5.14681 deg (at most 1.5) at fast; 3 values from 2.5176 to 5.1468, 3 outside
            note: bias, tspc_dff, cp_prop, cp_int, lpf and 4 more: simulated from the SPICE netlist, with no layout extracted
            note: stretch row spur, met on the schematic: -71.448 dBc (at most -35) at fast; 3 values from -78.54 to -71.448
            note: lock_typical: the first closed loop on transistors is held at the typical corner alone
            note: power: the specification states power at the typical corner
            note: logic_bench: the logic bench runs on the model and no corner bears on it
            note: logic_reset: the reset test runs in Icarus and no corner bears on it
            note: flow_violations: the flow script times its own slow and fast corners
            note: flow_setup: the flow script times its own slow and fast corners
            note: flow_hold: the flow script times its own slow and fast corners
            note: band_drift_hold: the drift cases run on the model with each corner's fitted parameters, so no process corner bears on them
            note: commands that simulate no corner: logic (the logic runs in Verilator and Icarus around the model, whose parameters come from tests/cases, so no process corner bears on it), flow (the flow script runs the logic through the stock flow and times its own slow and fast library corners)
            note: the project's own commands, whose figures are taken as printed: vco, div, quad, model, pfdcp, loop, logic, flow
    N/A   goals        no [[goal]] has a bound
    PASS  faults       4 of 4 items passed, 949 s
    SIGNOFF FAIL weiqpll (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
    rc=1 wall=3294 s
