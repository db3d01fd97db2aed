weiqpll datasheet
=================

weiqpll is the four-phase forwarded clock of a die-to-die link transmitter. A dual-path charge-pump PLL locks a three-stage current-starved ring oscillator at 6.5 to 8.0 GHz to a 250 MHz reference, and a tail-injected CML ring divider with no cross-coupled pair halves it into four phases at 3.25 to 4.0 GHz (0°, 90°, 180° and 270°). Each phase is converted to CMOS levels and drives a 20 fF lane load. The oscillator has 16 bands, and a four-bit trim moves the divider's self-oscillation to follow the band. The control logic, clocked by the reference, enables the bias, searches the band, calibrates the trim, closes the loop and reports lock. The circuits are hand-written SPICE for ngspice on the ASAP7 predictive FinFET models (nmos_lvt, pmos_lvt) at 0.7 V, with ideal resistors and capacitors scaled by each corner's spread and 0.15 fF of wire load on every local net. The logic is synthesisable SystemVerilog.

The design is pre-layout. No layout of the analog blocks is drawn or extracted, so every analog figure here comes from the schematic or from the real-number model fitted to block simulations of the schematic at the same corner. Only the control logic is taken through the stock OpenROAD flow to a routed block, whose parasitics the flow extracts for its timing. Jitter and phase noise are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. No figure here is the jitter of a noise simulation of the closed loop.

::

    ref ──► pfd ──up/dn──► cp_prop ──► fine ──┐  R_p to vmid, C_rip
             ▲    └──────► cp_int  ──► coarse ┤  C_int
             │                                ▼
             │                 band[3:0] ──► vco ──ck/ckb──┬──► div2 ◄── trim[3:0], vtail
             │                                             │     │ i, q, ib, qb
             │                                      pre ◄──┘   c2c ×4 ──► drv ×4 ──► clk0 clk90 clk180 clk270
             │                                       │ vdiv = ck/16, odiv = clk180/8
             └────── fb ◄── fbdiv (÷13..16) ◄── clk0
    bias: vbn, vbp, vmid, vtail, ipump
    weiqpll_ctrl (ref_clk): vdiv, odiv, fb ──► en, hold, pump, band[3:0], trim[3:0], m0, m1, lock

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Value
   * - Supply
     - 0.70 V within 5% either way (0.665 to 0.735 V)
   * - Temperature
     - −40 to 125 °C
   * - Reference
     - 250 MHz, driven through a 50 Ω source in the benches
   * - Total divide N
     - 26, 28, 30 or 32, set by ``mult`` (feedback divide N/2 = 13 to 16, on clk0)
   * - Oscillator
     - 6.5, 7.0, 7.5 or 8.0 GHz in lock
   * - Outputs
     - 3.25, 3.5, 3.75 or 4.0 GHz, four phases, 20 fF lane load each
   * - Loop bandwidth
     - 7 to 13 MHz, about 10 MHz nominal
   * - Wire load
     - 0.15 fF on every local net (``cwire``)
   * - Mismatch
     - threshold offset per device with σ = 1.2 mV·µm / sqrt(W·L) (``avt_mv_um``), 20 fixed seeds where matching matters
   * - Trimmed
     - the divider alone. Phase spacing and duty cycle are untrimmed.

The sign-off corners are those of ``signoff/weiqpll.limits.toml``. Resistor and capacitor values are multiplied by ``rscale`` and ``cscale``.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 16 14 14

   * - Corner
     - Process
     - Supply
     - Temperature
     - rscale
     - cscale
   * - tt
     - tt
     - 0.70 V
     - 25 °C
     - 1.00
     - 1.00
   * - slow
     - ss
     - 0.665 V
     - 125 °C
     - 1.15
     - 1.10
   * - fast
     - ff
     - 0.735 V
     - −40 °C
     - 0.85
     - 0.90

Four crossings of the same ranges are run outside CI (Corner crossings, below).

