import concurrent.futures
import math
import os
import pathlib
import re
import sys
import threading
import time as clock

import numpy as np

from pllsim import behavioural, fit, measure, model, ngspice, params, report, shared
from pllsim.loopdeck import (LIMIT, PERIOD, RATIO, REFERENCE, RELEASE, VMID_PRESET, WINDOW, logic_source, phase_errors,
                             pll_deck, reference_source, settle_figures, static_line, supply)

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STEP = 100e-12
SETTLE_STOP = 2.0e-6

# bias start-up, judged within 1% of the final level as bias_settle is
BIAS_STOP = 150e-9
BIAS_TOLERANCE = 0.01
BIAS_WAITS = 3
BIAS_NODES = ("vmid", "vbn", "vbp", "vtail", "ipump", "xbias.cn", "xbias.cp", "xbias.rs", "xbias.su1", "xbias.su2",
              "xbias.start", "xbias.vrefh", "xbias.rbot", "xbias.vtop", "xbias.om", "xbias.o1", "xbias.oa",
              "xbias.rx", "xbias.mtop")
# R4 of the bias cell carries the whole pump reference current
PUMP_REFERENCE_OHMS = 22.5e3
PROBE_STOP = 57e-9
# the probe is read as it runs, so that the ten cycles can start once their edge is known
PROBE_CHECKS = tuple(moment * 1e-9 for moment in range(10, 62, 2))
PROBE_WATCHED = "v(xpll.fb) v(xpll.vmid) v(xpll.vbn) v(xpll.xbias.rx) v(vdd)"
DRIFT_PERIODS = 2
CYCLES = 10
# probe extension, at most twice
PROBE_RUNS = 3
# the long bias core settles within about 15 ns of en in the probe, which puts the step's edge near 45 ns
PROBE_MOST_PERIODS = 24
START_TOLERANCE = 0.02
# below this the model's rate is no scale to judge the transistors' against
LEAST_RATE = 0.01


def log(text):
    print(text, file=sys.stderr, flush=True)


# progress goes to stderr and must hold no "=" and no failure words, which signoff would read as a figure or a
# failed run
PROGRESS_PREFIX = "loop |"
NOT_PROGRESS = re.compile(r"=|^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                          r"timestep too small|no such command|is not a valid|undefined parameter|unable to open|"
                          r"failed to|cannot open|mismatched|too (few|many) parameters", re.I)


def progress_line(text, now=None):
    """The line that progress prints: the prefix, the wall-clock time and the text."""
    stamp = clock.strftime("%H:%M:%S", clock.localtime(now))
    if NOT_PROGRESS.search(text) or "\n" in text:
        raise ValueError(f"a progress line must be one line and read as neither a figure nor an error: {text!r}")
    return f"{PROGRESS_PREFIX} {stamp} | {text}"


def progress(text):
    print(progress_line(text), file=sys.stderr, flush=True)


def figure(figures, name):
    """A figure that a progress line quotes; a missing or unfinite one fails rather than print a blank."""
    value = figures.get(name)
    if value is None or not math.isfinite(float(value)):
        raise measure.MeasureError(f"the figure {name} is {'missing' if value is None else value}, so it cannot be shown")
    return value


def check_line(moment, errors, figures):
    """What a check of the settling run shows: the phase error at the last reference edge, the worst of the last
    WINDOW cycles against the lock limit, coarse, and whether the check finds lock."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise measure.MeasureError("a settling check has no phase error to show")
    verdict = "locked" if figure(figures, "settle_locked") else "not locked yet"
    return (f"settling run at {moment * 1e6:.3f} us: phase error {errors[-1] * 1e12:+.1f} ps, worst "
            f"{figure(figures, 'settle_error_ps'):.1f} ps over the last {min(WINDOW, errors.size)} cycles "
            f"(limit {LIMIT * 1e12:g} ps), coarse {figure(figures, 'settle_coarse_v'):.3f} V, {verdict}")


def stage_line(stage, cpu=None, detail=""):
    """A stage's start (cpu None) or end, with its CPU seconds."""
    if cpu is None:
        return f"{stage}: started"
    if not (math.isfinite(cpu) and cpu >= 0):
        raise measure.MeasureError(f"the CPU time {cpu!r} of the {stage} is not a time")
    return f"{stage}: done{', ' + detail if detail else ''}, {cpu:.0f} CPU s"


