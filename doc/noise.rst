Noise budget
============

ngspice has no periodic noise analysis, and its devices are silent in a transient. The jitter of weiqpll is therefore an estimate, made by ``pllsim.noise.budget`` from simulated sensitivities and the device noise that ``.noise`` gives at sampled bias points, and combined through the linear model of the loop. No figure here is the jitter of a noise simulation of the closed loop.

The budget is made at each multiplier (26, 28, 30 and 32), and the row takes the worst. The oscillator runs at the lock point of each multiplier, so its sensitivities, its device noise, its gain from vbn, the integral pump's noise and the loop are taken there. The detector, the feedback divider and the divider chain are taken once, at multiplier 28, because their edges barely move with the divide ratio or the band, and the divider chain's errors are then repeated at the output rate of each multiplier.

Flicker noise
-------------

The ASAP7 model cards set no flicker parameters, so ``.noise`` takes the BSIM-CMG defaults for every device. The oscillator's flicker corner, about 0.6 MHz, and every flicker part of the budget rest on those defaults and not on a measured process. The bench therefore prints, beside the row's figure, the jitter with every flicker coefficient of the budget ten times higher (``jitter_flicker10_ps``) at the worst multiplier. It covers the oscillator's devices, the bias cell's noise on vbn and both pumps, and it is a sensitivity, not a row.

Oscillator
----------

The oscillator runs as the ``vco`` bench builds it, with its bias cell, the divider, four converters and the prescaler as loads, plus a driver and its 20 fF lane load on phase 0. It runs in the band whose ``osc_f_NN`` lies nearest the target at vmid, with fine at vmid and coarse at the voltage that the parameter file's fit puts on target (for example 7.0 GHz for multiplier 28). The transient takes 200 steps a cycle. After 1.5 ns of settling, 28 charge kicks are placed in the one run. Each is a 2 ps triangle. The kicks go onto the six ring nodes (12 kicks of 1 fC), the starved rails ``vp0`` to ``vn2`` (6 of 1 fC), the control mirror's gates ``pc`` and ``nc`` (4 of 0.5 fC), and two linearity groups of +1, −1 and +2 fC at one phase each. A kick's fraction of the period follows the golden ratio, so each node is kicked at spread phases. That is the run at multiplier 28. The runs at the other multipliers have one kick on each ring node and no linearity groups (16 kicks), so that the four runs fit the bench's time, and the mirror's kicks, which set the oscillator's share, are kept.

The timing step of each kick is fitted from the ck and ckb rising edges on both sides of it, with one period, one offset for each series and one for each side. Edges within 1.2 periods after a ring kick, or 2.1 periods after a control kick, are left out. The local fit keeps the slow drift of the period during the run out of the steps, so no unkicked run is needed. The six ring nodes share one sensitivity function of the phase after the node's rising crossing, and so do the three ``vp`` rails and the three ``vn`` rails. The ``pc`` and ``nc`` sensitivities do not depend on phase.

Every device with its drain or source on a kicked node is then placed alone, at the terminal voltages of 16 instants of one cycle before the first kick, with every terminal on a source. A zero-volt source senses its drain current for ``.noise`` (``dec 1 1k 1g``). Every noise deck selects the Sparse solver, because ngspice refuses ``.noise`` under KLU. The PSD at 1 GHz is taken as white, and the flicker coefficient is the median of the excess below 1 MHz times the frequency. A device whose source is held only by a resistor to a rail (``Ncoarse``, ``Nfine``) keeps that resistor, so its degeneration and the resistor's noise are counted.

For each device, the sensitivity is that of its drain node less that of its source node. The white part of the free-running timing PSD is the cycle mean of sensitivity squared times white PSD, and the flicker part is the square of the cycle mean of sensitivity times the root of the flicker coefficient, both over (2πf)². The output clock keeps the oscillator's timing, so its phase noise is 6 dB below the oscillator's.

Bias noise on vbn
-----------------

The floor device ``Nfloor`` takes its gate from the bias cell's ``vbn``, a diode-connected copy of the bias core's current, so the noise of the core and of the vbn branch modulates the oscillator's control current. Its noise voltage is found by ``.noise`` of ``v(vbn)`` (``dec 1 1k 100meg``) on the bias cell with both pumps idle on ``ipump`` and a copy of ``Nfloor`` as its load, that device's drain held at the mean ``pc`` voltage of the kicked run. The PSD at 100 MHz is taken as white, below the pole of ``vbn``'s 100 fF and diode, and the flicker coefficient is found as for the devices. The channel noise of the copy goes into the source that holds its drain and is not counted twice.