Pins
----

The analog top level is the subcircuit ``weiqpll`` in ``analog/weiqpll.sp``. The lane loads are outside it. Its control inputs are CMOS levels from the control logic, which change only on edges of the reference clock.

.. list-table::
   :header-rows: 1
   :widths: 18 8 24 50

   * - Pin
     - Dir
     - Domain
     - Function
   * - vdd
     - in
     - supply
     - 0.70 V supply
   * - vss
     - in
     - supply
     - ground
   * - ref
     - in
     - reference, 250 MHz
     - Reference clock into the detector
   * - en
     - in
     - logic
     - Bias enable
   * - pump
     - in
     - logic
     - Enables both charge pumps
   * - hold
     - in
     - logic
     - Ties fine and coarse to vmid for the band search and the trim calibration
   * - band0 to band3
     - in
     - logic
     - Oscillator band, band0 the least significant. A set bit removes its bank capacitors, so a higher code is a higher frequency.
   * - trim0 to trim3
     - in
     - logic
     - Divider trim, trim0 the least significant. A set bit adds capacitance and lowers the self-oscillation.
   * - m0, m1
     - in
     - logic
     - Feedback divide select (``{m1, m0}`` = 0 to 3 for 13 to 16, N = 26 to 32)
   * - clk0, clk90, clk180, clk270
     - out
     - output clock, 3.25 to 4.0 GHz
     - The four phases, CMOS, each for a 20 fF lane load
   * - vdiv
     - out
     - ck/16
     - Oscillator divided by 16 for the logic's counters, 406 to 500 MHz in lock and up to about 810 MHz during the band search
   * - odiv
     - out
     - clk180/8
     - clk180 divided by 8. It runs at the rate of vdiv while the divider divides.

The control logic is the module ``weiqpll_ctrl`` in ``logic/``. Its outputs come from flops, except ``reg_rdata``.

.. list-table::
   :header-rows: 1
   :widths: 24 8 8 16 44

   * - Port
     - Dir
     - Width
     - Domain
     - Function
   * - ref_clk
     - in
     - 1
     - reference
     - Buffered 250 MHz reference, the clock of the logic
   * - rst_n
     - in
     - 1
     - asynchronous
     - Reset, active low, asserted asynchronously and released on the second ``ref_clk`` edge
   * - vdiv, odiv
     - in
     - 1 each
     - own clocks
     - Prescaler outputs, counted in Gray code and read into the reference domain
   * - fb
     - in
     - 1
     - own clock
     - Feedback divider output, counted and read on the reference's falling edge
   * - reg_we, reg_addr, reg_wdata
     - in
     - 1, 3, 8
     - ref_clk
     - Register write, sampled on ``ref_clk``. The top three bits of a write are not stored.
   * - reg_rdata
     - out
     - 8
     - ref_clk
     - Register read, combinational from ``reg_addr``. Unused addresses read zero.
   * - en, hold, pump
     - out
     - 1 each
     - ref_clk
     - To the pins of the same names. After reset en is 0, hold 1 and pump 0.
   * - band, trim
     - out
     - 4 each
     - ref_clk
     - Oscillator band and divider trim, 8 each after reset
   * - m0, m1
     - out
     - 1 each
     - ref_clk
     - Equal to ``mult``, so N = 28 after reset
   * - lock
     - out
     - 1
     - ref_clk
     - Lock status, 0 after reset

The feedback divider's output ``fb`` is an internal net of the analog top level and not one of its pins, so the logic's ``fb`` input has no pin to connect to in ``analog/weiqpll.sp``. No netlist joins the logic to the analog top level. The logic runs with the model, and the analog benches drive the control pins from preset codes.

Registers
---------

The registers are clocked by ``ref_clk`` and reset by the synchronised ``rst_n``. Bits above those listed read zero and are not stored. Width is the number of bits that the register holds.

