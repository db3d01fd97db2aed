Control logic
=============

The control logic starts the loop from cold, picks the oscillator band and the divider trim, closes the loop and watches it for lock. It is synthesisable SystemVerilog in ``logic/``, one module a file, with ``weiqpll_ctrl`` at the top. Everything except three small counters runs on the buffered reference (``ref_clk``, 250 MHz). The counters run on the prescaler outputs ``vdiv`` (ck/16) and ``odiv`` (clk180/8) and on the feedback divider output ``fb``, and their counts are read into the reference domain in Gray code.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Module
     - Function
   * - ``weiqpll_ctrl``
     - Top level, reset synchroniser, registers and read multiplexer
   * - ``weiqpll_sequencer``
     - State machine and the ``en``, ``hold`` and ``pump`` outputs
   * - ``weiqpll_band_search``
     - Successive-approximation band search with the nearer-neighbour step
   * - ``weiqpll_trim_cal``
     - Trim search, window edges and the choice of code
   * - ``weiqpll_meter``
     - Count windows on vdiv and odiv, shared by the band search and the trim calibration
   * - ``weiqpll_lock_detect``
     - Feedback count on the falling edge, lock and loss of lock
   * - ``weiqpll_gray_counter``
     - Free-running Gray counter in a foreign clock domain
   * - ``weiqpll_gray_sync``
     - Two-flop synchroniser of a Gray count into the reference domain

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 68

   * - Port
     - Dir
     - Width
     - Function
   * - ref_clk
     - in
     - 1
     - Buffered 250 MHz reference, the clock of the logic
   * - rst_n
     - in
     - 1
     - Asynchronous reset, active low. It is asserted asynchronously and released on the second ``ref_clk`` edge.
   * - vdiv
     - in
     - 1
     - ck/16 from the prescaler, 406 to 500 MHz in lock and up to about 810 MHz during the band search
   * - odiv
     - in
     - 1
     - clk180/8 from the prescaler. It runs at the rate of vdiv while the divider divides.
   * - fb
     - in
     - 1
     - Feedback divider output, 250 MHz in lock
   * - reg_we
     - in
     - 1
     - Register write strobe, sampled on ``ref_clk``
   * - reg_addr
     - in
     - 3
     - Register address
   * - reg_wdata
     - in
     - 8
     - Write data
   * - reg_rdata
     - out
     - 8
     - Read data, combinational from ``reg_addr``. Unused addresses read zero.
   * - en
     - out
     - 1
     - Bias enable
   * - hold
     - out
     - 1
     - Ties fine and coarse to vmid. It is high except while the loop is closed.
   * - pump
     - out
     - 1
     - Enables both charge pumps
   * - band
     - out
     - 4
     - Oscillator band. A higher code is a higher frequency, because a set bit removes its bank capacitors.
   * - trim
     - out
     - 4
     - Divider trim. A higher code is a lower self-oscillation.
   * - m0, m1
     - out
     - 1 each
     - Feedback divide select, equal to ``mult`` (``{m1, m0}`` = 0 to 3 for N = 26, 28, 30, 32)
   * - lock
     - out
     - 1
     - Lock status

All outputs except ``reg_rdata`` come from flops.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 50 20

   * - Addr
     - Name
     - Access
     - Fields
     - Reset
   * - 0
     - ctrl
     - RW
     - [0] enable, [1] auto_recal, [3:2] mult (0 to 3 for N = 26, 28, 30, 32)
     - 0x06
   * - 1
     - band_ovr
     - RW
     - [3:0] band, [4] override
     - 0x08
   * - 2
     - trim_ovr
     - RW
     - [3:0] trim, [4] override
     - 0x08
   * - 3
     - status
     - RO, W1C
     - [0] lock, [1] lost, [2] band_fail, [3] trim_fail, [4] busy, [7:5] state. Writing one to bit 1 clears lost.
     - 0x00
   * - 4
     - result
     - RO
     - [3:0] band, [7:4] trim, the codes on the outputs
     - 0x88
   * - 5
     - recal
     - RO
     - Number of recalibrations after a loss of lock or a lock timeout since enable was last set, saturating at 255
     - 0x00
   * - 6
     - alarm
     - RO, W1C
     - [0] timeout, set when lock is not declared within ``LOCK_LIMIT`` cycles of entering state 6. Writing one to bit 0 clears it.
     - 0x00

