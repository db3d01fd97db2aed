Noise budget
============

ngspice has no periodic noise analysis, and its devices are silent in a transient. The jitter of weiqpll is therefore an estimate, made by ``pllsim.noise.budget`` from simulated sensitivities and the device noise that ``.noise`` gives at sampled bias points, and combined through the linear model of the loop. No figure here is the jitter of a noise simulation of the closed loop.

Oscillator
----------

The oscillator runs as the ``vco`` bench builds it, with its bias cell, the divider, four converters and the prescaler as loads, plus a driver and its 20 fF lane load on phase 0. It runs in the band whose ``osc_f_NN`` lies nearest the target at vmid, with fine at vmid and coarse at the voltage that the parameter file's fit puts on target (7.0 GHz for multiplier 28). The transient takes 200 steps a cycle. After 1.5 ns of settling, 28 charge kicks are placed in the one run. Each is a 2 ps triangle. The kicks go onto the six ring nodes (12 kicks of 1 fC), the starved rails ``vp0`` to ``vn2`` (6 of 1 fC), the control mirror's gates ``pc`` and ``nc`` (4 of 0.5 fC), and two linearity groups of +1, −1 and +2 fC at one phase each. A kick's fraction of the period follows the golden ratio, so each node is kicked at spread phases.

The timing step of each kick is fitted from the ck and ckb rising edges on both sides of it, with one period, one offset for each series and one for each side. Edges within 1.2 periods after a ring kick, or 2.1 periods after a control kick, are left out. The local fit keeps the slow drift of the period during the run out of the steps, so no unkicked run is needed. The six ring nodes share one sensitivity function of the phase after the node's own rising crossing, and so do the three ``vp`` rails and the three ``vn`` rails. The ``pc`` and ``nc`` sensitivities do not depend on phase.

Every device with its drain or source on a kicked node is then placed alone, at the terminal voltages of 16 instants of one cycle before the first kick, with every terminal on a source. A zero-volt source senses its drain current for ``.noise`` (``dec 1 1k 1g``). Every noise deck selects the Sparse solver, because ngspice refuses ``.noise`` under KLU. The PSD at 1 GHz is taken as white, and the flicker coefficient is the median of the excess below 1 MHz times the frequency. A device whose source is held only by a resistor to a rail (``Ncoarse``, ``Nfine``) keeps that resistor, so its degeneration and the resistor's noise are counted.

For each device, the sensitivity is that of its drain node less that of its source node. The white part of the free-running timing PSD is the cycle mean of sensitivity squared times white PSD, and the flicker part is the square of the cycle mean of sensitivity times the root of the flicker coefficient, both over (2πf)². The output clock keeps the oscillator's timing, so its phase noise is 6 dB below the oscillator's.

Loop
----

The loop is the linear charge-pump model of the parameter file's own values: Kf and Kc of the band, the mean of the up and down currents of each pump, ``rp``, ``crip``, ``cint`` and N. The detector's sampling enters as a zero-order hold of one reference period. The shaping to the output's timing is:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Source
     - Shaping
   * - oscillator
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

Each pump is simulated with ``.noise`` on its own real bias cell, with up and down both asserted and its output held at the lock voltage (vmid for ``cp_prop``, the coarse lock point for ``cp_int``) through a sense source. A steering pump delivers its source noise only during the reset overlap, so its white PSD is scaled by ``pfd_reset`` times the reference frequency and its flicker coefficient by the square of that. R_p adds 4kT/R_p into the fine node.

The reference's noise is the thermal noise of the 50 Ω source averaged over the reference edge up to its crossing at the detector's input, over that edge's slope. The source's own phase noise is outside the design and is not counted. The detector, feedback divider, divider, converter and driver are taken edge by edge. In a short transient of the detector with both pumps and the feedback divider clocked through a driver, and in the oscillator run for the divider chain, each node on the path to the ``up``, ``dn`` and ``fb`` rising edges and to the ``clk0`` rising edge is examined at its crossing. The white noise of the devices that drive the node and of its resistors is integrated on the node's capacitance from the start of the edge to its crossing, over the node's slope. The capacitance and conductance come from an ac analysis of the node with every element on it and their other terminals held at their sampled voltages. A node that settles within that time is limited to white/(4GC). Errors of the detector and feedback divider repeat once a reference period, and those of the divider chain once an output period, so each is white up to its own Nyquist frequency.

Figures
-------

``budget(folder, params, mult=28, band=None)`` takes a parameter file's path or its values, runs its simulations in ``folder`` at the corner that signoff hands over and returns these figures. It writes the spectra by source (``noise_spectra_mNN.txt``), every kick's step (``noise_kicks_mNN.txt``) and each device's and edge's share (``noise_details_mNN.txt``) to the folder.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``jitter_ps``
     - estimated rms jitter of the output clock over ``band`` (10 kHz to 125 MHz), every source
   * - ``jitter_osc_ps``, ``jitter_pump_ps``, ``jitter_rp_ps``, ``jitter_ref_ps``, ``jitter_pfd_fb_ps``, ``jitter_div_buf_ps``
     - the same for each source alone
   * - ``noise_osc_band``, ``noise_coarse_v``
     - the oscillator's band and coarse voltage in the kicked run
   * - ``vco_free_dbc_1mhz``, ``osc_flicker_corner_hz``
     - the free-running oscillator's phase noise at 1 MHz and its flicker corner
   * - ``isf_kicks``, ``isf_residual_fs``, ``isf_ring_rms_ps_per_fc``
     - kicks in the run, rms residual of the step fits, rms sensitivity of the ring nodes
   * - ``isf_second_order``, ``isf_double_miss``, ``isf_group_spread``
     - the linearity checks below and the spread of phase within a linearity group (cycles)
   * - ``noise_cpu_seconds``
     - CPU time of the simulations