The oscillator's gain from vbn is measured at each multiplier's lock point, in two 1.1 ns runs of the same oscillator deck without kicks, with 3 µA pushed into and drawn out of ``vbn`` through the output impedance of the bias cell. The gain is the change of frequency over the change of the mean ``vbn``, both taken after 0.5 ns. The fractional frequency noise is (gain / f_osc)² times the vbn PSD, and it reaches the output clock through the same high-pass as the oscillator's noise.

Loop
----

The loop is the linear charge-pump model of the parameter file's values at each multiplier's lock point: Kf at the lock point's coarse voltage (``osc_kf``, ``osc_kfc`` and ``osc_kfc2`` of the band), the local slope of the coarse tuning there, the mean of the up and down currents of each pump, ``rp``, ``crip``, ``cint`` and N. The detector's sampling enters as a zero-order hold of one reference period. The shaping to the output's timing is:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Source
     - Shaping
   * - oscillator, bias noise on vbn
     - 1/(1+G)
   * - reference, detector, feedback divider
     - G/(1+G), from the timing of the edge at the detector
   * - proportional pump, R_p
     - current into the fine node, Kf·Z_fine/(s·f_osc)/(1+G)
   * - integral pump
     - current into the coarse node, Kc/(s²·C_int·f_osc)/(1+G)
   * - divider, converter, driver
     - none

Other sources
-------------

