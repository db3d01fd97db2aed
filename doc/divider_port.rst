Divider port
============

The divider halves the oscillator into four phases. It is a ring of four CML stages with resistor loads and no cross-coupled pair, carried from the ring divider of F. Molainezhad, "Analysis and Design of High-Speed CMOS Frequency Dividers" (M.S. thesis, University of California, Irvine, 2015), section 3.2 and Table 3-2, from 65 nm at 1.2 V to the ASAP7 low-threshold FinFETs at 0.7 V. Stage 1 drives I and IB, stage 3 drives Q and QB, and stage 4 feeds stage 1 crossed, which gives the ring its one inversion.

The clock is mixed at the tail, as in the single-balanced mixer of section 3.2 (equations 3-3 to 3-6), but the clock device is itself the tail. The tail of stage 1 takes ck and the tail of stage 3 takes ckb, each through 30 fF, and all four tail gates are biased from vtail through 50 kΩ. Each tail has 56 fins at 42 nm. Stages 2 and 4 have 30 fF from the tail gate to ground in place of the clock, so every tail sees the same bias network. Because ck and ckb are half a clock period apart, stages 1 and 3 are driven alike a quarter of an output period apart, and I and Q are 90° apart.

A four-bit binary trim on all eight outputs moves the self-oscillation. Each bit is a capacitor of 3.5, 7, 14 or 28 fF with an nmos switch of 4, 8, 16 or 32 fins at its ground end. Switching the ground end gives each switch the full supply on its gate, whereas a switch in series with an output, which sits near 0.52 V, would have about 0.2 V of gate drive. A resistor from 1.6 MΩ (bit 0) to 200 kΩ (bit 3) between each output and its switch node holds an open node at the output's common mode, so that node never swings below ground, where it would turn its switch back on, nor above the supply (``doc/notes/div-trim-plate-rail.md``). A fixed 37 fF on S2 and S4 and 25 fF on I, IB, Q and QB, which also carry the converters, sets the top of the range. Resistors and capacitors are ideal and follow the corner's ``rscale`` and ``cscale``.

Each phase has a ``c2c`` that converts it to CMOS levels and a ``drv`` that drives its 20 fF lane load.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Block
     - Port
     - Function
   * - div2
     - ck, ckb
     - Oscillator outputs. Each drives 30 fF in series with a tail gate of 56 fins at 42 nm.
   * - div2
     - vtail
     - Gate of the bias cell's diode (nmos, 4 fins, 21 nm, 50 µA at tt). Each tail is a tenfold copy. The port sees four 50 kΩ resistors and no DC current.
   * - div2
     - trim0 to trim3
     - CMOS levels, trim0 the least significant. A high bit adds capacitance and lowers the frequency.
   * - div2
     - i, ib, q, qb
     - CML outputs, common mode 0.52 to 0.53 V and 0.35 V peak to peak single-ended at tt. Each carries one converter input.
   * - c2c
     - inp, inn, out
     - ``out`` is high while inp is above inn. Each input loads the divider with 60 fF in series with an inverter gate of 288 fins at 42 nm, about 21 fF in all.
   * - drv
     - in, out
     - Non-inverting, for the 20 fF lane load. The input is an inverter of 24 nmos and 30 pmos fins.

The four phases are connected as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Output
     - c2c inp
     - c2c inn
   * - clk0
     - i
     - ib
   * - clk90
     - q
     - qb
   * - clk180
     - ib
     - i
   * - clk270
     - qb
     - q

Changes from the 65 nm design
-----------------------------

The figures below are from the ``div`` bench on the schematic at tt unless another corner is named, with the oscillator's amplitude at the tail gate (``amp_full_v``, 0.546 V at tt in the lock window table below) and the trim that calibration picks at 7.0 GHz (code 6 at tt).