Bits above those listed read zero and are not stored. The band and trim codes of ``band_ovr`` and ``trim_ovr`` are loaded at every preset, and both override bits are taken on the last cycle of the preset. A write to either register during the search or the calibration therefore acts at the next preset and never cuts a step short. A change of ``mult`` reaches m0 and m1 at once and, in states 2 to 6, returns the sequencer to the preset, so the band and trim are found again for the new multiplier. The preset and the bias do not count as recalibrations.

The status bits clear as follows.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Bit
     - Set
     - Cleared
   * - lock
     - Four exact windows in state 6
     - First window that misses, or leaving state 6
   * - lost
     - A window misses after lock was declared
     - A write of one to status bit 1, or clearing enable. While the detector still holds its loss (auto_recal clear), the bit reads set.
   * - band_fail, trim_fail
     - The search or the calibration fails
     - Clearing enable
   * - timeout
     - No lock within ``LOCK_LIMIT`` cycles of entering state 6
     - A write of one to alarm bit 0, or clearing enable

A recalibration does not clear ``lost``, so software that polls the status sees every loss even when auto_recal has already locked the loop again. ``busy`` is high from the bias step to the end of the settle step.

Sequence
--------

A cold start is a release of ``rst_n`` followed by a write of ctrl with enable set. Clearing enable returns the sequencer to idle from any state within one cycle, with the bias off, hold high and the pumps off.

.. list-table::
   :header-rows: 1
   :widths: 7 10 6 6 6 45 20

   * - State
     - Name
     - en
     - hold
     - pump
     - Action and exit
     - Time
   * - 0
     - idle
     - 0
     - 1
     - 0
     - Waits for enable
     - 
   * - 1
     - bias
     - 1
     - 1
     - 0
     - Waits for the bias to settle
     - 20 cycles, 0.08 µs
   * - 2
     - preset
     - 1
     - 1
     - 0
     - Loads band and trim from band_ovr and trim_ovr
     - 4 cycles
   * - 3
     - band
     - 1
     - 1
     - 0
     - Band search, skipped when band_ovr[4] is set. A miss ends in state 7 with band_fail.
     - 161 cycles, 0.64 µs, or 102 cycles when the neighbour needs no count, and 59 cycles for each extra band of the walk
   * - 4
     - trim
     - 1
     - 1
     - 0
     - Trim calibration, skipped when trim_ovr[4] is set. No dividing code ends in state 7 with trim_fail.
     - 21 cycles a code, 2 codes when codes 0 and 15 divide, at most 9 codes and 0.76 µs
   * - 5
     - settle
     - 1
     - 0
     - 0, then 1
     - Opens the hold switches, turns the pumps on two cycles later, and waits for the loop to settle
     - 250 cycles, 1.0 µs
   * - 6
     - detect
     - 1
     - 0
     - 1
     - Lock detection. A loss of lock, or no lock within ``LOCK_LIMIT`` cycles, returns to state 2 when auto_recal is set. Otherwise a loss leaves lock low with lost set, and a timeout sets the timeout alarm while detection goes on.
     - lock after 128 cycles, 0.51 µs, time limit 512 cycles, 2.05 µs
   * - 7
     - fail
     - 1
     - 1
     - 0
     - End state after band_fail or trim_fail, left only by clearing enable
     - 

Every wait is bounded by a count. The first lock after each entry to state 6 is bounded by ``LOCK_LIMIT``, four times the shortest lock time, so a loop that never locks (a cut feedback line, or a trim that does not divide at the target) sets the timeout alarm and, with auto_recal set, calibrates again. Once lock has been declared, detection is a monitoring state without a time limit. The times above follow from the default parameters. From enable to the closing of the loop they add up to 0.92 µs when codes 0 and 15 both divide, to at most 1.26 µs when the divider's window runs past one end of the trim range, and to at most 1.51 µs when both of its edges lie inside the range. Each band of the walk adds 0.24 µs, and a neighbour that needs no count saves as much. The plan's budget for the bias, the search and the calibration is 1.3 µs, which is met unless the window lies inside the range or the search walks. The bias wait is three settling times of the bias cell at the slowest corner or crossing (25.0 ns at slow), with one cycle to spare.

Band search
-----------