Each pump is simulated with ``.noise`` on a transistor bias cell, with up and down both asserted and its output held at the lock voltage (vmid for ``cp_prop``, each multiplier's coarse lock point for ``cp_int``) through a sense source. A steering pump delivers its source noise only during the reset overlap, so its white PSD is scaled by ``pfd_reset`` times the reference frequency and its flicker coefficient by the square of that. R_p adds 4kT/R_p into the fine node.

The reference's noise is the thermal noise of the 50 Ω source averaged over the reference edge up to its crossing at the detector's input, over that edge's slope. The phase noise of the source itself is outside the design and is not counted. The detector, feedback divider, divider, converter and driver are taken edge by edge. In a short transient of the detector with both pumps and the feedback divider clocked through a driver, and in the oscillator run for the divider chain, each node on the path to the ``up``, ``dn`` and ``fb`` rising edges and to the ``clk0`` rising edge is examined at its crossing. The white noise of the devices that drive the node and of its resistors is integrated on the node's capacitance from the start of the edge to its crossing, over the node's slope. The capacitance and conductance come from an ac analysis of the node with every element on it and their other terminals held at their sampled voltages. A node that settles within that time is limited to white/(4GC). The detector's transient runs under a 2 ps step limit, and once more under 1 ps if it stops on a step too small. Errors of the detector and feedback divider repeat once a reference period, and those of the divider chain once an output period, and each is therefore white up to its Nyquist frequency.

Figures
-------

``budget(folder, params, mults=None, band=None)`` takes a parameter file's path or its values, runs its simulations in ``folder`` at the corner that signoff hands over and returns these figures. It writes the spectra by source (``noise_spectra_mNN.txt``), every kick's step (``noise_kicks_mNN.txt``) and each device's and edge's share (``noise_details_mNN.txt``) for each multiplier to the folder.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``jitter_ps``, ``jitter_mult``
     - estimated rms jitter of the output clock over ``band`` (10 kHz to 125 MHz), every source, at the worst multiplier, and that multiplier
   * - ``jitter_m26_ps`` to ``jitter_m32_ps``
     - the same at each multiplier
   * - ``jitter_osc_ps``, ``jitter_bias_ps``, ``jitter_pump_ps``, ``jitter_rp_ps``, ``jitter_ref_ps``, ``jitter_pfd_fb_ps``, ``jitter_div_buf_ps``
     - each source alone at the worst multiplier
   * - ``jitter_flicker10_ps``
     - ``jitter_ps``'s multiplier with every flicker coefficient ten times higher, a sensitivity
   * - ``noise_osc_band``, ``noise_coarse_v``, ``noise_kf_ghz_v``
     - the oscillator's band, coarse voltage and Kf at the worst multiplier
   * - ``vco_vbn_gain_ghz_v``, ``vbn_noise_nv_rthz_1mhz``
     - the oscillator's gain from vbn there, and the noise density of vbn at 1 MHz
   * - ``vco_free_dbc_1mhz``, ``osc_flicker_corner_hz``
     - the free-running oscillator's phase noise at 1 MHz and its flicker corner
   * - ``isf_kicks``, ``isf_residual_fs``, ``isf_ring_rms_ps_per_fc``
     - kicks in the run at the worst multiplier, rms residual of the step fits (the largest over the multipliers), rms sensitivity of the ring nodes
   * - ``isf_linearity_mult``, ``isf_second_order``, ``isf_double_miss``, ``isf_group_spread``
     - the multiplier of the linearity groups (28), the linearity checks below and the spread of phase within a group (cycles)
   * - ``noise_cpu_seconds``
     - CPU time of the simulations

Results
-------

The figures below are estimates on the schematic from the ``model`` bench of commit 30eeef5 (``signoff sim signoff/weiqpll.toml model --corner C``), with the bias core of 1008 nm devices, R_p at 41 kΩ and the resized divider, converters and drivers. The runs shared the machine with other bench runs. The limit is the specification's 4.0 ps, and the row holds at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - rms jitter, 10 kHz to 125 MHz (ps)
     - N = 26
     - N = 28
     - N = 30
     - N = 32
   * - tt
     - 2.67
     - 2.67
     - 2.81
     - 2.69
   * - slow
     - 3.40
     - 3.27
     - 3.64
     - 3.44
   * - fast
     - 2.20
     - 2.29
     - 2.32
     - 2.35

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - at the worst multiplier
     - tt (N = 30)
     - slow (N = 30)
     - fast (N = 32)
   * - oscillator, high-passed
     - 2.03
     - 2.93
     - 1.82
   * - bias cell's noise on vbn
     - 1.71
     - 1.79
     - 1.30
   * - pumps
     - 0.88
     - 1.13
     - 0.67
   * - R_p
     - 0.27
     - 0.34
     - 0.20
   * - detector and feedback divider
     - 0.11
     - 0.16
     - 0.07
   * - divider, converter, driver
     - 0.04
     - 0.12
     - 0.03
   * - total
     - 2.81
     - 3.64
     - 2.35
   * - every flicker coefficient ten times higher (sensitivity)
     - 3.88
     - 4.61
     - 3.24
   * - band, coarse (V), Kf (GHz/V)
     - 11, 0.317, 0.985
     - 14, 0.324, 1.005
     - 7, 0.340, 0.963
   * - oscillator's gain from vbn (GHz/V), vbn noise at 1 MHz (nV/√Hz)
     - 16.2, 11.4
     - 14.4, 13.1
     - 16.2, 9.0
   * - free-running oscillator at 1 MHz (dBc/Hz), flicker corner (MHz)
     - −75.8, 0.66
     - −73.6, 0.30
     - −76.1, 0.72
   * - CPU seconds of ``budget``
     - 464
     - 380
     - 385

In this budget the oscillator's own devices are the largest source at every corner. The bias cell's noise on vbn reaches the ring through the floor device, a three-to-one copy of the vbn diode, and the oscillator's gain from vbn is about 16 times its fine gain. With the core of 4 and 16 fins at 42 nm, vbn's noise at 1 MHz was 25.3 nV/√Hz at tt and this share 3.76 ps of 4.82 ps (``model`` bench of 20bcfbb). The core of 1008 nm devices lowered it to 11.4 nV/√Hz and 1.71 ps (Oscillator noise from the bias on vbn). Part of that fall is a fault of the budget, which takes vbn's white level at its 100 MHz point while the long core's gate capacitance puts vbn's pole near 20 to 30 MHz. With the spectrum taken as simulated the share is 2.99 ps at tt and the estimate 3.73 ps at tt and 3.96 ps at slow (``model`` bench of 6130f98), and that budget is not yet in this design. A decoupling of 2 pF on vbn was tried before and taken out again, because it removed only about a tenth of the former share within the sequencer's bias wait of 0.08 µs. R_p was lowered from 45 to 41 kΩ to hold the largest bandwidth under 13 MHz, which lowers the bandwidth by about 9% and lets a little more of the oscillator's noise through. With ten times the flicker coefficients the estimate would reach 4.61 ps at slow, so the row's margin rests on the BSIM-CMG defaults.

Accuracy and omissions
----------------------

The ring kicks are nearly linear. With each step taken as a·q + b·q², the +1 and −1 fC kicks of the linearity groups give b·q, and the +2 fC kick is checked against the step that they predict. These checks hold only while a group's three kicks meet one phase, which needs the oscillator within about 0.2% of the parameter file's frequency, so ``budget`` prints the spread of phase within a group (``isf_group_spread``). The mirror's sensitivity, which sets the oscillator's figure, comes from 0.5 fC kicks that settle within two periods.

The following are not counted: the noise of vmid behind R_p, the band and trim switches, supply noise and the phase noise of the reference source. Flicker noise is taken as one process modulated over the cycle. The divider is injection locked to the oscillator, which suppresses the divider's noise, and the chain's noise enters the loop through the feedback from phase 0, but both are ignored, so the divider chain's figure is an upper estimate.