.. list-table::
   :header-rows: 1
   :widths: 14 16 22 26 22

   * - Item
     - 65 nm design
     - weiqpll
     - Reason
     - Figure
   * - Supply
     - 1.2 V
     - 0.7 V, 0.665 to 0.735 V over corners
     - The process.
     -
   * - Tail
     - Clock device carrying Iss and the clock
     - Clock device is the tail, 56 fins at 42 nm, a tenfold copy of vtail
     - A current source under the clock device leaves the input pair no headroom at 0.7 V. The long gate quarters the variance of the clocked tails' turn-on, which set most of the divider's quadrature error (``doc/notes/quad-spacing-attempts.md``).
     - Tail drains at 0.21 to 0.23 V (``vsrc_sN_full``), 0.18 to 0.20 V at slow.
   * - Clock coupling
     - DC, clock common mode 0.6 V
     - 30 fF onto a tail gate held at vtail through 50 kΩ
     - A DC clock sets the mean tail current by its waveform and pulls the common mode down (design review R7).
     - Clocked tails 420 µA against 456 µA unclocked, 427 µA at −6 dB. Slow 318 and 378 µA, fast 552 and 480 µA (``tail_ua_sN_full``, ``tail_ua_sN_half``).
   * - Stage current
     - 600 µA
     - 420 to 456 µA
     - The 2 mW budget.
     - 1.24 mW at tt, 0.93 mW at slow, 1.54 mW at fast (``power_mw``).
   * - Loads
     - 0.9 kΩ
     - 800 Ω
     - Puts the common mode near 0.52 V at this current, with the pair and tail in saturation.
     - Common mode 0.532 V (clocked) and 0.518 V (unclocked), within 0.49 to 0.57 V at every corner and both amplitudes (``vcm_sN_full``, ``vcm_sN_half``).
   * - Input pair
     - W/L of 60
     - 80 fins at 21 nm, W/L of about 270
     - Steers the stage current at a gate-source voltage that leaves the tail its headroom, and keeps the stage gain above the ring's threshold at ss and 125 °C with fast passives, where 40 fins left it at 1.41 (``doc/notes/div-ring-gain.md``).
     - Stage gain 2.04 to 3.68 over the corners and crossings, from the operating point outside the bench. The DC sweep of the 40-fin stage at tt (0.2 V differential steered 88% of the current, 0.3 V steered 96%) was not repeated, and the figures of the other rows come from the 40-fin pairs.
   * - Swing
     - 0.4 V, 0.3 of the supply
     - 0.35 V peak to peak single-ended, 0.31 V at −6 dB
     - Set by the stage current and the load, with the common mode near 0.52 V.
     - ``swing_v_full``, ``swing_v_half``. 0.23 V at slow and 0.45 V at fast.
   * - Load capacitance
     - Device parasitics only
     - 37 fF fixed on S2 and S4, 25 fF on I, IB, Q and QB, and the trim bank on every output
     - Sets the frequency with ideal capacitors, so the range follows the RC spread that the trim must cover. The outputs that carry a converter get less, to make room for the converters' larger input.
     -
   * - Self-oscillation
     - 27.16 GHz
     - 2.37 to 4.77 GHz at tt over the trim
     - The outputs run at 3.25 to 4.0 GHz, and the load RC moves by +26.5% and −23.5% over corners (design review R2).
     - ``fself_min_ghz`` and ``fself_max_ghz``: 2.37 and 4.77 GHz at tt, 1.89 and 3.79 GHz at slow, 2.97 and 6.18 GHz at fast (commit 5e48a0a).
   * - Trim
     - None
     - Four-bit binary switched capacitor, 3.5 fF unit, on all eight outputs
     - Follows the band and the corner.
     - Codes picked: 7 to 5 at tt, 4 to 2 at slow, 7 at fast (``trim_NNNNmhz``, commit 5e48a0a).

Lock window
-----------

The 65 nm design locked from 21 to 31.5 GHz at its output with 400 mV of clock (0.77 to 1.16 of its self-oscillation). Here the clock at the tail gate is larger against the supply, and the clocked tails are driven from near cutoff to well above their bias every cycle, so the window is much wider. At full amplitude trim 0 divides at every grid frequency from 6.5 to 8.0 GHz at every corner. The code windows per grid frequency were last listed before the resizing of commit 5e48a0a and are not repeated here.