Results
-------

The figures in this section were made with the first oscillator control current, before it was rebalanced for the temperature drift (vco band drift note). The current revision runs its control path at twice the current with half the header ratio, which lowers the oscillator's share, and its figures from the ``model`` bench are in the README. The figures are estimates for multiplier 28, on the schematic, from ``pllsim.noise.budget`` called outside CI at each corner with the ``SIGNOFF_*`` variables of that corner. The tt corner files are those of ``signoff sim signoff/weiqpll.toml loop --corner tt``. The slow and fast headers were written in the same form from the corners of the limits file, and the slow one is identical to the header of ``signoff sim signoff/weiqpll.toml model --corner slow``. At tt and slow ``budget`` read the parameter files that the block characterisation wrote at those corners (``tests/cases/params_tt.txt``, ``tests/cases/params_slow.txt``). At fast no such file existed yet, so it read a provisional file with the band that the ``loop`` bench chose, that band's frequency at vmid from a first noise run, the gains of the oscillator gains note scaled to 7.0 GHz and the currents of the pump currents note. The limit is the specification's 4.0 ps.

.. list-table::
   :header-rows: 1
   :widths: 40 14 10 10 10

   * - rms jitter, 10 kHz to 125 MHz (ps)
     - plan
     - tt
     - slow
     - fast
   * - oscillator, high-passed
     - 2.5
     - 3.32
     - 3.58
     - 2.74
   * - pumps
     - 2.0 with R_p
     - 0.88
     - 1.12
     - 0.71
   * - R_p
     -
     - 0.27
     - 0.34
     - 0.21
   * - reference
     - 0.8 with detector and feedback divider
     - 0.002
     - 0.002
     - 0.002
   * - detector and feedback divider
     -
     - 0.11
     - 0.16
     - 0.08
   * - divider, converter, driver
     - 1.0
     - 0.12
     - 0.23
     - 0.04
   * - total
     - 3.5
     - 3.45
     - 3.78
     - 2.84
   * - band, coarse (V)
     -
     - 9, 0.367
     - 12, 0.395
     - 4, 0.298
   * - free-running oscillator at 1 MHz (dBc/Hz)
     -
     - −71.8
     - −72.0
     - −73.0
   * - CPU seconds of ``budget``
     -
     - 171
     - 180
     - 153

The oscillator's share is over its plan budget at tt and slow, and the total leaves 0.22 ps of margin at slow (Oscillator noise from the control mirror). Multiplier 32 (8.0 GHz) is worse, with 3.67 ps at tt (band 11, oscillator 3.55 ps) and 3.85 ps at slow (band 14, oscillator 3.67 ps), so the worst case lies 0.15 ps inside the limit. The control mirror (``Npd``, ``Nsupply``, ``Nnd``, ``Nfloor``, ``Npm``) gives 74% of the free-running oscillator's white noise and 98% of its flicker noise at tt, and the flicker corner lies near 0.6 MHz. A charge on ``pc`` moves the edges about 20 times as far as the same charge on a ring node, because it modulates all three stages' starving current at once. The pumps' share is set mostly by the proportional pump's white noise during the reset overlap. ``doc/plots/phase_noise_tt.png`` shows the spectra of the tt run by source.

Accuracy and omissions
----------------------

The ring kicks are nearly linear. With each step taken as a·q + b·q², the +1 and −1 fC kicks of the linearity groups give b·q at 8% of the ring's rms sensitivity at tt, and the +2 fC kick misses the step that they predict by 12% of that rms. These checks hold only while a group's three kicks meet one phase, which needs the oscillator within about 0.2% of the parameter file's frequency. ``budget`` prints the spread (``isf_group_spread``), which was 0.006 cycles at tt, with the oscillator 0.18% above 7.0 GHz. At slow it ran 0.44% above and the spread reached 0.038 cycles, so the checks there (11% and 69%) say little about linearity. The local fits leave 7 fs rms at tt. The mirror's sensitivity, which sets the oscillator's figure, comes from 0.5 fC kicks that settle within two periods.

The following are not counted: the bias cell's noise on ``vbn`` into the oscillator's floor device, the noise of vmid behind R_p, the band and trim switches, supply noise and the reference source's own phase noise. Flicker noise is taken as one process modulated over the cycle. The divider is injection locked to the oscillator, which suppresses its own noise, and the chain's noise enters the loop through the feedback from phase 0, but both are ignored, so the divider chain's figure is an upper estimate. ``budget`` prints the CPU time of its simulations (``noise_cpu_seconds``).