.. list-table::
   :header-rows: 1
   :widths: 6 12 12 7 8 55

   * - Addr
     - Name
     - Access
     - Width
     - Reset
     - Fields and function
   * - 0
     - ctrl
     - RW
     - 4
     - 0x06
     - [0] enable, [1] auto_recal, [3:2] mult (0 to 3 for N = 26, 28, 30, 32). The reset value has enable clear, auto_recal set and N = 28. Setting enable starts the sequence, and clearing it returns the sequencer to idle within one cycle. A change of mult in states 2 to 6 returns the sequencer to the preset.
   * - 1
     - band_ovr
     - RW
     - 5
     - 0x08
     - [3:0] band, loaded at every preset. [4] override skips the band search and keeps that band.
   * - 2
     - trim_ovr
     - RW
     - 5
     - 0x08
     - [3:0] trim, loaded at every preset. [4] override skips the trim calibration and keeps that code.
   * - 3
     - status
     - RO, [1] W1C
     - 8
     - 0x00
     - [0] lock, [1] lost (held until a write of one or an enable cycle), [2] band_fail, [3] trim_fail, [4] busy, [7:5] state
   * - 4
     - result
     - RO
     - 8
     - 0x88
     - [3:0] band and [7:4] trim on the outputs
   * - 5
     - recal
     - RO
     - 8
     - 0x00
     - Recalibrations after a loss of lock or a lock timeout since enable was last set, saturating at 255
   * - 6
     - alarm
     - RO, [0] W1C
     - 1
     - 0x00
     - [0] timeout, set when lock is not declared within ``LOCK_LIMIT`` (512) reference cycles of entering state 6

Both override bits are taken on the last cycle of the preset, so a write during the search or the calibration acts at the next preset. ``lost`` is not cleared by a recalibration, so software that polls the status sees every loss of lock. ``band_fail`` and ``trim_fail`` are cleared by clearing enable. The parameters of ``weiqpll_ctrl`` and their defaults are listed in ``doc/logic.rst``.

Start-up
--------

A cold start is a release of ``rst_n`` followed by a write of ctrl with enable set. The sequencer then steps through the states below, with times from the default parameters at 250 MHz.

.. list-table::
   :header-rows: 1
   :widths: 7 10 6 6 8 43 20

   * - State
     - Name
     - en
     - hold
     - pump
     - Action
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
     - Waits for the bias cell to settle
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
     - Successive-approximation search on the vdiv count with both controls at vmid, then the nearer of the chosen band and its neighbour. A target that no end band reaches ends in state 7 with band_fail.
     - 161 cycles (0.64 µs), or 102 when the neighbour needs no count, plus 59 for each band of the walk
   * - 4
     - trim
     - 1
     - 1
     - 0
     - A code divides when the vdiv and odiv counts agree within one. Both edges of the dividing window are found and the centre is taken, or half a full window from the one edge inside the range, from code 15 when both ends divide. No dividing code ends in state 7 with trim_fail.
     - 21 cycles a code, 2 codes when codes 0 and 15 divide, at most 9 codes (0.76 µs)
   * - 5
     - settle
     - 1
     - 0
     - 0, then 1
     - Opens the hold switches, turns the pumps on two cycles later and waits
     - 250 cycles, 1.0 µs
   * - 6
     - detect
     - 1
     - 0
     - 1
     - Lock after four consecutive 32-cycle windows of exactly 32 feedback edges, lost on the first window off by one. A loss, or no lock within 512 cycles, returns to state 2 when auto_recal is set.
     - lock flag after 128 cycles (0.51 µs)
   * - 7
     - fail
     - 1
     - 1
     - 0
     - Stops after band_fail or trim_fail until enable is cleared
     -

From enable to the closing of the loop the sequence takes 0.92 µs when codes 0 and 15 both divide, at most 1.26 µs when the divider's window runs past one end of the trim range and at most 1.51 µs when both of its edges lie inside it. Each band of the walk adds 0.24 µs.