def children_cpu(before, after):
    """CPU seconds of the children waited for between two os.times() readings."""
    # each clock is differenced alone: summing first can leave -3e-14 for no time at all
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


SUMMARY = ("band", "trim", "settle_locked", "settle_time_us", "power_mw", "model_err_pct", "locked", "cpu_seconds")


def summary_lines(figures):
    """The short account that ends the run, from the printed figures; a missing one fails."""
    value = {name: figure(figures, name) for name in SUMMARY}
    yes = {1: "yes", 0: "no"}
    return [
        "summary",
        f"  band {value['band']}, divider trim {value['trim']}",
        f"  settling run: settled {value['settle_time_us']:.3f} us after the first reference edge, "
        f"lock held over the last {WINDOW} cycles: {yes[int(value['settle_locked'])]}",
        f"  power {value['power_mw']:.2f} mW over the ten transistor cycles",
        f"  model against transistors: {value['model_err_pct']:.1f}% apart in correction rate",
        f"  lock: {yes[int(value['locked'])]}, in {value['cpu_seconds']:.0f} CPU s",
    ]


# 6 and 10 ps stopped on a step too small at tt, so 4 ps, and a run that stops under it is made again at 3 ps
SETTLE_STEPS = (4e-12, 3e-12)
SETTLE_VECTORS = "v(ref) v(fb) v(fine) v(coarse) v(vmid)"
# judged every five reference cycles from 0.3 us on, ending at the first check that finds it settled
SETTLE_CHECKS = [0.3e-6 + 5 * PERIOD * k for k in range(85)]


def settle_analysis(stop, step):
    return f"tran {step * 1e12:g}p {stop:.6e} 0 {step * 1e12:g}p uic"


def too_small(error):
    return "timestep too small" in str(error).lower()


def log_retry(name, step, finer):
    log(f"{name}: step too small under a {step * 1e12:g} ps limit, run again at {finer * 1e12:g} ps")


def settling_deck(model, first_fb, first_ref, pumps=True):
    return "\n".join([
        "loop settling run, behavioural oscillator and dividers",
        ngspice.corner_includes(),
        f'.include "{ROOT}/analog/pfd.sp"',
        ".option method=trap klu",
        supply(ramp=1e-9),
        reference_source(first_ref) if first_ref else "Vref ref_src vss 0\nRref ref_src ref 50",
        logic_source("en", "en", [(0, "{vdd}")]),
        logic_source("hold", "hold", [(0, "{vdd}"), (RELEASE, "0")]),
        logic_source("pump", "pump", [(0, "0"), (RELEASE, "{vdd}")]) if pumps else static_line("pump", "pump", False),
        "Xbias vdd vss en vbn vbp vmid vtail ipump bias",
        "Xpfd vdd vss ref fb up upb dn dnb pfd",
        "Xprop vdd vss pump up upb dn dnb ipump fine cp_prop",
        "Xint vdd vss pump up upb dn dnb ipump coarse cp_int",
        "Xfilter vdd vss vmid hold fine coarse lpf",
        behavioural.oscillator_and_dividers(model, RATIO, first_fb),
        ".end",
    ])


def settling_run(folder, model, band):
    """Transistor bias, detector, pumps and filter around the behavioural oscillator and dividers.

    A short run without the reference first finds the first feedback edge after release, and the reference
    is then placed 100 ps behind it so the detector has paired every edge before the pumps turn on."""
    begin = clock.thread_time()
    for number, step in enumerate(SETTLE_STEPS):
        try:
            figures = settling_attempt(folder, model, step)
            break
        except ngspice.SimulationError as error:
            if number + 1 == len(SETTLE_STEPS) or not too_small(error):
                raise
            log_retry("settle", step, SETTLE_STEPS[number + 1])
            progress(f"settling run: made again at a {SETTLE_STEPS[number + 1] * 1e12:g} ps step limit")
    # both runs are in this thread's library, so its time holds every attempt
    figures["settle_cpu_seconds"] = clock.thread_time() - begin
    return figures


def settling_check(partial, first_ref):
    """Whether the settling run has locked by the end of the record so far, shown as a progress line."""
    _, errors, figures = settle_figures(partial, first_ref)
    progress(check_line(float(partial["time"][-1]), errors, figures))
    return bool(figures["settle_locked"])


