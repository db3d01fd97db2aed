Behavioural model
=================

The model is a set of real-number SystemVerilog modules in ``model/``, one for each block of the analog path, which Verilator runs together with the RTL of the control logic. Every number of the design is read from the parameter file named by ``+params=PATH`` at time 0, and none is typed into a module. The model bench writes that file from block simulations on the schematic at the corner it runs, and the model is therefore refitted at each corner. Modules use ``timescale 1ps/1fs``, so delays inside the model are real numbers of picoseconds, while the file holds SI units.

``pllsim/model.py`` builds one binary of the model, the logic and the testbench ``model/tb_model.sv`` with ``verilator --binary --timing -O1 -j 1``, and runs its scenarios. The binary takes about 40 s to build. A run of 5 µs of loop time takes 0.1 to 0.3 CPU seconds.

Top level
---------

.. list-table::
   :header-rows: 1
   :widths: 18 8 14 60

   * - Port
     - Dir
     - Type
     - Function
   * - ref_clk
     - in
     - logic
     - Reference edges from the testbench.
   * - en, hold, pump
     - in
     - logic
     - Bias enable, hold of both controls at vmid, enable of both pumps.
   * - band, trim
     - in
     - logic [3:0]
     - Oscillator band and divider trim.
   * - m0, m1
     - in
     - logic
     - Feedback divide select. {m1, m0} = 0 to 3 divides clk0 by 13 to 16.
   * - vco_scale
     - in
     - real
     - Multiplies the oscillator frequency. Nominal 1.0.
   * - div_scale
     - in
     - real
     - Multiplies the divider's self-oscillation and window edges. Nominal 1.0.
   * - vdiv, odiv, fb, clk0
     - out
     - logic
     - Prescaler outputs, feedback and phase 0.
   * - coarse, fine
     - out
     - real
     - Control voltages in V.

``+coarse0=V`` and ``+fine0=V`` preset the controls. Both default to 0 V with the bias off.

Block models
------------

In the equations below vm is the parameter ``vmid``, and V_mid(t) is the bias output.

.. list-table::
   :header-rows: 1
   :widths: 12 16 48 24

   * - Block
     - File
     - Behaviour
     - Parameters
   * - bias
     - ``bias_model.sv``
     - After en rises, V_mid(t) = vm·(1 − exp(−t/τ)) with τ = bias_settle / ln 100, updated in steps of τ/16, so that it is within 1% at bias_settle. The oscillator and divider run while the bias is ready, from bias_settle after en until en falls. With en low V_mid is 0.
     - vmid, bias_settle
   * - detector
     - ``pfd_model.sv``
     - Tri-state. A reference edge sets up and a feedback edge sets dn. Once both are set they are cleared pfd_reset later, and edges that arrive in that interval are absorbed by the reset. Both outputs follow their flops by pfd_delay.
     - pfd_reset, pfd_delay
   * - pumps
     - ``pump_model.sv``
     - I_prop = ip_up·up − ip_dn·dn and I_int = ii_up·up − ii_dn·dn while pump is high, and 0 otherwise.
     - ip_up, ip_dn, ii_up, ii_dn
   * - filter
     - ``lpf_model.sv``
     - C_rip·dV_f/dt = I_prop − (V_f − V_mid)/R_p and C_int·dV_c/dt = I_int, solved exactly between updates with the inputs held. It updates on every change of its inputs and on a tick of 100 ps (``+tick_ps``). With hold high both nodes are tied to V_mid. Each node stops at 0 V and at vdd.
     - rp, crip, cint, vdd, comp_low, comp_high, optional hold_r_fine, hold_r_coarse
   * - oscillator
     - ``osc_model.sv``
     - f = vco_scale·(f0 + kc·(V_c − vm) + kc2·(V_c − vm)² + K_f·(V_f − vm)) with K_f = kf + kfc·(V_c − vm) + kfc2·(V_c − vm)², from the entries of the band. ck and ckb toggle at every half cycle of the integrated phase. With ``+osc_start=C`` the phase starts at −C, so the first edge comes C cycles late and the prescaler's edges fall elsewhere among the reference edges.
     - osc_f_NN, osc_kc_NN, osc_kc2_NN, osc_kf_NN, osc_kfc_NN, osc_kfc2_NN
   * - divider
     - ``div_model.sv``
     - At each ck rising edge the input frequency is taken as the inverse of the last whole ck period, rising edge to rising edge. Inside [div_flo, div_fhi]·div_scale of the trim, i toggles on ck rising and q follows i on ck falling. Outside it, the same steps run on a clock of 2·div_fself·div_scale. ib and qb are the complements.
     - div_flo_NN, div_fhi_NN, div_fself_NN
   * - phases
     - ``pll_model.sv``
     - clk0, clk90, clk180 and clk270 are i, q, ib and qb with no added delay.
     -
   * - prescalers
     - ``pre_model.sv``
     - vdiv = ck/16 and odiv = clk180/8, each pre_delay behind its input edge.
     - pre_delay
   * - feedback divider
     - ``fbdiv_model.sv``
     - fb rises every 13 to 16 clk0 rising edges and is high for the lower half of the count. The ratio is taken at the end of each count. fb follows its count by fb_delay.
     - fb_delay