The lock time is taken in the model with the logic's RTL, from the write of enable until the phase error stays within ±10 ps, at each multiplier. Nothing sets the phase at which the loop closes, and that phase decides whether coarse slews through the band's residual at once or fine holds the residual as a static phase error, which the integral path then works off with a time constant of 0.13 to 0.29 µs. Each multiplier is therefore started 88 times, with the oscillator scaled by 0.998 to 1.002 and its first edge 0 to 35 ck cycles late, which places the closing over a whole reference period. The slowest of those starts at the worst multiplier is the ``lock_time_sweep`` row of the performance table, 2.03, 2.18 and 1.73 µs at tt, slow and fast, and the start at scale 1.0 with no delay is the ``lock_time`` row (``model`` bench of the ``.ci/run`` of db97f95). At the crossings the slowest start takes 2.36 µs, at ss_cold and N = 32 (Corner crossings). The lock flag rises later, after the settle wait and the four detection windows, at 2.77, 2.77 and 2.67 µs at tt, slow and fast in that run and at 2.44 to 2.77 µs at the crossings.

Performance
-----------

Every figure in this table comes from the spec check of the ``.ci/run`` of a clean clone of db97f95 (``make test``, which runs ``signoff run signoff/weiqpll.toml``), on the design with the long bias core, the calibration rule of design review R34 and C_int at 1.0 pF, whose verdict was OPEN with only ``band_drift_hold`` failing. The figures are those of the README's results table. The source column says whether a figure is from the schematic, from the model fitted to the schematic at the same corner, or from the logic's routed layout. A figure in bold misses its limit and is listed as unmet. A stretch row gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 22 9 8 8 8 13 18 14

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Run
     - Verdict
   * - Lowest band, lowest frequency (``vco_low``)
     - ≤ 6.5 GHz
     - 4.04
     - 2.99
     - 5.61
     - schematic
     - ``vco`` bench
     - met
   * - Highest band, highest frequency (``vco_high``)
     - ≥ 8.0 GHz
     - 10.93
     - 8.97
     - 13.37
     - schematic
     - ``vco`` bench
     - met
   * - Least band overlap (``band_overlap``)
     - ≥ 25%
     - 59.76
     - 59.58
     - 60.71
     - schematic
     - ``vco`` bench
     - met
   * - Top band with controls at vmid (``vco_vmid_high``, project)
     - ≥ 8.0 GHz
     - 10.14
     - 8.27
     - 12.46
     - schematic
     - ``vco`` bench
     - met
   * - Bottom band with controls at vmid (``vco_vmid_low``, project)
     - ≤ 6.5 GHz
     - 4.53
     - 3.37
     - 6.21
     - schematic
     - ``vco`` bench
     - met
   * - Lowest input divided at −6 dB (``div_low``)
     - ≤ 6.5 GHz
     - 3.10
     - 3.50
     - ≤ 2.5
     - schematic
     - ``div`` bench, 2.5 GHz is the search bound
     - met
   * - Highest input divided at −6 dB (``div_high``)
     - ≥ 8.0 GHz
     - 13.65
     - 9.70
     - ≥ 16
     - schematic
     - ``div`` bench, 16 GHz is the search bound
     - met
   * - Input not divided by any code (``div_gap``)
     - ≤ 0 MHz
     - 0
     - 0
     - 0
     - schematic
     - ``div`` bench
     - met
   * - Worst quadrature spacing error under mismatch (``quad_spacing``)
     - ≤ 3.0°
     - 1.69
     - 2.16
     - 2.70
     - schematic
     - ``quad`` bench, 20 seeds at 6.5, 7.25 and 8.0 GHz
     - met
   * - Worst quadrature spacing error, stretch (``quad_spacing_stretch``)
     - ≤ 1.5°
     - **1.69**
     - **2.16**
     - **2.70**
     - schematic
     - ``quad`` bench, the figure of ``quad_spacing``
     - stretch, missed
   * - Lowest duty cycle under mismatch (``duty_low``)
     - ≥ 47%
     - 49.60
     - 49.67
     - 49.98
     - schematic
     - ``quad`` bench
     - met
   * - Highest duty cycle under mismatch (``duty_high``)
     - ≤ 53%
     - 50.74
     - 50.80
     - 51.57
     - schematic
     - ``quad`` bench
     - met
   * - Seeded runs not divided at the nominal trim (``quad_undivided``, project)
     - 0
     - 0
     - 0
     - 0
     - schematic
     - ``quad`` bench
     - met
   * - Seeded runs whose oscillator cannot reach the frequency (``quad_unreached``, project)
     - 0
     - 0
     - 0
     - 0
     - schematic
     - ``quad`` bench
     - met
   * - Closed loop locks on transistors (``lock_typical`` at tt, ``lock_corners``)
     - ≥ 1
     - 1
     - 1
     - 1
     - schematic, with a behavioural oscillator and dividers in the settling run
     - ``loop`` bench, settling and ten-cycle runs
     - met
   * - Supply power in lock (``power``, tt only)
     - ≤ 20 mW
     - 5.85
     -
     -
     - schematic
     - ``loop`` bench, ten-cycle run
     - met
   * - Model against the ten transistor cycles (``model_agreement``)
     - ≤ 20%
     - 10.9
     - 16.4
     - 10.6
     - model and schematic
     - ``loop`` bench, correction rates
     - met
   * - Detector and pump dead zone (``pfdcp_dead_zone``, project)
     - ≤ 2.5 ps
     - 0.00
     - 0.00
     - 0.00
     - schematic
     - ``pfdcp`` bench
     - met
   * - Worst up and down current mismatch (``pfdcp_mismatch``, project)
     - ≤ 5%
     - 2.06
     - 1.51
     - 2.87
     - schematic
     - ``pfdcp`` bench
     - met
   * - Reference spur at the oscillator (``spur``, stretch)
     - ≤ −35 dBc
     - −74.9
     - −80.4
     - −71.1
     - schematic
     - ``pfdcp`` bench, with the oscillator's gain
     - stretch, met
   * - Least bandwidth (``bandwidth_low``)
     - ≥ 7 MHz
     - 7.85
     - 7.34
     - 8.26
     - model
     - ``model`` bench
     - met
   * - Largest bandwidth (``bandwidth_high``)
     - ≤ 13 MHz
     - 12.11
     - 11.66
     - 11.41
     - model
     - ``model`` bench
     - met
   * - Peaking (``peaking``)
     - ≤ 1.5 dB
     - 0.781
     - 0.701
     - 0.940
     - model
     - ``model`` bench
     - met
   * - Cold start to lock, worst multiplier (``lock_time``)
     - ≤ 3 µs
     - 1.90
     - 2.07
     - 1.52
     - model with the logic's RTL
     - ``model`` bench
     - met
   * - Cold start to lock, slowest closing phase and multiplier (``lock_time_sweep``, project)
     - ≤ 3 µs
     - 2.03
     - 2.18
     - 1.73
     - model with the logic's RTL
     - ``model`` bench, 88 starts a multiplier
     - met
   * - Integrated jitter, 10 kHz to 125 MHz, worst multiplier (``jitter``)
     - ≤ 4 ps
     - 2.82 (N 30)
     - 3.65 (N 30)
     - 2.35 (N 32)
     - model, estimate from simulated sensitivities and device noise
     - ``model`` bench
     - met
   * - Logic cases failed (``logic_bench``, tt only)
     - 0
     - 0
     -
     -
     - model with every corner's parameters
     - ``logic`` bench
     - met
   * - Outputs unknown after reset (``logic_reset``, tt only)
     - 0
     - 0
     -
     -
     - RTL in Icarus
     - ``logic`` bench
     - met
   * - Drift cases that lose lock, leave compliance or pick an unexpected band (``band_drift_hold``, project, tt only)
     - 0
     - **6** (of 48)
     -
     -
     - model with every corner's parameters
     - ``logic`` bench
     - unmet
   * - Detailed-route violations of the logic (``flow_violations``)
     - 0
     - 0
     -
     -
     - routed layout of the logic
     - ``flow`` bench, stock flow
     - met
   * - Worst setup slack, slow and fast libraries, 5% derate (``flow_setup``)
     - ≥ 0 ns
     - 0.476
     -
     -
     - extracted routed layout of the logic
     - ``flow`` bench
     - met
   * - Worst hold slack, slow and fast libraries, 5% derate (``flow_hold``)
     - ≥ 0 ns
     - 0.024
     -
     -
     - extracted routed layout of the logic
     - ``flow`` bench
     - met