def settling_attempt(folder, model, step):
    planned = RELEASE + 2e-9
    probe_stop = RELEASE + PERIOD + 1e-9
    probe = shared.run_until(settling_deck(model, planned - STEP, None, pumps=False), folder, "settle_probe",
                             settle_analysis(probe_stop, step), probe_stop, SETTLE_VECTORS.split(), [],
                             lambda partial: False)
    level = float(os.environ.get("SIGNOFF_VDD", "0.7")) / 2
    edges = measure.crossings(probe["time"], probe["fb"], level, "rise")
    edges = edges[edges > RELEASE + 0.5e-9]
    if edges.size == 0:
        raise measure.MeasureError("the behavioural feedback gave no edge after release")
    first_ref = float(edges[0]) + STEP
    reference_start = first_ref - math.floor((first_ref - 1e-9) / PERIOD) * PERIOD
    # the run ends at the first check that finds it settled, as the whole run would be judged there
    data = shared.run_until(settling_deck(model, planned - STEP, reference_start), folder, "settle",
                            settle_analysis(SETTLE_STOP, step), SETTLE_STOP, SETTLE_VECTORS.split(), SETTLE_CHECKS,
                            lambda partial: settling_check(partial, first_ref))
    edges, errors, figures = settle_figures(data, first_ref)
    figures["settle_stop_us"] = data["time"][-1] * 1e6
    figures["settle_step_ps"] = step * 1e12
    np.savetxt(folder / "settle_errors.txt", np.column_stack([edges, errors]), header="reference_edge_s phase_error_s")
    return figures


def bias_levels(data, vdd, rscale, prefix=""):
    """vmid and vbn in volts and the pump reference current in amperes, one value a sample."""
    current = (vdd - data[f"{prefix}xbias.rx"]) / (PUMP_REFERENCE_OHMS * rscale)
    return {"vmid": data[f"{prefix}vmid"], "vbn": data[f"{prefix}vbn"], "ipump": current}


def settling_time(time, levels, start=0.0, tolerance=BIAS_TOLERANCE, until=None):
    """The latest time after start at which any of the levels lies outside tolerance of its value at until
    (the end of the record by default); 0 if none ever does."""
    time = np.asarray(time, dtype=float)
    end = time[-1] if until is None else until
    if time.size < 2 or not start <= end <= time[-1]:
        raise measure.MeasureError("the record does not reach the time its levels are judged at")
    latest = start
    for name, values in levels.items():
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"{name} does not pair with the time axis or is not finite")
        final = float(np.interp(end, time, values))
        if final == 0:
            raise measure.MeasureError(f"{name} ends at zero, so no tolerance can be set on it")
        outside = np.nonzero((time >= start) & (time <= end) & (np.abs(values - final) > tolerance * abs(final)))[0]
        if outside.size:
            latest = max(latest, float(time[min(outside[-1] + 1, time.size - 1)]))
    return latest - start


def bias_deck(stop, name):
    return "\n".join([
        "bias start-up with both pumps and the filter as its load",
        ngspice.corner_includes(),
        ".option method=trap klu",
        supply(ramp=1e-9),
        logic_source("en", "en", [(0, "{vdd}")]),
        static_line("hold", "hold", False),
        static_line("pump", "pump", False),
        static_line("up", "up", False),
        static_line("upb", "upb", True),
        static_line("dn", "dn", False),
        static_line("dnb", "dnb", True),
        "Xbias vdd vss en vbn vbp vmid vtail ipump bias",
        "Xprop vdd vss pump up upb dn dnb ipump fine cp_prop",
        "Xint vdd vss pump up upb dn dnb ipump coarse cp_int",
        "Xfilter vdd vss vmid hold fine coarse lpf",
        f".ic v(coarse)={VMID_PRESET} v(fine)={VMID_PRESET}",
        ngspice.control_block(f"tran 20p {stop:.6e} 0 20p uic", " ".join(f"v({node})" for node in BIAS_NODES + ("vdd",)),
                              name),
        ".end",
    ])