The characterisation measures kc and kc2 from coarse at 0.2 V, vmid and 0.5 V, and kf from fine at vmid ± 50 mV, at bands 0, 8 and 15, and interpolates them against frequency for the other bands. At band 8 it also measures the fine gain with coarse at 0.2 and 0.5 V. kfc and kfc2 are the slope and curvature of the fine gain against coarse through those three points, taken as shares of band 8's kf and scaled by the kf of each band, so K_f at the coarse points of the bandwidth and peaking extremes is the measured one. The ``model`` bench prints K_f at band 8 and coarse 0.2, 0.35 and 0.5 V (``kf_b08_c0p20_ghz_v`` and the like). At tt they were 0.941, 0.865 and 0.818 GHz/V in the bench of commit b675ad9 (``taskset -c 6 signoff sim build/weiqpll-patience.toml model --corner tt``, the project's configuration with ``patience = 3``), from block simulations on the schematic. A file without ``osc_kfc_NN`` and ``osc_kfc2_NN`` gives a K_f that does not follow coarse, and a file that gives only one of the two stops the run.

Because clk0 rises on a ck rising edge in the model, fb_delay and pre_delay carry the whole delay of the divider, converter, driver and divider or prescaler path.

The hold switches are modelled as ideal ties to V_mid unless the file gives ``hold_r_fine`` and ``hold_r_coarse`` (Ω), in which case each node returns to V_mid through that resistance while hold is high. The parameter reader of the characterisation does not accept those two names yet.

Phase integration
-----------------

The filter is exact between its updates, and the oscillator takes each control as linear between consecutive updates. The oscillator integrates its phase exactly under that assumption and extrapolates the next edge at the latest frequency. A control that the filter updates without changing it raises no event, so the filter also reports the time of its previous update, and the oscillator holds the control constant up to that time. Band and vco_scale changes are steps.

The tick sets how closely the piecewise-linear controls follow the exponential of the fine node. At N = 28 and coarse at vmid with the tt parameters, ticks of 200, 100, 25 and 10 ps gave bandwidths within 0.07% of one another.

Assertions
----------

Each assertion calls ``$error`` (printed for the first ten of a kind), is counted, and is listed with its time in the result file.

.. list-table::
   :header-rows: 1
   :widths: 14 60 26

   * - Kind
     - Condition
     - Checked in
   * - compliance
     - fine or coarse leaves [comp_low, comp_high] while pump is high. One count for each excursion.
     - filter
   * - window
     - The divider input lies outside the window of its trim while pump is high and hold is low.
     - divider
   * - clock
     - The oscillator frequency lies outside half to twice vco_scale·f0 of its band.
     - oscillator
   * - edges
     - A reference period, counted between half-period points, holds other than one feedback edge. Checked from pump on in the direct scenarios, and while lock is high in a cold start.
     - testbench

An absent band or trim entry, an unreadable parameter file, a line that is not a name and a finite number, or a repeated name stops the run with ``$fatal``.

Scenarios
---------