The search runs with hold high, so both controls sit at vmid and the oscillator runs at the frequency of its band alone. It counts vdiv over a window of W reference cycles and compares the count with the target W·N/16, which is a whole number for every multiplier when W is a multiple of 8.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - N
     - 26
     - 28
     - 30
     - 32
   * - Target, 8 cycles
     - 13
     - 14
     - 15
     - 16
   * - Target, 16 cycles
     - 26
     - 28
     - 30
     - 32
   * - Target, 56 cycles
     - 91
     - 98
     - 105
     - 112
   * - One count, 56 cycles
     - 1.1%
     - 1.0%
     - 0.95%
     - 0.89%

Four successive-approximation steps set bits 3 to 0 of the band. A count at or below the target keeps the bit, because a higher code is a higher frequency. The window lengthens as the step narrows. Bits 3 and 2 use 8 cycles and bit 1 uses 16 cycles. Because a count is off by less than one edge and the target is a whole number, a band at or below the target never counts above it. A wrong decision there happens only when the tested band lies less than one count (6 to 8% over 8 cycles, 3 to 4% over 16) above the target and its count equals the target. The final band then stays next to the target. Bit 0 uses the 56-cycle window. A fifth step then counts the neighbour of the last band on the side its count points to, again over 56 cycles, and keeps the band whose count is nearer the target (R3 of the design review).

When the band kept by bits 3 to 1 rests on a count equal to its target, the bit 0 step counts that band itself instead of the next one up, because it may lie just above the target. The fifth step then counts its neighbour on the side that the long count points to, so a band just above the target costs no walk.

The neighbour of the bit 0 step has always been counted in an earlier step, and in half of the cases it is the band of bit 1. Its 16-cycle count then stands in for the fifth step when it puts that neighbour farther from the target than the band of bit 0 for any error under one edge in each window, that is when (d16 − 1)·56 > (d56 + 1)·16 for the distances d16 and d56 of the two counts from their targets. The search then keeps the band of bit 0 without a fifth count. The two long counts of the last step are taken apart, so the difference of their distances from the target is exact to within two counts, and two bands whose distances differ by less than that (2% at N = 28) can be picked either way. If both counts lie on the same side of the target, an earlier decision was wrong, and the search walks on to the next band in that direction, at most ``BAND_WALK`` bands in all, before it keeps the nearer of the last two. A band with a neighbour beyond the target is never a failure, because the coarse range covers half a band step. Only when the kept band is an end band (0 or 15) and misses the target on the far side by more than ``BAND_TOLERANCE`` counts of the long window does the sequencer stop with band_fail.

Trim calibration
----------------

The calibration runs with hold high on the band just chosen. A trim code divides when the vdiv and odiv counts over a 16-cycle window differ by at most one and both reach ``TRIM_WINDOW`` counts, one a reference cycle (R4, R29). The minimum lies well below the 26 counts of the slowest target and keeps a stopped prescaler (no count against no count) from passing as a dividing code. Otherwise odiv above vdiv means that the divider runs fast and needs a higher code. The first code tried is 0. If it does not divide, a binary search over codes 1 to 15, steered by that sign, finds a dividing code. Two more binary searches then find the last dividing code on each side of it. Each of them tries the end of the range first, because the divider's window often runs past one end, and codes that have failed bound each search, so no code is tried twice. When codes 0 and 15 both divide, the code is found after two trials. A search also ends once the code no longer depends on the edge that is still open, which happens when code 0 divides and the upper edge is known to lie at code ``TRIM_FULL_WIDTH``/2 or below, or in the mirror case at the top.

When both edges lie inside the range, the code is the centre of the two, rounded down. When code 0 or code 15 still divides, that edge lies beyond the range, and the code is placed ``TRIM_FULL_WIDTH``/2 codes from the edge that was found and clipped to the range (R10). When both do, code 15 stands in for the upper edge, the one that moves with the corner and the frequency on transistors, and the code is 9 (R34). The default full width of 12 codes must be replaced by the width measured on the divider once a window with both edges inside the range is known. If the first search runs out of codes, the sequencer stops with trim_fail.

Lock detection
--------------

The feedback counter is read on the falling edge of the reference. In lock the feedback edge lands on the rising edge, so the falling edge is 2 ns from any change of the count and every read is exact (R5). The detector compares reads 32 reference cycles apart. Lock is declared after four consecutive windows of exactly 32 feedback edges, counted from the entry to state 6, and is lost on the first window that differs by one or more. After a loss, the detector holds lock low until a recalibration starts or enable is cleared (R13). With auto_recal clear, the loop is therefore not declared locked again by the detector alone. The status bit lost is kept apart from the detector and stays set until it is cleared (R25).