def bias_start(folder):
    """The bias cell from en, loaded as in the loop; returns its settled node voltages.

    Nothing it drives draws DC current once fine sits at vmid, so this is the state the loop's own bias reaches."""
    name = "bias_start"
    data = ngspice.run(bias_deck(BIAS_STOP, name), folder, name, stop=BIAS_STOP)
    vdd = float(np.mean(data["vdd"][data["time"] >= BIAS_STOP / 2]))
    levels = bias_levels(data, data["vdd"], float(ngspice.corner_param("rscale")))
    settle = settling_time(data["time"], levels)
    if BIAS_WAITS * settle > BIAS_STOP:
        raise measure.MeasureError(f"the bias settles {settle * 1e9:.1f} ns after en, too late for a "
                                   f"{BIAS_STOP * 1e9:.0f} ns run to show its final state")
    preset = {node: float(data[node][-1]) for node in BIAS_NODES}
    log(f"bias alone: settled {settle * 1e9:.1f} ns after en, vmid {preset['vmid']:.4f} V, vdd {vdd:.4f} V")
    return preset, {"bias_alone_settle_ns": settle * 1e9, "bias_cpu_seconds": data["cpu_seconds"]}


def start_edge(fb_edges, settle, lead=1e-9, periods=DRIFT_PERIODS):
    """The feedback edge that the step is placed on, and the free-running drift just before it.

    The edge is the first whose pump turn-on comes BIAS_WAITS settling times after en, with its steady periods
    all after the bias has settled."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    if not (math.isfinite(settle) and settle >= 0):
        raise measure.MeasureError(f"the bias settling time {settle!r} is not a time")
    steady = np.abs(np.diff(fb_edges) - PERIOD) < 0.02 * PERIOD
    for index in range(periods, fb_edges.size):
        if (fb_edges[index] - lead >= BIAS_WAITS * settle and fb_edges[index - periods] >= settle
                and np.all(steady[index - periods:index])):
            drift = (fb_edges[index] - fb_edges[index - periods]) / periods - PERIOD
            return float(fb_edges[index]), float(drift)
    raise measure.MeasureError(f"no feedback edge with {periods} steady periods before it comes "
                               f"{BIAS_WAITS} bias settling times ({BIAS_WAITS * settle * 1e9:.1f} ns) after en")


def free_errors(fb_edges, target, count=CYCLES):
    """The phase errors that the reference edges of the step would see with the pumps off: the feedback edges from
    target on, against a reference that starts STEP behind target."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    start = np.nonzero(np.abs(fb_edges - target) < 1e-15)[0]
    if start.size != 1 or start[0] + count >= fb_edges.size:
        raise measure.MeasureError(f"the run with the pumps off holds no {count} feedback periods after the step's edge")
    following = fb_edges[start[0]:start[0] + count + 1]
    if np.any(np.abs(np.diff(following) - PERIOD) >= 0.02 * PERIOD):
        raise measure.MeasureError("a feedback period with the pumps off is not steady")
    return following - target - STEP - PERIOD * np.arange(count + 1)


def step_edge(probe, rscale, level):
    """The bias settling time, the feedback edges, the step's edge and the drift before it, from a probe record."""
    settle = settling_time(probe["time"], bias_levels(probe, probe["vdd"], rscale, "xpll."))
    fb_free = measure.crossings(probe["time"], probe["xpll.fb"], level, "rise")
    target, drift_before = start_edge(fb_free, settle)
    return settle, fb_free, target, drift_before


def early_start(run_probe, decide, run_step):
    """Run the probe, and start the step as soon as a probe checkpoint gives its edge.

    The step is made again on the whole probe's edge if that differs. Returns the probe, the step and the
    CPU seconds of a step that did not stand."""
    early = {}
    cancel = threading.Event()
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        def watch(partial):
            if early:
                return
            try:
                edge = decide(partial)
            except measure.MeasureError:
                return
            early.update(edge=edge, at=float(partial["time"][-1]), run=pool.submit(run_step, edge, cancel))

        try:
            probe = run_probe(watch)
            edge = decide(probe)
        except BaseException:
            cancel.set()
            raise
        if early and abs(early["edge"] - edge) < 1e-15:
            log(f"loop step started at {early['at'] * 1e9:.1f} ns of the probe, on the edge the whole probe gives")
            return probe, early["run"].result(), 0.0
        wasted = 0.0
        if early:
            cancel.set()
            try:
                wasted = early["run"].result()["cpu_seconds"]
            except ngspice.Cancelled as stopped:
                wasted = stopped.cpu_seconds
            log(f"loop step started on the edge at {early['edge'] * 1e9:.3f} ns, but the whole probe gives "
                f"{edge * 1e9:.3f} ns, so it is made again")
    return probe, run_step(edge, None), wasted