A code divides correctly when, after 2 ns of settling and over the following 2 ns, every output period of I−IB is within 2% of two input periods, the phase of the input's zero crossings after each output zero crossing (section 3.1.4 of the thesis) stays within 5°, and clk0 toggles at half the input frequency within 1%. The bench picks codes as calibration does. At each frequency of a 100 MHz grid it finds both edges of the code window at full amplitude and takes the centre. A code's full-amplitude verdict that its runs at a lower and a higher frequency already decide is taken without a run, because a code's locking range is one interval of input frequency (``doc/notes/div-bench-cpu.md``). An edge beyond the trim range is replaced by half the nearest window whose edges were both found, and with no such window the centre of the dividing codes within the range is taken. Each chosen code is then run at 6 dB below. Beyond each end of the grid the bench walks out in 3.2 GHz steps, down to 2.5 GHz and up to 16 GHz, picks the code in the same way at each step, and bisects the first step that fails at 6 dB below down to 50 MHz (``doc/notes/div-window-edges.md``). A run below 6.5 GHz lasts long enough to judge 13 input periods after settling.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (``div`` bench, schematic)
     - tt
     - slow
     - fast
   * - Oscillator at band 8, coarse and fine 0.35 V (``vco_ghz``)
     - 6.51 GHz
     - 4.99 GHz
     - 8.66 GHz
   * - Clock at the tail gate (``amp_full_v``)
     - 0.546 V
     - 0.494 V
     - 0.568 V
   * - Lowest frequency divided at −6 dB (``flow_ghz``), code picked (``trim_flow``)
     - 3.30 GHz, 7
     - 3.35 GHz, 8
     - 2.75 GHz, 10
   * - First failure below it (``flow_fail_ghz``)
     - 3.25 GHz
     - 3.30 GHz
     - 2.70 GHz
   * - Highest frequency divided at −6 dB (``fhigh_ghz``), code picked (``trim_fhigh``)
     - 13.65 GHz, 0
     - 9.70 GHz, 0
     - 16.0 GHz, 1 (the search bound, ``fhigh_is_bound = 1``)
   * - First failure above it (``fhigh_fail_ghz``)
     - 13.70 GHz
     - 9.75 GHz
     - none up to 16 GHz
   * - Uncovered input frequency (``gap_mhz``)
     - 0
     - 0
     - 0
   * - CPU time (``cpu_seconds``)
     - 2645 s
     - 2626 s
     - 2218 s

The figures come from ``signoff sim signoff/weiqpll.toml div --corner C`` at each corner on commit 5e48a0a (the three at once on three loaded cores, so the CPU times include contention). The slow corner keeps 1.70 GHz above the range, and at fast the window reaches past the search's 16 GHz bound. The sensitivity curve over amplitude is a separate sweep.

Converter and driver
--------------------

``c2c`` couples each input through 60 fF onto an inverter of 128 nmos and 160 pmos fins at 42 nm that is biased at its switching point by a 24 kΩ feedback resistor. The two inverter outputs are held in antiphase by a cross-coupled pair of 32-fin inverters at 42 nm, which averages the two paths, so the common-mode ripple that the clocked tails leave on I and Q does not reach the duty cycle. An inverter of 32 and 40 fins drives ``out``, and its mirror image on the other path drives a copy of the ``drv`` input. ``drv`` is a taper of 24 and 30 fins, then 80 and 100 fins, into 20 fF.

The input inverters, the cross-coupled pair and the drivers were sized for the quadrature error under mismatch, since threshold offset falls only with the square root of gate area. The input inverters have four times the gate area of the former 64 and 80 fins at 21 nm. Their larger gate lowers the swing at the inverter from 0.84 to 0.65 of the divider's and loads each divider output with about 21 fF in series, for which the fixed load on I, IB, Q and QB was lowered. Wider or longer inverters than these lowered the divider's swing and raised the error (attempt 2 in ``doc/notes/quad-spacing-attempts.md``).

In the replay deck of ``doc/notes/quad-spacing-attempts.md`` at tt and 8.0 GHz (mean of 19 seeded runs), each converter takes 0.42 mW against 0.32 mW before the resizing, each driver 0.074 mW against 0.055 mW, and the divider 1.36 mW.

With mismatch on the bias, the divider, the converters and the drivers, over 20 fixed seeds at tt with the code that calibration picks without mismatch, the worst spacing error was 2.60° at 8.0 GHz and 2.15° at 6.5 GHz, against 4.70° before the resizing (scratch replay deck, schematic, ``doc/notes/quad-spacing-attempts.md``). The ``quad`` bench, which replays each seed on the whole path at the code calibrated without mismatch, judges the rows.