The scenario is chosen by ``+scenario=NAME`` and writes a plain result file named by ``+out=PATH``. The reference runs at 250 MHz. A run that has not finished after 200 µs of simulated time (``+limit_ns``) stops with ``$fatal``, so that a wait for an edge that never comes cannot hang it.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Scenario
     - Plusargs
     - Run
   * - closed_loop
     - mult, coarse0, step_ps, settle_ns (1000), record_ns (4000), band, trim
     - The band nearest N·250 MHz at vmid and the trim whose window centre is nearest are used unless given. vco_scale puts the lock point at coarse0 with fine at vm. The feedback is found with the pumps off, the reference is placed on the feedback edge two periods ahead, and the pumps turn on 1 ns before it. After settle_ns the reference is delayed by step_ps for record_ns.
   * - phase_step
     - band, trim, mult, coarse0, fine0, drift_ps, step_ps, edges (10)
     - The start of the loop bench's ten-cycle transistor run. vco_scale makes the free-running feedback period 4 ns plus drift_ps at fine = vm. The reference edge trails the predicted feedback edge by step_ps, one reference edge precedes it to pair the detector, and the pumps turn on 1 ns before it. The run ends after edges more reference edges.
   * - cold_start
     - mult, stop_ns (6000), auto_recal (1), vco_scale, div_scale, osc_start, vco_scale_end, ramp_ns
     - The control logic drives the model. rst_n is released after four reference edges, and four edges later ctrl is written with enable, auto_recal and mult. The logic's state, band, trim and lock are recorded at every reference edge. With vco_scale_end, vco_scale moves linearly to it over ramp_ns from the first cycle with lock high, one step a reference period.