def probe_checks(stop):
    """The checkpoints that fall inside a probe run to stop."""
    return tuple(moment for moment in PROBE_CHECKS if moment < stop)


def probe_for_cycles(run_probe, edges, watch):
    """Run the probe until CYCLES feedback periods follow the step's edge.

    A probe whose edge leaves too few periods before the stop is cut short and made again longer, within
    PROBE_RUNS runs and PROBE_MOST_PERIODS reference periods. Discarded runs add their CPU seconds."""
    stop, name, spent = PROBE_STOP, "probe", 0.0
    longest = PROBE_MOST_PERIODS * PERIOD
    for attempt in range(1, PROBE_RUNS + 1):
        seen, cancel = {}, threading.Event()

        def watch_stop(partial, stop=stop, seen=seen, cancel=cancel):
            watch(partial)
            if seen:
                return
            try:
                seen["edge"] = edges(partial)[1]
            except measure.MeasureError:
                return
            # even with every period 2% short, the tenth would fall after the stop
            if seen["edge"] + CYCLES * 0.98 * PERIOD > stop:
                cancel.set()

        try:
            probe = run_probe(stop, name, watch_stop, cancel)
        except ngspice.Cancelled as stopped:
            spent += stopped.cpu_seconds
            target = seen["edge"]
        else:
            try:
                fb_edges, target = edges(probe)
            except measure.MeasureError as missing:
                if stop >= longest:
                    raise measure.MeasureError(f"the step's edge does not come within the probe's limit of "
                                               f"{PROBE_MOST_PERIODS} reference periods: {missing}") from None
                target = None
            else:
                index = np.nonzero(np.abs(np.asarray(fb_edges) - target) < 1e-15)[0]
                if index.size == 1 and index[0] + CYCLES < len(fb_edges):
                    probe["cpu_seconds"] += spent
                    return probe
            spent += probe["cpu_seconds"]
        following = longest if target is None else math.ceil((target + (CYCLES + 1) * PERIOD) * 1e9 - 1e-6) * 1e-9
        if following > longest * (1 + 1e-9):
            raise measure.MeasureError(f"the step's edge falls at {target * 1e9:.2f} ns, too late for {CYCLES} feedback "
                                       f"periods within the probe's limit of {PROBE_MOST_PERIODS} reference periods "
                                       f"({longest * 1e9:.0f} ns)")
        where = "" if target is None else f" at {target * 1e9:.2f} ns"
        if following <= stop * (1 + 1e-9) or attempt == PROBE_RUNS:
            raise measure.MeasureError(f"{CYCLES} feedback periods do not follow the step's edge{where} within "
                                       f"{attempt} probe runs, the last of {stop * 1e9:.1f} ns")
        log(f"loop probe of {stop * 1e9:.1f} ns holds no {CYCLES} periods after the step's edge{where}, so it runs "
            f"again to {following * 1e9:.1f} ns")
        stop, name = following, f"probe{attempt}"
    raise AssertionError("unreachable")