Clock-domain crossing
---------------------

The vdiv, odiv and fb counters are free-running Gray counters with a registered Gray output. They are never cleared, stopped or enabled, so no control crosses into their domains. The logic takes the difference of two reads, and the start value does not matter. Each counter is reset by ``rst_n`` and starts two of its clock edges after the release, so that no counter flop changes on the edge at which its reset is released.

Each Gray count is read through two flops on ``ref_clk`` (on its falling edge for fb) and turned into binary in the reference domain. Because only one bit changes on each count, a read that coincides with a change gives either the old or the new count. The crossing holds only if the skew between the bits of one Gray bus is below one period of its source clock (about 1.2 ns at the fastest vdiv), which the synthesis constraints must set as a maximum delay on these paths. The falling-edge flops of the fb synchroniser hand their value to the rising-edge logic in half a reference period (2 ns).

Parameters
----------

The parameters of ``weiqpll_ctrl`` are counts of reference cycles unless stated.

.. list-table::
   :header-rows: 1
   :widths: 26 10 64

   * - Parameter
     - Default
     - Function
   * - BIAS_CYCLES
     - 20
     - Bias wait, at least three settling times of the bias cell at every corner and crossing
   * - PRESET_CYCLES
     - 4
     - Preset wait, for the hold switches to pull coarse to vmid after a loss of lock
   * - BAND_SETTLE, TRIM_SETTLE
     - 1, 3
     - Cycles from a code change to the start of its window, as seen at the prescaler outputs
   * - BAND_SHORT, BAND_MIDDLE, BAND_LONG
     - 8, 16, 56
     - Windows of bits 3 and 2, of bit 1, and of bit 0 and the neighbour step, multiples of 8
   * - BAND_TOLERANCE
     - 3
     - Largest miss of an end band beyond the target, in counts of the long window
   * - BAND_WALK
     - 2
     - Most bands counted after the successive-approximation steps
   * - TRIM_WINDOW
     - 16
     - Trim window
   * - TRIM_FULL_WIDTH
     - 12
     - Full dividing window, in codes, for the lone-edge rule
   * - CLOSE_CYCLES
     - 2
     - Delay from hold low to pump high
   * - SETTLE_CYCLES
     - 250
     - Settle wait before detection
   * - LOCK_WINDOW, LOCK_WINDOWS
     - 32, 4
     - Detection window (a power of 2) and the exact windows needed for lock
   * - LOCK_LIMIT
     - 512
     - Time limit for the first lock after each entry to state 6
   * - COUNT_BITS, FB_BITS
     - 10, 8
     - Counter widths

Verification
------------

``pllsim/logic_rtl.py`` holds the first two checks and ``logic/tb/`` the two testbenches. ``tests/test_logic_rtl.py`` runs all four with known-answer cases.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - What it does
   * - ``reset_test``
     - Compiles ``logic/tb/reset_tb.sv`` with Icarus (``iverilog -g2012``). The testbench holds every input at X, asserts reset first with ``ref_clk`` at X and then with it running, reads every address, releases reset with writes held off, and prints ``reset_unknowns`` as the number of output bits that were ever X or Z. On this revision it reads 0.
   * - ``synth_check``
     - Synthesises the RTL with yosys (``read_slang``, ``synth -flatten``) and counts cells, flops and latches. On this revision the generic netlist has 2289 cells, 321 of them flops, and no latch.
   * - ``lock_detect_tb``
     - Feedback edges on the reference's rising edge with 1 ps of seeded jitter. Lock comes after four windows and holds for 40, one missing edge or one extra edge loses it for good, and a clear re-arms it. With the feedback edge on the falling edge instead, the same testbench fails.
   * - ``gray_sync_tb``
     - Counts through the crossing at 1243.7, 2461.3 and 3998.7 ps against the reference, each window within one count of the clock ratio, and checks that every Gray step changes one bit.

The RTL is lint-clean under ``verilator --lint-only -Wall``. The self-checking bench around the model is ``logic/tb/logic_tb.sv`` with ``bench/logic.py`` (the ``logic`` bench of the sign-off). It builds the logic and the model into one Verilator binary and runs every case with the parameters that the ``model`` bench fitted at tt, slow and fast, kept in ``tests/cases/params_*.txt``. Each case prints a verdict, and an assertion of the model outside its measured range fails the case. The bench prints ``failures`` over the logic's cases and, apart from them, ``drift_failures`` over the 48 temperature drift cases (twelve moves, each with the oscillator's first edge 0, 4, 8 and 12 ck cycles late, which places the vdiv edges at four phases a quarter period apart), because those judge the oscillator's coarse range rather than the logic (row ``band_drift_hold``). A case that fails and cannot be mended in the logic is listed with its reason in ``tests/cases/logic_misses.txt``, which holds ``trim_off_high`` on this revision. The design review names the cases that test each of its faults.