Rows marked project are the project's own and not the specification's. The ``logic`` and ``flow`` rows run once, without a process corner, and the ``flow`` bench times its own slow and fast library corners. The ``quad_spacing_stretch`` row is judged on the ``quad_spacing`` figure, and the sign-off report lists stretch rows among its notes.

The ``loop`` bench takes the specification's two-run form, because the whole transistor settling run (``make settle-full`` at tt) was stopped unfinished after 79.8 CPU minutes. Its settling run has transistor bias, detector, pumps and filter around a behavioural oscillator and dividers fitted at the corner. Its second run has every analog block on transistors for ten reference cycles, started in lock with a 100 ps step, and gives the power and the record that the model is held to.

The ``div`` rows are the window edges of the calibrated code at 6 dB below the oscillator's delivered swing. The bandwidth and peaking rows are the extremes over coarse at 0.2, 0.35 and 0.5 V and the four multipliers. The jitter estimate takes the BSIM-CMG flicker defaults, because the ASAP7 cards set none. It reads low, because the budget takes vbn's white level at 100 MHz, above the pole that the long bias core puts near 20 to 30 MHz. With vbn's spectrum taken as simulated the ``model`` bench of 6130f98 read 3.73 ps at tt and 3.96 ps at slow (design review R20). The ``logic`` bench has ``trim_off_high`` as a listed miss (``tests/cases/logic_misses.txt``).