def transistor_run(folder, band, trim, coarse, preset):
    """Ten reference cycles on transistors, started in lock with the feedback 100 ps ahead.

    A probe with the pumps off finds the bias settling and the feedback edges. The step run repeats it up to
    the pumps' turn-on, with the reference placed 100 ps behind a feedback edge."""
    vectors = ("v(xpll.fb) v(xpll.fine) v(xpll.coarse) v(clk0) v(clk180) v(ref) vsupply#branch "
               "v(xpll.vmid) v(xpll.vbn) v(xpll.xbias.rx) v(vdd)")
    rscale = float(ngspice.corner_param("rscale"))
    level = float(os.environ.get("SIGNOFF_VDD", "0.7")) / 2

    def cycles_run(target, cancel=None):
        first_ref = target + STEP
        stop = first_ref + CYCLES * PERIOD + 0.5e-9
        progress(stage_line("ten cycles") + f" on transistors, 1 ps, the step on the feedback edge at "
                 f"{target * 1e9:.3f} ns, to {stop * 1e9:.1f} ns")
        return ngspice.run(pll_deck("loop, ten reference cycles", band, trim, RATIO, coarse, first_ref - PERIOD,
                                    target - 1e-9, stop, vectors, "cycles", preset=preset),
                           folder, "cycles", stop=stop, cancel=cancel)

    def decide(record):
        return step_edge(record, rscale, level)[2]

    def run_probe(stop, name, watch, cancel):
        return ngspice.run(pll_deck("loop, feedback edges", band, trim, RATIO, coarse, None, None, stop, vectors, name,
                                    preset=preset, checks=probe_checks(stop), watched=PROBE_WATCHED),
                           folder, name, stop=stop, watch=watch, cancel=cancel)

    progress(stage_line("transistor probe") + f", pumps off, 1 ps, to {PROBE_STOP * 1e9:g} ns")
    probe, data, wasted = early_start(
        lambda watch: probe_for_cycles(run_probe, lambda record: step_edge(record, rscale, level)[1:3], watch),
        decide, cycles_run)
    settle, fb_free, target, drift_before = step_edge(probe, rscale, level)
    progress(stage_line("transistor probe", probe["cpu_seconds"], f"bias settled {settle * 1e9:.2f} ns after en"))
    progress(stage_line("ten cycles", data["cpu_seconds"] + wasted,
                        "with its early start made again" if wasted else ""))

    # drift taken over the ten cycles themselves, as the ring, divider and converters still settle after the bias
    free = free_errors(fb_free, target)
    drift = float(free[-1] - free[0]) / CYCLES
    bend = free - free[0] - drift * np.arange(free.size)
    first_ref = target + STEP
    pump_on = target - 1e-9
    log(f"loop bias settled {settle * 1e9:.2f} ns after en, pumps on at {pump_on * 1e9:.2f} ns, drift "
        f"{drift_before * 1e12:+.2f} ps a period before the step and {drift * 1e12:+.2f} over the ten cycles")
    edges, errors, counts = phase_errors({"time": data["time"], "ref": data["ref"], "fb": data["xpll.fb"]},
                                         start=first_ref - PERIOD / 2)
    clk_rises = measure.crossings(data["time"], data["clk0"], level, "rise")
    fb_rises = measure.crossings(data["time"], data["xpll.fb"], level, "rise")
    fb_rises = fb_rises[fb_rises >= first_ref - PERIOD / 2]
    per_cycle = [int(np.count_nonzero((clk_rises >= a) & (clk_rises < b))) for a, b in zip(fb_rises[:-1], fb_rises[1:])]
    count_ok = len(per_cycle) >= 9 and all(count == RATIO // 2 for count in per_cycle) and np.all(counts == 1)
    # the feedback is ahead, so the first correction must pull fine down
    fine_start = float(np.interp(first_ref - 0.1e-9, data["time"], data["xpll.fine"]))
    fine_after = float(np.interp(edges[1] - 0.1e-9, data["time"], data["xpll.fine"]))
    if errors.size != free.size:
        raise measure.MeasureError(f"{errors.size} phase errors with the pumps on against {free.size} with them off")
    correction = float(errors[3] - free[3])
    sign_ok = bool(errors[0] < 0 and fine_after < fine_start and correction > 0)
    window = (data["time"] >= first_ref) & (data["time"] <= edges[-1])
    current = -np.trapezoid(data["i(vsupply)"][window], data["time"][window]) / (edges[-1] - first_ref)
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    bias = bias_levels(data, data["vdd"], rscale, "xpll.")
    at_edges = {name: np.interp([edges[0], edges[-1]], data["time"], values) for name, values in bias.items()}
    np.savetxt(folder / "cycles_errors.txt", np.column_stack([edges, errors]), header="reference_edge_s phase_error_s")
    np.savetxt(folder / "free_errors.txt", np.column_stack([edges, free]), header="reference_edge_s free_error_s")
    return errors - bend, {
        "cycles_count_ok": int(count_ok),
        "cycles_sign_ok": int(sign_ok),
        "cycles_first_error_ps": float(errors[0]) * 1e12,
        "cycles_last_error_ps": float(errors[-1]) * 1e12,
        "cycles_fine_step_mv": (fine_after - fine_start) * 1e3,
        "cycles_correction_ps": correction * 1e12,
        "cycles_free_drift_ps": drift * 1e12,
        "cycles_drift_before_ps": drift_before * 1e12,
        "cycles_drift_bend_ps": float(np.max(np.abs(bend))) * 1e12,
        "cycles_bias_settle_ns": settle * 1e9,
        "cycles_pump_on_ns": pump_on * 1e9,
        "vmid_first_v": float(at_edges["vmid"][0]),
        "vmid_last_v": float(at_edges["vmid"][1]),
        "vbn_first_v": float(at_edges["vbn"][0]),
        "vbn_last_v": float(at_edges["vbn"][1]),
        "ipump_first_ua": float(at_edges["ipump"][0]) * 1e6,
        "ipump_last_ua": float(at_edges["ipump"][1]) * 1e6,
        "cycles_clk_per_fb_min": min(per_cycle) if per_cycle else 0,
        "cycles_clk_per_fb_max": max(per_cycle) if per_cycle else 0,
        "power_mw": current * vdd * 1e3,
        "cycles_cpu_seconds": probe["cpu_seconds"] + data["cpu_seconds"] + wasted,
        "probe_cpu_seconds": probe["cpu_seconds"],
    }


def model_parameters(corner, cases=CASES):
    """The parameter file that the model bench fitted at this corner; it must exist and read cleanly."""
    if not corner:
        raise params.ParamsError("no corner is named, so no fitted parameter file can be chosen")
    path = pathlib.Path(cases) / f"params_{corner}.txt"
    params.read(path)
    return path


def correction_rate(errors, drift):
    """The share of its phase error that the loop takes back each reference cycle, fitted by least squares over the
    record to e[n+1] - e[n] - drift = -rate * e[n]."""
    errors = np.asarray(errors, dtype=float)
    before = errors[:-1]
    change = np.diff(errors) - drift
    return float(-np.sum(change * before) / np.sum(before ** 2))


def model_agreement(transistor, behaviour, drift, step=STEP):
    """How far the transistors' correction rate lies from the model's, in percent of the model's."""
    transistor = np.asarray(transistor, dtype=float)
    behaviour = np.asarray(behaviour, dtype=float)
    if transistor.ndim != 1 or transistor.shape != behaviour.shape or transistor.size < 3:
        raise measure.MeasureError(f"{transistor.size} transistor and {behaviour.size} model phase errors do not pair")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(behaviour))):
        raise measure.MeasureError("a transistor or model phase error is not finite")
    if not (math.isfinite(step) and step > 0):
        raise measure.MeasureError(f"the step {step!r} is not a positive number")
    if not math.isfinite(drift):
        raise measure.MeasureError(f"the drift {drift!r} is not a number")
    # both runs place the first edge by construction, so records that part there did not start from the same step
    if abs(transistor[0] - behaviour[0]) > START_TOLERANCE * step:
        raise measure.MeasureError(f"the records start {transistor[0] * 1e12:.2f} ps and {behaviour[0] * 1e12:.2f} ps "
                                   "from their reference edges, not from the same step")
    expected = correction_rate(behaviour, drift)
    if not expected > LEAST_RATE:
        raise measure.MeasureError(f"the model's correction rate {expected:.4f} does not reduce its phase error")
    return 100 * abs(correction_rate(transistor, drift) - expected) / expected