The planted fault ``tests/faults/logic_lock_rising_edge.patch`` moves the feedback read to the rising edge.

Stock flow
----------

``flow/run.sh`` takes the RTL in ``logic/`` as it stands through the stock OpenROAD-flow-scripts flow for asap7 (``make finish`` with ``flow/config.mk`` and ``flow/constraint.sdc``), from synthesis to a routed and filled block. It runs in ``build/flow`` by default, or in the folder given as its argument, and writes nothing into the repository or the flow's installation. ``make lvs`` fails as installed and is not run. The ``flow`` bench (``signoff sim signoff/weiqpll.toml flow --corner tt``) runs the script, reads the flow's reports and prints the worst of the two corners for rows ``flow_violations``, ``flow_setup`` and ``flow_hold``.

Synthesis maps to the kit's slow library (SS, 0.63 V, 100 °C). Placement, the clock tree, timing repair and the final report use two corners, ``slow`` with that library and ``fast`` with the FF library (0.77 V, 25 °C), which are the conditions at which the kit's Liberty files are given. Hold is repaired to a margin of 15 ps. Every delay carries a 5% derate (0.95 early, 1.05 late). The final timing reads the parasitics that OpenRCX extracts from the routed block.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Constraint
     - Value
   * - ``ref_clk``
     - 4000 ps
   * - ``vdiv``, ``odiv``
     - 1170 ps, the top of the oscillator's range (13.64 GHz at fast) divided by 16
   * - ``fb``
     - 1900 ps, the same top divided by 26
   * - Gray buses to their first synchroniser stage
     - Maximum delay of one source period (1170 ps from vdiv and odiv, 1900 ps from fb), clock latency left out, no hold check across the crossing
   * - Register inputs and all outputs
     - 800 ps on ``ref_clk``
   * - ``rst_n``
     - False path, because each domain releases reset through a separate pipe

The die is 30 µm square with the core 1.08 µm inside its edge, at a placement density of 0.55.

After the corner report the flow runs ``check_setup`` for register clock pins with no clock, endpoints that no constraint reaches, combinational loops, unconnected generated clocks and clock pins with more than one clock, into ``6_checks.rpt``. The bench fails on any finding, because a clock left out of the SDC has no slack to report and the rows would then pass on the paths that remain. ``rst_n`` has no input delay, by its false path, and that check is not asked for. With the ``odiv`` clock deleted from the routed block's constraints, ``check_setup`` listed 21 unclocked register pins and 30 unconstrained endpoints, which is the case ``tests/cases/flow_checks_unclocked.rpt``.

The figures below come from the ``flow`` bench in the ``.ci/run`` of b3d3fa9, on the extracted layout of the stock flow, in 501 CPU seconds. Its ``check_setup`` found nothing.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - slow
     - fast
     - Row
   * - Setup slack (ns)
     - 0.480
     - 0.848
     - ``flow_setup``, at least 0
   * - Hold slack (ns)
     - 0.051
     - 0.021
     - ``flow_hold``, at least 0
   * - Detailed-route violations
     - 0
     -
     - ``flow_violations``, at most 0

The worst setup path ends at bit 8 of the vdiv counter's Gray register at slow, and the worst hold path at the odiv synchroniser at fast. The block holds 321 flops, 1722 other logic cells, 453 inverters, 81 repair buffers and 59 clock buffers and inverters, 373 µm² in all with taps and ties, at 48% of the core, by the flow's final report in the same run.

``doc/plots/logic_layout.png`` shows the routed block of that run, with metal 1 to 7. ``$PYTHON_EXE flow/plot.py [FLOW_FOLDER [PNG]]`` draws it from the flow's ``6_final.gds``.

The planted fault ``tests/faults/flow_vdiv_period_ns.patch`` writes the vdiv period in nanoseconds. In the faults check of the ``.ci/run`` of b3d3fa9 the bench printed a setup slack of −0.658 ns at slow and −0.299 ns at fast with it, in 522 CPU seconds, and ``flow_setup`` failed as the fault requires.
