Design review
=============

The plan was reviewed against the specification alone before any circuit was drawn. The faults that could be shown with a concrete case are R1 to R8, and the plan was revised for each. A second reading of the revised plan gave R9 to R13, and a reading of the quadrature bench, the loop comparison and the noise budget against the built design gave R14 to R21. R22 and R23 came from later runs of the benches. R24 to R29 came from cases of the ``logic`` bench that cut a signal or write a register in the middle of the sequence, and R30 from the shorter band search. R31 to R33 came from the ``quad`` bench run with other seeds and the middle of the range, and from a reading of the bias cell against its mismatch, and R34 from the ``quad`` bench run at fixed codes. Their failing figures are from the model at tt's parameters, with the testbench of the repair run on the logic before it (``python3 -m bench.logic --only NAME`` on the logic of ddfa409). Each now has a test that runs in the sign-off, named in the table. The logic cases run in the ``logic`` bench, where the control logic closes its loops around the real-number model with the parameters fitted at each corner, and the loop figures in the ``model`` bench, which fits the model from block simulations at the corner.

Severity is high where the fault loses lock or fails a row at a corner, medium where it erodes a margin, and low where it costs simulation time or a bench's resolution.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Because a binary band bank adds capacitance in equal steps, its frequency steps are unequal. With 5% bands over 5.4 to 9.8 GHz the top step of 5.3 to 5.7% left the top pair with no overlap, and about half the pairs under 25%.
     - high
     - Each band is at least 8% of its frequency wide over coarse 0.2 to 0.5 V, sized for the largest step, which lies at the top.
     - ``vco`` bench at every corner: row ``band_overlap``, with each pair's overlap (``overlap_NN_pct``) and the narrowest band (``width_min_pct``) printed.
   * - R2
     - The range ends did not close with the spreads of the plan. A 9.8 GHz top band at -20% reaches 7.84 GHz at slow, and the divider's slowest trim sat at 3.40 GHz at fast while 3.25 GHz is needed.
     - high
     - Bands span about 5.4 to 10.0 GHz at tt, and the four-bit divider trim spans about 2.45 to 5.1 GHz. The lock window at half amplitude must exceed the largest trim step plus one band width.
     - ``vco`` and ``div`` benches at every corner (rows ``vco_low``, ``vco_high``, ``div_low``, ``div_high``, ``div_gap``), and the crossings run before the corners close.
   * - R3
     - A band search that counted 32 feedback edges resolved 3.1% against a band's half reach of about 2.5%, always stopped on one side of the target, and followed the divider when it free-ran.
     - high
     - The search counts the oscillator through ``pre`` (ck divided by 16) to 0.5% and ends with a fifth step that keeps the nearer of the chosen band and its neighbour.
     - ``logic`` bench: ``cold_tt_26`` to ``cold_fast_32`` (each corner's parameters at every multiplier, band within the search's 0.5% of the nearest), ``cold_midway`` (target half way across the widest band step, either band right) and ``band_fail_fast`` and ``band_fail_slow`` (a target that no band reaches). The ``loop`` bench's oscillator fit picks its band the same way on transistors.
   * - R4
     - Trim calibration looked for the closed-loop feedback count with the oscillator open and up to a band step off, and could not tell a locked code from a free-running neighbour.
     - high
     - A code divides when the ck/16 and clk180/8 counts agree within one. A binary search finds a dividing code, both window edges are found, and the centre is taken.
     - ``logic`` bench: the cold starts, which must end on a code whose measured window holds the target, ``trim_fail_low`` and ``trim_fail_high`` (windows that miss every code) and ``trim_single``, ``trim_off_low`` and ``trim_off_high`` (windows one or five codes wide, away from the default code). The ``div`` bench picks its codes by the same rule at full amplitude.
   * - R5
     - A 16-cycle feedback count declared a loop railed 1.9% off frequency locked, and sampling the count on the reference edge read 15, 16 or 17 in true lock.
     - high
     - The count is sampled on the reference's falling edge. Lock needs four consecutive exact 32-cycle windows and is lost on any window off by one.
     - ``logic`` bench: ``lock_hold`` (20 µs in lock with no drop), ``slip_1pct`` and ``slip_2pct`` (a loop slipping at 1% and 2% never asserts lock) and ``lock_step`` (after a 12% jump of the oscillator lock falls within 1 µs, and ``auto_recal`` finds the band again). The count on the reference's rising edge is the planted fault ``logic_lock_rising_edge``, which the ``logic`` bench catches. The Icarus reset test (row ``logic_reset``) checks every output for X and Z after reset with every input unknown.
   * - R6
     - The starting loop values gave 1.1 to 1.2 dB of peaking at tt, and 1.5 to 2.1 dB at fast with Kc at the top of the coarse range.
     - medium
     - The pump currents follow 1/R of a resistor matched to R_p, so Ip·R_p does not move with the resistor spread, and the coarse path is degenerated to hold Kc within 0.7 to 1.5 times its mid value.
     - ``model`` bench at every corner: rows ``bandwidth_low``, ``bandwidth_high`` and ``peaking`` over coarse at 0.2, 0.35 and 0.5 V and the four multipliers, with each case printed (``bw_mhz_n28_c0p20`` and so on). The proportional pump's current-setting device at twice its fins is the planted fault ``model_prop_pump_double``, which the ``bandwidth_high`` row catches. The ``vco`` bench prints ``kc_ratio_min`` and ``kc_ratio_max``.
   * - R7
     - ck and ckb drove the injected tails directly, so a tail averaged 1.4 to 5.6 times its DC current, stages 1 and 3 sank to 0.42 V common mode, and the trim found at full amplitude was off-centre at -6 dB.
     - high
     - ck and ckb reach the tail gates of stages 1 and 3 through about 30 fF, and all four tail gates are biased from ``vtail`` through about 50 kΩ.
     - ``div`` bench at full and -6 dB amplitude, printing each stage's tail current and output common mode.
   * - R8
     - A whole transistor settling run was estimated at 50 to 90 minutes a corner, and bisection sweeps of the divider and the quadrature bench at 47 and 17 minutes.
     - high
     - The whole run is measured once at tt as a make target. Above 30 minutes the ``loop`` bench takes the two-run form, and the full divider sweeps are make targets.
     - ``make settle-full`` with its recorded CPU time. Each bench prints its CPU seconds, and CI prints its wall time.
   * - R9
     - A band chosen at a cold start keeps only about 1.7% of coarse range for drift. A die that then warms from -40 to 125 °C and sees its supply move by 5% can drift further, run out of coarse range and lose lock, while every row passes because each corner calibrates and runs at one temperature.
     - high
     - The drift of one fixed band over the supply and temperature range is measured (``bench/vco_drift.py``). The coarse range must cover half a band step plus that drift, and a model bench must calibrate at one extreme and lock at the other.
     - ``logic`` bench, row ``band_drift_hold``. At each corner's parameters the loop is calibrated at one temperature and the oscillator is then moved to another at a fixed supply over 40 µs, with the target placed so that the drift pushes coarse further from vmid. The moves are between the two ends of the range both ways, and from room temperature to the end that differs most and back (``drift_tt_cold_to_hot`` to ``drift_fast_hot_to_room``). Lock must hold with coarse inside the pumps' compliance. The drift comes from ``bench/vco_drift.py`` on the schematic of each process (band 8 at 0.70 V). With the first control current (band 8 at tt −0.8% at −40 °C and +6.5% at 125 °C) the three cases calibrated hot failed at every corner, because coarse had to rise to 0.63 to 0.70 V. The control current was rebalanced and the coarse gain raised (vco band drift note), and band 8 now moves +2.3% and +3.0% at tt, and all cases hold.
   * - R10
     - Trim calibration at full amplitude can pick a wrong code when the trim range cuts off one window edge. At slow with mult 32 the centre of the found edges lands 13.6% from 4.0 GHz, outside the half-amplitude window.
     - high
     - When an edge lies beyond the trim range, the code is placed half a known full window from the edge that was found. Codes are chosen at full amplitude and tested at half.
     - ``logic`` bench: ``trim_end_low``, ``trim_end_high`` and ``trim_single_low`` (windows cut off by the end of the trim range, where the lone-edge rule places the code). The ``div`` bench chooses codes at full amplitude and tests them at −6 dB. On transistors trim 0 divides over the whole range at every corner, so the rule from the upper edge sets every code there (R34), and the rule from the lower edge is exercised on the model only.
   * - R11
     - The quadrature bench as planned drives the divider from ideal ck and ckb, and the ck/ckb skew of the oscillator under mismatch (budgeted at 1.0°) does not enter the spacing row.
     - high
     - The quadrature bench must be driven by the transistor oscillator with its seeded mismatch, or apply the worst seeded ck/ckb skew in both directions.
     - ``quad`` bench at every corner, by ``make quad`` (rows ``quad_spacing``, ``duty_low``, ``duty_high`` and ``quad_undivided``). The bias cell and oscillator of each seed, with ``delvtrand`` on every device, are retuned to 6.5 and 8.0 GHz, and one settled period of their ck and ckb is replayed into the same seed's divider, converters, drivers and loads. The ``vco`` bench prints the mismatch-free ck/ckb skew (``skew_ps``).
   * - R12
     - The range rows can pass while the band search fails. Because the controls sit at vmid during the search, a top band that reaches 8.0 GHz only at coarse 0.5 V is never found at slow, and the sequencer stops with ``band_fail``.
     - high
     - The top and bottom bands must reach 8.0 and 6.5 GHz with coarse and fine at vmid at every corner. Cold start must run at all four multipliers.
     - ``vco`` bench at every corner: rows ``vco_vmid_high`` and ``vco_vmid_low`` of the project's configuration, met on the schematic in the ``.ci/run`` of a7a9cea with the top band at vmid at 8.27 GHz (slow) and the bottom band at 6.29 GHz (fast). ``model`` bench at every corner: row ``lock_time``, the worst cold start from reset over the four multipliers. The ``logic`` bench's cold starts run at the four multipliers with each corner's parameters.
   * - R13
     - With ``auto_recal`` clear, a loop 0.1% below its target with its controls at a limit slips one count every 1000 reference cycles. One short window clears lock, four exact windows set it again, and status reads locked about 26 of every 31 windows.
     - medium
     - After a loss of lock, lock is held low and a sticky status bit is set until recalibration or an enable cycle.
     - ``logic`` bench: ``recal_off_slip``, with ``auto_recal`` clear, lets the loop lock, stops both pumps and moves the oscillator 0.1% so that the loop slips. Lock must fall and stay low with ``lost`` set. ``reset_in_search``, ``reset_in_trim`` and ``disable_in_search`` check that a reset or an enable cycle in the middle of calibration clears the status and that the loop then locks again.
   * - R14
     - Under bias and oscillator mismatch a seed's clock moves by −8 to −15% at a fixed band and coarse, and a seeded run started from the nominal band's settled state drifts for nanoseconds after a band change. The quadrature bench then judged dividers that ran off their target or were still settling.
     - high
     - Each seed is retuned on its oscillator to within 0.5% of 6.5 and 8.0 GHz, and its recorded period is replayed at exactly the target into a cold start of the rest of the path, which is measured after it settles. The trim is the code calibrated without mismatch, which is the conservative choice while the seed divides there.
     - ``quad`` bench at every corner, by ``make quad``: ``clock_offset_max_pct`` (every seed within 0.5% or the bench stops), the replay check (``replay_error_mv``, ``replay_skew_fs``), and row ``quad_undivided``. ``make quad-check`` compares two seeds with the whole path on transistors.
   * - R15
     - The trim bank's open plates were pulled to vdd and swung 0.34 to 0.82 V with the outputs, so an off switch saw up to 0.84 V from drain to gate, and its leakage against the pull-up set a plate level that settled over 5.6 ns.
     - medium
     - Each pull-up returns to the output above its capacitor, and an open plate therefore rides at the output's common mode inside the supply.
     - ``div`` and ``quad`` benches at every corner. The drift of the spacing error between two windows 2 ns apart is recorded in the trim plate note.
   * - R16
     - The ten transistor cycles of the ``loop`` bench began 10 to 15 ns after ``en``, while the bias cell's pump reference settles in about 32 ns at slow, so the drift probe and the step saw a moving bias and the drift at slow doubled.
     - high
     - The bias starts from its settled state, the pumps turn on after three measured settling times, and the free-running drift is taken with the pumps off over the same ten cycles.
     - ``loop`` bench at every corner: the bias settling time and vmid, vbn and the pump reference current at the first and tenth edge are printed.
   * - R17
     - ``model_err_pct`` as the largest difference of the two phase records in percent of the step read any loop from 6.4 to 16.6 MHz of bandwidth under 20% against the nominal model.
     - high
     - The agreement compares the correction rates fitted to the two ten-cycle records, which read a proportional gain error at about its actual size (``doc/model.rst``).
     - ``tests/test_loop_bench.py``: the model with its proportional current at 0.7 and 1.4 times must read above 20% against itself, and at 0.9 and 1.1 times below, at each corner's parameters. ``loop`` bench at every corner, row ``model_agreement``.
   * - R18
     - The jitter row was computed at multiplier 28 alone.
     - medium
     - The budget is made at all four multipliers, each at its lock point, and the worst is the row.
     - ``model`` bench at every corner: ``jitter_ps`` with ``jitter_mult`` and ``jitter_m26_ps`` to ``jitter_m32_ps``.
   * - R19
     - The ASAP7 model cards carry no flicker parameters, so the oscillator's flicker corner of about 0.6 MHz rests on the BSIM-CMG defaults.
     - medium
     - The noise budget says so, and the jitter with every flicker coefficient ten times higher is printed beside the row as a sensitivity.
     - ``model`` bench at every corner: ``jitter_flicker10_ps``.
   * - R20
     - The bias cell's noise on vbn, which modulates the oscillator's floor current, was left out of the budget. Once counted it gave 3.57 ps at tt, more than the oscillator's devices, and the total reached 4.46 ps.
     - high
     - The bias core and every copy of it are 1008 nm long (R31), which lowered the vbn share, and the row is met at every corner in the ``.ci/run`` of 4f4af6d (2.81, 3.64 and 2.35 ps at tt, slow and fast). A 2 pF decoupling on vbn removed only a tenth of the share within the sequencer's bias wait, then 0.1 µs, and was taken out. These figures read low: the budget takes vbn's white level at its 100 MHz point, and the long core's gate capacitance puts vbn's pole near 20 to 30 MHz, inside the band. With the spectrum taken as simulated (``model`` bench of 6130f98, schematic characterisation and model) the estimate is 3.73 ps at tt and 3.96 ps at slow (multiplier 30). That budget is not yet in this design.
     - ``model`` bench at every corner: ``jitter_bias_ps`` and row ``jitter``.
   * - R21
     - Kf was measured at coarse = vmid only, while it is 9% higher at 0.2 V. With Kf followed over coarse the largest bandwidth at tt reached 13.36 MHz.
     - medium
     - Kf is measured at coarse 0.2, 0.35 and 0.5 V, and the model follows it. R_p was lowered from 45 to 41 kΩ, which puts the largest bandwidth at 11.9 MHz at tt.
     - ``model`` bench at every corner: rows ``bandwidth_low``, ``bandwidth_high`` and ``peaking``, with ``kf_bNN_cX_ghz_v`` printed.
   * - R22
     - The converter's dummy inverter drove nothing but its wire load, so at a 1.5 ps step its output ran away to 13 V and nearly every replay of the ``quad`` bench stopped and ran again at 1 ps, which put the bench over its CPU budget.
     - low
     - The dummy's output carries 10 fF, about the gate of the driver's second stage that its twin in the driver drives. No spacing moved by more than 0.001° at a fixed step.
     - ``quad`` bench at every corner: ``cpu_seconds`` and ``step_retries``.
   * - R23
     - The oscillator deck that the ``vco``, ``model``, ``pfdcp`` and ``loop`` benches share left the converter outputs with only their wire load and fed the prescaler from p180, so at fast the sweep stopped at 1.5 ps in bands 0 to 3 and ran at 1 ps. ngspice named the bias cell's enable node, but changes to that node did not remove the stops.
     - low
     - Each converter drives its driver into a 20 fF lane load, and the prescaler takes clk180, as in ``analog/weiqpll.sp``. The fast sweep runs at 1.5 ps, and its rows moved by at most 0.014 points of overlap.
     - ``tests/test_vco_bench.py``: every converter drives its driver and lane load. ``vco`` bench at every corner: ``cpu_seconds``.
   * - R24
     - A loop that never locked stayed in state 6 with every status bit clear, even with ``auto_recal`` set. With ``fb`` cut before the first lock, status read state 6 with busy, lock, lost and both fail bits low after 10 µs and no recalibration. ``trim_off_high`` ended the same way.
     - high
     - The first lock after each entry to state 6 has a limit of 512 cycles (``LOCK_LIMIT``). A timeout sets the timeout alarm (alarm bit 0, write one to clear) and recalibrates when ``auto_recal`` is set.
     - ``logic`` bench: ``fb_cut_recal`` (alarm set and at least one recalibration), ``fb_cut_hold`` (``auto_recal`` clear, alarm set, still in state 6 with the pumps on), ``slip_1pct`` and ``slip_2pct`` (alarm set in a slipping loop). ``trim_off_high`` stays a listed miss and now recalibrates on the timeout.
   * - R25
     - With ``auto_recal`` set, ``lost`` was high for two reference cycles before the restart cleared it, so software that polls the status never saw a loss.
     - medium
     - The status bit is kept apart from the detector and stays set until a one is written to status bit 1 or enable is cleared.
     - ``logic`` bench: ``lock_step``, in which lost must still read set after the loop has locked again and must clear on a write of one. Before the repair it failed with lost cleared by the recalibration.
   * - R26
     - The sequencer read ``band_override`` and ``trim_override`` on every cycle, so an override written during the search or the calibration cut it short while the search went on. A band override of 5 written 20 cycles into the search left the band moving after the loop closed, and the loop locked on band 10 at coarse 0.294 V. A trim override written in the calibration moved the trim with the loop closed, and the model's divider left its window 604 times.
     - high
     - Both override bits are taken on the last cycle of the preset, so a later write acts at the next preset.
     - ``logic`` bench: ``override_late_band`` and ``override_late_trim``, in which band and trim must not move once the loop is closed and the loop must lock on the codes that calibration finds.
   * - R27
     - An override cleared on the edge that leaves the preset left the band state waiting for a search that was never started, and the sequencer stayed busy with no lock 10 µs after the write. The trim state had the same hole on the edge that leaves the band state.
     - high
     - The repair of R26 mends it, because the band and trim states wait on the bits taken at the preset.
     - ``logic`` bench: ``override_cleared_band`` and ``override_cleared_trim``, with the write timed on those edges.
   * - R28
     - A ``mult`` written during calibration reached the feedback divider at once, but nothing recalibrated. Changed from 28 to 30 in the trim state, the loop locked on band 9, chosen for 28, with coarse at 0.535 V, outside 0.2 to 0.5 V, and status read locked.
     - high
     - A change of ``mult`` in states 2 to 6 returns the sequencer to the preset.
     - ``logic`` bench: ``mult_in_trim`` and ``mult_in_lock``, in which the sequencer must enter the preset within two cycles of the write and lock on a band and trim chosen for 30.
   * - R29
     - The trim test took a stopped prescaler (no count against no count) for a dividing code. With the band overridden and vdiv and odiv held low, calibration ended on trim 7 without trim_fail and the loop closed.
     - medium
     - A code divides only when both counts reach ``TRIM_WINDOW`` counts, one a reference cycle.
     - ``logic`` bench: ``prescaler_dead``, which must end in state 7 with trim_fail.
   * - R30
     - The last step of the band search keeps the nearer of two bands from two 56-cycle counts taken one after the other. Each count is off by less than one edge, so their difference is off by less than two counts, 2.0% of the frequency at N = 28, while each drift case of R9 places its target 1% nearer one band. The drift cases passed or failed by where their windows happened to fall among the vdiv edges. With the oscillator's first edge 0, 4, 8 and 12 ck cycles late, 6 of the 48 runs picked the farther band, at slow (band 13 for 14) and at fast (band 3 for 4 and band 4 for 3). Lock held and coarse stayed inside the pumps' compliance in all six.
     - medium
     - None yet. A resolution of 1% needs the two counts to share a window edge (a count over both windows less that of the gap between them) and windows of about 64 cycles. Row ``band_drift_hold`` stands in ``signoff/pending``.
     - ``logic`` bench: every drift case at four phases of the prescaler (``drift_tt_cold_to_hot_s00`` to ``drift_fast_hot_to_room_s12``), row ``band_drift_hold``.
   * - R31
     - Every output of the bias cell, vtail included, was copied from a constant-gm core of 4 and 16 fins at 42 nm, whose offsets (about 11 mV for N1, N3 and N4) stood in series with 72 mV across R1. In 100 seeds of the cell alone the divider's tail current spread by 29% (σ) at tt and 46% at fast, with a worst seed 97% low. In the ``quad`` bench at fast the cell's mismatch alone left 8 of 40 runs undivided and 55.6% duty (``make quad-split`` of b3d3fa9).
     - high
     - The core and every copy of it are 1008 nm long with 48, 384 and 72 fins, eight to one, with 118 mV across R1, and the vtail diode is 64 fins at 672 nm. The tail current spreads by 0.97% (σ) at tt and 1.75% at fast in the same 100 seeds, every output stays within 1.9% of its former level, and the cell settles within 36 ns of en at every corner and crossing against the 80 ns bias wait (``doc/notes/bias-core-mismatch.md``).
     - ``quad`` bench at every corner: ``tail_spread_pct`` and ``tail_sigma_pct`` printed, rows ``quad_spacing``, ``duty_low``, ``duty_high`` and ``quad_undivided``.
   * - R32
     - The ``quad`` bench measured its own 20 seeds at 6.5 and 8.0 GHz only. With 20 other seeds and 7.25 GHz added (bench of e2180ba, schematic) it read 4.87° with 6 of 60 runs undivided at tt, and 8.34° with duty up to 57.3% and 14 of 56 undivided at fast, where the middle of the range was worse than both ends (8.34° against 5.38° and 4.33°).
     - medium
     - The bench runs 6.5, 7.25 and 8.0 GHz, each with its own band, coarse and calibrated code, and prints the rms spacing error of each frequency and of all beside the worst. The spacing row is aimed at 2.0° to leave margin for dies that 20 seeds do not show, and 1.5° stands as the stretch row.
     - ``quad`` bench at every corner: ``spacing_err_7250mhz_deg``, ``spacing_rms_deg`` and the rows above; ``QUAD_SEEDS=20-39`` for other seeds outside CI (``doc/notes/quad-bench-stops.md``).
   * - R33
     - The same run stopped on seeds that did not simulate. At fast one recording deck found no operating point even at 1 ps without the converter nodeset, and one retune was not within 0.5% of 6.5 GHz after four runs. At slow one replay failed its check with ckb crossings in the replay that the recording's period did not hold.
     - medium
     - A deck without an operating point starts from the seed's bias cell settled alone, then without an operating point, a failed step reruns at 0.5 ps, a retune that does not land bisects coarse and changes band at a coarse limit, and the replay check takes the recorded crossings round the period and then at each net's mid-swing. A seed still failing after these stops the bench with its name, and a seed that cannot reach its frequency counts in ``quad_unreached``.
     - ``tests/test_quad_bench.py`` (each recovery and its limit), and ``quad`` with ``QUAD_SEEDS=20-39`` at slow and fast on 3f11fb3, where every seed simulated.
   * - R34
     - When both ends of the trim range divided, calibration took the centre code 7. On transistors code 0 divides at every corner, every code divides over the whole range at fast and below 8.0 GHz at tt, and the divider then runs fast against its input, so code 7 lay well below the codes of the smallest spacing error. The ``quad`` bench read 3.04° at fast (seed 15, 6.5 GHz) in the ``.ci/run`` of 350ed12, and 2.24° and 2.10° at worst with codes 12 and 15 in scratch runs.
     - medium
     - Code 15 stands in for the upper edge when both ends divide, and the lone-edge rule places the code ``TRIM_FULL_WIDTH``/2 below it (code 9), with the margin that the rule keeps to a found edge. The ``quad`` bench of cd0a60e reads 1.69, 2.16 and 2.70° at tt, slow and fast (``doc/notes/quad-spacing-attempts.md``, attempt 5).
     - ``logic`` bench: ``trim_every_code`` (every code divides, the code must be 9). ``tests/test_fit.py`` checks ``division.choose`` against the rule written out for every window, and ``tests/test_quad_bench.py`` checks ``division.pick``, which the ``quad`` bench calls, on single windows. ``tests/test_div_bench.py`` checks that ``division.TRIM_FULL_WIDTH`` is the controller's parameter. ``quad`` bench at every corner.
   * - R35
     - At ``ss_cold``, N = 32, a loop closing at an unlucky phase left band 14's residual on fine, and locked after 3.016 µs.
     - high
     - C_int 1.0 pF, 2.364 µs at worst.
     - ``model`` bench, row ``lock_time_sweep`` over 88 closing phases.