def model_comparison(folder, binary, path, band, trim, coarse, fine, errors, drift):
    """The model's phase step from the transistor run's start, compared with the transistors' by correction rate."""
    spent = os.times()
    behaviour = np.array(model.phase_step(binary, path, band, trim, RATIO, coarse, fine, drift, STEP,
                                          edges=10, folder=folder / "phase_step"))
    after = os.times()
    agreement = model_agreement(errors, behaviour, drift)
    np.savetxt(folder / "model_errors.txt", np.column_stack([np.arange(errors.size), errors, behaviour]),
               header="edge transistor_error_s model_error_s")
    for edge, (measured, predicted) in enumerate(zip(errors, behaviour)):
        log(f"edge {edge}: transistors {measured * 1e12:8.2f} ps, model {predicted * 1e12:8.2f} ps")
    return {
        "model_err_pct": agreement,
        "cycles_rate": correction_rate(errors, drift),
        "model_rate": correction_rate(behaviour, drift),
        "model_largest_difference_ps": float(np.max(np.abs(errors - behaviour))) * 1e12,
        "model_first_error_ps": float(behaviour[0]) * 1e12,
        "model_last_error_ps": float(behaviour[-1]) * 1e12,
        # every ngspice run has been waited for by now, so the children's time over the call is the model's alone
        "model_cpu_seconds": children_cpu(spent, after),
    }