``pllsim/model.py`` gives one function for each scenario.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Function
     - Returns
   * - ``build(folder)``
     - Path of the binary, built in ``folder/obj`` from ``model/*.sv``, ``logic/*.sv`` and the testbench.
   * - ``closed_loop(binary, params, mult, coarse_v)``
     - bw_mhz and peaking_db from a 5 ps step, the same from a 10 ps step (bw_check_mhz, peaking_check_db), linearity_pct, band, trim, vco_scale and the final controls. Every assertion count must be zero.
   * - ``cold_start(binary, params, mult)``
     - With ``vco_scale`` and ``osc_start`` for the sweep below. lock_us, flag_us, flag_drops, the final band, trim, state and status, and compliance_errors. Window, clock and edge assertions must be zero, and compliance assertions must be zero once lock is flagged. With ``vco_scale_end`` and ``ramp_s`` it also returns held (lock high throughout and the last 40 errors within ±10 ps), drift_drops, drift_error_ps and coarse_end_v, and lock_us is judged before the drift starts.
   * - ``phase_step(binary, params, band, trim, mult, coarse_v, fine_v, drift_s, step_s, edges=10)``
     - The phase error (fb minus reference, s) at the first reference edge and at each of the edges that follow it, edges + 1 values. Every assertion count must be zero.

Each function raises ``ModelError`` on a missing binary or parameter file, a run that exits non-zero, a result file that is incomplete or does not parse, or an assertion count that the scenario does not allow.

Analyses
--------

The phase error at a reference edge is the nearest feedback edge minus that edge, and is undefined where no feedback edge lies within half a period.

For bandwidth and peaking, the closed-loop scenario is run three times, without a step and with the two steps. The step response is the difference between the errors of a stepped run and of the run without the step, measured against the unstepped reference and divided by the step, from the first stepped edge on. Subtracting the run without the step removes the slow settling from the preset start and the offset that pump mismatch leaves. The response must end within 5% of 1. The impulse response h[n] is its first difference, the magnitude ``|H(f)|`` of its transform is taken zero-padded to at least 65536 points, the peaking is the largest ``|H|`` in dB over its DC value, and the bandwidth is the first frequency where ``|H|`` falls 3 dB below the DC value. On a sampled second-order loop of known natural frequency and damping the analysis returns the closed-form −3 dB frequency within 1% (``tests/test_model.py``).

The lock time is the time from the write of enable to the first reference edge after which the phase error stays within ±10 ps to the end of the run. At least 40 reference edges must follow it, or the run is too short to show lock and fails. The flag time is the first reference cycle with lock high after enable.

The phase at which the loop closes decides whether coarse slews through the band's residual at once or fine holds the residual as a static phase error that the integral path works off, and a change of 0.01% in the oscillator can move a start from one case to the other. The ``model`` bench therefore runs each multiplier's cold start over a sweep (``SWEEP_SCALES`` and ``SWEEP_STARTS`` of ``pllsim/model.py``): ``vco_scale`` from 0.998 to 1.002 in 11 steps, which moves the feedback's phase at closing by about ±2.4 ns and the residual by ±0.2%, and the first edge 0 to 35 ck cycles late in 8 steps, which places the closing over a whole reference period. ``slowest_start`` takes the slowest of the 88 runs, the lowest ``vco_scale`` and then ``osc_start`` on a tie, and the bench prints it with its case as ``lock_sweep_us_nNN``, ``lock_sweep_scale_nNN`` and ``lock_sweep_start_nNN``, and the slowest multiplier as ``lock_sweep_us`` (row ``lock_time_sweep``). ``lock_us`` is the run at ``vco_scale`` 1.0 and ``osc_start`` 0. The sweep takes about 90 CPU seconds a corner.

Results
-------

All figures in this section are from the model, with the parameters of ``tests/cases/params_tt.txt``, which the characterisation wrote from block simulations on the schematic at tt. These runs were made with the first oscillator control current, before it was rebalanced for the temperature drift (vco band drift note), so they describe that revision. The figures of the current revision, from the ``model`` and ``loop`` benches, are in the README.

Closed loop at tt, 5 ps step (``closed_loop`` for each multiplier and coarse voltage):

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 18 18 18 16

   * - N
     - band
     - trim
     - coarse 0.2 V
     - coarse 0.35 V
     - coarse 0.5 V
     - linearity
   * - 26
     - 8
     - 8
     - 12.30 MHz, 0.47 dB
     - 10.87 MHz, 0.41 dB
     - 9.91 MHz, 0.31 dB
     - 0.07%
   * - 28
     - 9
     - 6
     - 12.14 MHz, 0.48 dB
     - 10.75 MHz, 0.41 dB
     - 9.80 MHz, 0.31 dB
     - 0.07%
   * - 30
     - 10
     - 4
     - 11.95 MHz, 0.49 dB
     - 10.59 MHz, 0.41 dB
     - 9.65 MHz, 0.31 dB
     - 0.07%
   * - 32
     - 11
     - 3
     - 11.79 MHz, 0.49 dB
     - 10.48 MHz, 0.42 dB
     - 9.56 MHz, 0.32 dB
     - 0.07%

The bandwidth moves with coarse because vco_scale, which sets the lock point, scales Kf as well, and kc2 raises Kc at low coarse. Once the model followed K_f against coarse, the same bench of commit b675ad9 at tt gave 13.36 MHz at N = 26 and coarse 0.2 V and 8.55 MHz at N = 32 and coarse 0.5 V, with 0.47 dB of peaking at most, so the largest bandwidth missed the 13 MHz row (Bandwidth above its range at coarse 0.2 V). R_p was then lowered from 45 to 41 kΩ, and the bench of commit 20bcfbb gives 7.62 to 11.91 MHz at tt and 7.19 to 11.48 MHz at slow, with 0.55 and 0.49 dB of peaking at most. Each case took 0.6 to 1.0 CPU seconds for its three runs.

The hand evaluation of the loop (Loop values redone from the measured oscillator gain) gives 10.3 MHz and 0.42 dB at tt. The same continuous-time loop gain, evaluated with this file's parameters at N = 28 and coarse 0.35 V, gives 10.20 MHz and 0.40 dB, and the model gives 10.75 MHz and 0.41 dB, 5% wider. The difference comes from sampling. The detector delivers the proportional charge once a reference period as a short pulse, and a linear sampled-data evaluation of the same loop, with that charge decaying through R_p·C_rip over each period, gives 10.65 MHz and 0.41 dB. The last 1% is the detector delay and the finite width of the pulses, which only the model holds.

Phase step at tt (``phase_step`` with band 9, trim 6, N = 28, coarse 0.363 V, fine 0.35 V, drift 4.50 ps and the feedback 100 ps ahead, against the ten-cycle transistor run of ``signoff sim signoff/weiqpll.toml loop --corner tt``, schematic):

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 8 8 8 8 8 8 8 8 8

   * - edge
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - model (ps)
     - −100.0
     - −78.3
     - −56.4
     - −38.0
     - −23.4
     - −12.0
     - −3.1
     - 3.8
     - 9.1
     - 13.2
     - 16.3
   * - transistors (ps)
     - −100.1
     - −74.4
     - −48.7
     - −28.7
     - −13.6
     - −1.9
     - 7.3
     - 14.4
     - 19.8
     - 23.8
     - 26.8

The model corrects 48.5 ps more than the drift over the first three cycles, and the transistors 57.8 ps. The fine control falls by 13.6 mV in the model over the first cycle and by 16.3 mV on transistors, so the model's proportional kick is about 17% smaller than the circuit's. The largest difference of the two trajectories is 10.7 ps.

That table is from an earlier form of the ``loop`` bench, which started the transistor run from a supply ramp with the bias unsettled and judged the largest difference of the two records.

Comparison with the transistors
-------------------------------

The ``loop`` bench runs the ``phase_step`` scenario beside its ten-cycle transistor run at every corner, with the model read from ``tests/cases/params_<corner>.txt``, and prints the agreement as ``model_err_pct`` (row ``model_agreement``, at most 20%). Both records hold the phase error e[n] at the first reference edge (n = 0, about −100 ps) and at the ten that follow. Both start from the same band, trim, coarse and fine voltages and the same free-running drift d, which the transistor run measures with the pumps off over the same ten cycles.

Each record is reduced to its correction rate ρ, the share of the phase error that the loop takes back in one reference cycle, fitted by least squares to e[n+1] − e[n] − d = −ρ·e[n] for n = 0 to 9:

.. math::

   \rho = -\frac{\sum_{n=0}^{9} \left(e[n+1] - e[n] - d\right)\, e[n]}{\sum_{n=0}^{9} e[n]^2}
   \qquad
   \mathrm{model\_err\_pct} = 100\,\frac{\lvert \rho_t - \rho_m \rvert}{\rho_m}

with ρ_t from the transistors and ρ_m from the model. The first errors of the two records must agree within 2 ps, because both runs place that edge by construction, and ρ_m must exceed 0.01. A record of other than the other's length, a value that is not finite or a model that fails either condition stops the bench.

Over ten cycles the loop acts through its proportional path. A detector pulse of width |e| leaves the charge I_p·|e| on the fine node, which returns to vmid through R_p. While it does, the oscillator moves the feedback edge by K_f·I_p·R_p·|e|/f in all (f the oscillator frequency), most of it within the same reference cycle and the rest, exp(−T/(R_p·C_rip)) of it, in the next. While the error changes little from one cycle to the next, ρ is therefore close to K_f·I_p·R_p/f, and an error in K_f, I_p or R_p therefore appears in ρ at its full size, and one in C_rip only through how the kick divides between two cycles. With the tt parameters of c1e5790 at band 9, trim 7, coarse 0.36 V, a drift of +2.65 ps and vco_scale 1.0137, K_f·I_p·R_p/f is 0.201 and the rate fitted to the model's record 0.204. The largest difference of the two records, which the bench also prints (``model_largest_difference_ps``), reads a gain error at a third to a half of its size, because both records end near the same phase.

Both proportional pump currents of the model were scaled in its parameter file alone and compared with the unscaled model at each corner's band, trim and drift of the CI run of fc28595, in ``phase_step`` runs of the model built at c1e5790 (model only, no bench) (band 9, trim 7, +2.65 ps at tt, band 13, trim 4, +13.66 ps at slow, band 3, trim 7, −3.63 ps at fast, coarse 0.36 V at tt and 0.35 V elsewhere):

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - I_p scaled by
     - 0.7
     - 0.9
     - 1.1
     - 1.4
   * - tt
     - 26.6%
     - 8.8%
     - 8.7%
     - 34.4%
   * - slow
     - 28.8%
     - 9.6%
     - 9.6%
     - 38.0%
   * - fast
     - 26.8%
     - 8.9%
     - 8.8%
     - 34.9%
   * - old figure, tt
     - 13.8%
     - 4.3%
     - 4.0%
     - 14.4%

The last row is the largest difference in percent of the step, as the bench judged it before. ``tests/test_loop_bench.py`` repeats the scaled runs on a model built as the bench builds it, at coarse 0.35 V, and requires 0.7 and 1.4 above 20%, 0.9 and 1.1 below.

The drift enters both fits, so an error δ in it moves ρ_t by δ·Σe[n]/Σe[n]². In the tt record above, 1 ps a cycle more drift lowers ρ by 0.015, about 7% of it. The transistor run therefore starts with its bias settled and takes the drift from the ten cycles themselves (``doc/notes/loop-model-agreement.md``).

In ``taskset -c 5,7 signoff sim signoff/weiqpll.toml loop --corner slow`` at d92ada5 (schematic against ``params_slow.txt``) ρ_t was 0.2403 and ρ_m 0.1979, so ``model_err_pct`` read 21.4%. The transistors' first corrections are 1.22 to 1.24 times the model's, in step with the fine control's fall over the first cycle (16.7 mV against 13.9 mV). ``doc/notes/loop-model-agreement.md`` gives the records.

Ten cycles are far shorter than the integral path's time constant (its zero lies near 0.9 MHz at tt), so the comparison does not test K_c, I_i or C_int. Those are compared with the circuit only through the block benches that fit them (the oscillator, pump and filter runs of the ``model`` bench) and through the settling run of the ``loop`` bench, which closes the loop on transistor pumps and filter around the behavioural oscillator.