Plots
-----

The first three plots are drawn by ``doc/plots.py`` (``make plots``) from the spec check of the ``.ci/run`` of db97f95, whose figures are in the tables above. The layout is drawn by ``flow/plot.py`` from the ``flow`` bench of the ``.ci/run`` of b3d3fa9, and the logic has not changed since.

.. figure:: plots/tuning_tt.png

   The 16 oscillator bands at tt against coarse, with fine at 0.35 V (schematic, ``vco`` bench, db97f95). The shaded band is 6.5 to 8.0 GHz.

.. figure:: plots/lock_tt.png

   Phase error of the two ``loop`` bench runs at tt (schematic, db97f95). The settling run has a behavioural oscillator and dividers, and the ten cycles have every block on transistors, started in lock with a 100 ps step.

.. figure:: plots/phase_noise_tt.png

   Phase noise at the output by source at tt and multiplier 32, from the ``model`` bench's noise budget (db97f95). It is an estimate from simulated sensitivities on the schematic and device noise, combined through the model's transfer functions.

.. figure:: plots/logic_layout.png

   The routed control logic, metal 1 to 7, from the stock flow in the ``flow`` bench (b3d3fa9).

.. figure:: plots/divider_sensitivity.png

   The divider's sensitivity curve at tt, slow and fast for trims 0 and 15, the lowest and highest input frequency divided at each clock amplitude at the tail gate (schematic, ``make divider-report`` on 102cd07). Its run, the locking phase and the comparison with the injection-locking relations are in the divider report (``doc/divider_report.rst``).