def fit_stage(folder, target):
    stage = "band search and oscillator fit"
    progress(stage_line(stage))
    band, fitted = fit.oscillator(folder, target)
    progress(stage_line(stage, fitted["search_cpu_seconds"] + fitted["cpu_seconds"],
                        f"band {band}, {fitted['f0'] / 1e9:.3f} GHz at vmid, coarse at lock {fitted['coarse_lock']:.3f} V"))
    return band, fitted


def trim_stage(folder, target):
    stage = "trim search"
    progress(stage_line(stage))
    trim = fit.divider_trim(folder, target)
    # the divider's runs are the only ones named div_
    cpu = ngspice.spent("div_")
    progress(stage_line(stage, cpu, f"trim {trim}"))
    return trim, cpu


def settling_stage(folder, fitted, band):
    stage = "settling run"
    progress(stage_line(stage) + f", behavioural oscillator, checked every 5 reference cycles from "
             f"{SETTLE_CHECKS[0] * 1e6:g} us")
    figures = settling_run(folder, fitted, band)
    verdict = "locked" if figures["settle_locked"] else "not locked"
    progress(stage_line(stage, figures["settle_cpu_seconds"],
                        f"{verdict} at {figures['settle_stop_us']:.3f} us, settled "
                        f"{figures['settle_time_us']:.3f} us after the first reference edge"))
    return figures


def bias_stage(folder):
    stage = "bias start"
    progress(stage_line(stage))
    preset, figures = bias_start(folder)
    progress(stage_line(stage, figures["bias_cpu_seconds"],
                        f"settled {figures['bias_alone_settle_ns']:.1f} ns after en, vmid {preset['vmid']:.4f} V"))
    return preset, figures


def main():
    folder = ngspice.work_folder()
    target = RATIO * REFERENCE
    path = model_parameters(os.environ.get("SIGNOFF_CORNER"))
    log(f"model parameters from {path}")
    progress(f"loop bench at {os.environ.get('SIGNOFF_CORNER')}, run folder {folder}")

    # the model builds beside the fits
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as builder:
        build = builder.submit(model.build, folder / "model")

        # the oscillator's fit and the divider's trim are found side by side, from the target alone
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            oscillator = pool.submit(fit_stage, folder, target)
            divider = pool.submit(trim_stage, folder, target)
            band, fitted = oscillator.result()
            log(f"band {band}, model {fitted}")

            # the settling run needs the oscillator's fit alone, so it takes the core that the fit leaves
            settling = pool.submit(settling_stage, folder, fitted, band)
            trim, trim_cpu = divider.result()
            log(f"trim {trim}")
            preset, bias_figures = bias_stage(folder)
            binary = build.result()
            cycles = pool.submit(transistor_run, folder, band, trim, fitted["coarse_lock"], preset)
            figures = {"band": band, "trim": trim, "fit_f0_ghz": fitted["f0"] / 1e9,
                       "fit_kc_ghz_per_v": fitted["kc"] / 1e9, "fit_kf_ghz_per_v": fitted["kf"] / 1e9,
                       "fit_cpu_seconds": fitted["cpu_seconds"], "search_cpu_seconds": fitted["search_cpu_seconds"],
                       "trim_cpu_seconds": trim_cpu}
            figures |= bias_figures
            figures |= settling.result()
            errors, cycle_figures = cycles.result()
            figures |= cycle_figures

    progress(stage_line("model comparison"))
    figures |= model_comparison(folder, binary, path, band, trim, fitted["coarse_lock"], preset["vmid"], errors,
                                figures["cycles_free_drift_ps"] * 1e-12)
    progress(stage_line("model comparison", figures["model_cpu_seconds"],
                        f"{figures['model_err_pct']:.1f}% apart in correction rate"))
    figures["locked"] = int(figures["settle_locked"] and figures["cycles_count_ok"] and figures["cycles_sign_ok"])
    figures["cpu_seconds"] = report.cpu_seconds()
    lines = summary_lines(figures)
    report.emit(figures)
    sys.stdout.flush()
    for line in lines:
        progress(line)


if __name__ == "__main__":
    try:
        report.run(main, "loop bench")
    except (model.ModelError, params.ParamsError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