Corner crossings
----------------

The specification's ranges also allow four crossings that the sign-off corners do not cover. Each bench ran there once, outside CI, on the schematic (the ``model`` rows on the model), by ``signoff sim build/crossings/weiqpll-crossings.toml BENCH --corner CROSSING`` on the configuration that ``python3 -m pllsim.crossings`` writes (``make crossings`` and ``make crossing-loop``). ``doc/notes/corner-crossings.md`` holds every figure.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 16 14 14

   * - Crossing
     - Process
     - Supply
     - Temperature
     - rscale
     - cscale
   * - ss_cold
     - ss
     - 0.665 V
     - −40 °C
     - 1.15
     - 1.10
   * - ff_hot
     - ff
     - 0.665 V
     - 125 °C
     - 0.85
     - 0.90
   * - ss_fast_rc
     - ss
     - 0.665 V
     - 125 °C
     - 0.85
     - 0.90
   * - ff_slow_rc
     - ff
     - 0.735 V
     - −40 °C
     - 1.15
     - 1.10

.. list-table::
   :header-rows: 1
   :widths: 12 15 13 13 15 32

   * - Bench
     - ss_cold
     - ff_hot
     - ss_fast_rc
     - ff_slow_rc
     - Run
   * - ``vco``, every row
     - met
     - met
     - met
     - met
     - ff4703e
   * - ``div``, every row
     - met
     - met
     - met
     - met
     - cd0a60e
   * - ``pfdcp``, every row
     - met
     - met
     - met
     - met
     - db97f95
   * - ``quad``, spacing
     - 2.15°
     - 1.74°
     - 2.20°
     - **3.30°**
     - cd0a60e, 20 seeds at 6.5, 7.25 and 8.0 GHz, every run divided
   * - ``model``, bandwidth
     - 7.95 to 12.30 MHz
     - 7.29 to 10.42 MHz
     - 8.85 to **15.85** MHz
     - **6.67** to 8.51 MHz
     - db97f95
   * - ``model``, peaking
     - 0.68 dB
     - 1.10 dB
     - 0.91 dB
     - 0.76 dB
     - db97f95
   * - ``model``, ``lock_time``
     - 2.27 µs
     - 1.46 µs
     - 1.75 µs
     - 2.27 µs
     - db97f95, with the logic's RTL
   * - ``model``, ``lock_time_sweep``
     - 2.36 µs
     - 1.70 µs
     - 1.85 µs
     - 2.28 µs
     - db97f95, slowest of 88 closing phases a multiplier
   * - ``model``, ``jitter``
     - 3.25 ps
     - 3.55 ps
     - 3.12 ps
     - 2.71 ps
     - db97f95, estimate, reads low (below)
   * - ``loop``
     - not run
     - not run
     - not run
     - locked, ``model_agreement`` 13.8%
     - db97f95, ``make crossing-loop CROSSING=ff_slow_rc``

The ``vco``, ``div`` and ``quad`` decks hold no loop filter and are the same on cd0a60e, ff4703e and db97f95, the design with C_int at 1.0 pF. The jitter figures are estimates from simulated sensitivities and device noise, and they read low because the budget takes vbn's white level at 100 MHz, above the pole that the long bias core puts near 20 to 30 MHz (design review R20). The ``logic`` bench was not run at any crossing, and the ``loop`` bench only at ff_slow_rc, where the model's bandwidth margin is least. The bandwidth misses follow Kf against the resistor scale and need a retune of Ip or R_p that is not made yet. C_int at 1.0 pF raised every bandwidth by 2 to 6%, which brought ff_hot within ``bandwidth_low`` and took ss_fast_rc from 15.24 to 15.85 MHz (``doc/notes/cold-start-closing-phase.md``). The quadrature miss at ff_slow_rc is seed 15 at 8.0 GHz, whose code the lone-edge rule sets from the window 0 to 7, while the sign-off corners meet the row.

Doubled wire load
-----------------

Every row was judged again with ``cwire`` doubled at every corner (``make wire-load``), against the same limits. The 1× figures are the spec check of the ``.ci/run`` of 4f4af6d, and the 2× figures come from ``signoff run build/wire2x/weiqpll.toml --only spec`` on a clean clone of ff4703e, whose decks are those of 4f4af6d. In that run the ``pfdcp`` bench at tt exceeded the 25-minute limit on a shared machine, so its rows at 2× come from ``signoff sim build/wire2x/weiqpll.toml pfdcp`` run alone at each corner on the same clone (dead zone 0 ps, worst mismatch 2.87% at fast, as at 1×). Both are on the schematic, with the model where the row says so, and both have C_int at 1.5 pF, so the rows of the ``pfdcp``, ``model`` and ``loop`` benches were not judged at twice the load with the present 1.0 pF. No row changes its verdict at twice the load. The rows whose margin moved most are listed below, with the worst corner's figure, and ``doc/wire_load.rst`` gives every row at every corner.

.. list-table::
   :header-rows: 1
   :widths: 22 12 16 16 12 12 10

   * - Row
     - Limit
     - 1×
     - 2×
     - Margin 1×
     - Margin 2×
     - Verdict
   * - ``vco_high``
     - ≥ 8 GHz
     - 8.97 at slow
     - 8.83 at slow
     - 0.97
     - 0.83
     - met
   * - ``vco_vmid_high``
     - ≥ 8 GHz
     - 8.27 at slow
     - 8.14 at slow
     - 0.27
     - 0.14
     - met
   * - ``div_high``
     - ≥ 8 GHz
     - 9.7 at slow
     - 9.6 at slow
     - 1.7
     - 1.6
     - met
   * - ``quad_spacing``
     - ≤ 3°
     - 2.70 at fast
     - 2.65 at fast
     - 0.30
     - 0.35
     - met
   * - ``lock_time``
     - ≤ 3 µs
     - 2.30 at slow
     - 2.22 at slow
     - 0.70
     - 0.78
     - met
   * - ``jitter`` (estimate, reads low)
     - ≤ 4 ps
     - 3.64 at slow
     - 3.65 at slow
     - 0.36
     - 0.35
     - met
   * - ``model_agreement``
     - ≤ 20%
     - 15.0 at slow
     - 18.6 at slow
     - 5.0
     - 1.4
     - met

The thinnest margins at twice the load are ``vco_vmid_high`` at slow, 0.14 GHz, so a drawn ring must keep its node load within about twice the schematic's estimate, and ``model_agreement`` at slow, 1.4 points, where the loop bench calibrated trim 1 instead of 2 at 2× while its model ran on the parameters fitted at 1×.

Open items
----------

No release is cut while an item of the open list (``signoff/pending``) stands. Each item is listed below with its reason, and the figures are those of the performance table unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 18 20 62

   * - Item
     - Figure
     - Reason
   * - ``band_drift_hold``
     - 6 of 48 drift cases
     - The last step of the band search compares two 56-cycle counts taken apart, which can be off by two counts (2% at N = 28) against the 1% by which each case places its target nearer one band. Lock holds and coarse stays within 0.30 to 0.43 V in all six, and a search whose counts share a window edge is not designed yet.
   * - ``crossings``
     - see Corner crossings
     - The quadrature miss at ff_slow_rc (3.30°) is set by the lone-edge code there. The bandwidth misses (6.67 MHz at ff_slow_rc, 15.85 MHz at ss_fast_rc) follow Kf against the resistor scale and need a retune of Ip or R_p that is not made yet. The ``loop`` bench was not run at three crossings.
   * - ``fb_port``
     -
     - The analog top level does not bring out ``fb``, which the lock detector counts (see Pins).

The design attempts made on each unmet row, with their figures, are in ``doc/notes/open-rows.md``.
