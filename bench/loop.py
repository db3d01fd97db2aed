import concurrent.futures
import math
import os
import pathlib
import sys

import numpy as np

from pllsim import behavioural, measure, model, ngspice, params, report, shared
from bench import fit

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
REFERENCE = 250e6
PERIOD = 1 / REFERENCE
RATIO = 28
MULT = {26: (0, 0), 28: (1, 0), 30: (0, 1), 32: (1, 1)}
STEP = 100e-12
SETTLE_STOP = 2.0e-6
RELEASE = 40e-9
WINDOW = 40
LIMIT = 10e-12
VMID_PRESET = 0.35


def log(text):
    print(text, file=sys.stderr, flush=True)


def logic_source(name, node, levels):
    """A control line from the logic: 20 ps edges behind 200 Ohm."""
    points = []
    level = levels[0][1]
    points.append(f"0 {level}")
    for moment, value in levels[1:]:
        points.append(f"{moment:.6e} {level}")
        points.append(f"{moment + 20e-12:.6e} {value}")
        level = value
    return f"V{name} {node}_src vss PWL({' '.join(points)})\nR{name} {node}_src {node} 200"


def static_line(name, node, high):
    level = "{vdd}" if high else "0"
    return f"V{name} {node}_src vss {level}\nR{name} {node}_src {node} 200"


def reference_source(first_edge):
    """250 MHz from a 50 Ohm source with 20 ps edges; the first rising edge crosses mid-supply at first_edge."""
    start = first_edge - 10e-12
    return (f"Vref ref_src vss PULSE(0 {{vdd}} {start:.6e} 20p 20p {PERIOD / 2 - 20e-12:.6e} {PERIOD:.6e})\n"
            "Rref ref_src ref 50")


def supply(ramp=None):
    """The supply behind 0.1 Ohm. Loop runs start from a 1 ns ramp, because the whole loop's operating point does
    not converge and the settling deck's transient fails at fast from its operating point."""
    level = f"PWL(0 0 {ramp:.3e} {{vdd}})" if ramp else "{vdd}"
    # on-chip decoupling
    return f"Vsupply vdd_src 0 {level}\nRsupply vdd_src vdd 0.1\nCdecouple vdd vss 20p\nVground vss 0 0"


def phase_errors(data, ref="ref", fb="fb", start=0.0):
    """fb's rising crossing against the nearest reference crossing, one value a reference edge, in seconds."""
    level = float(os.environ.get("SIGNOFF_VDD", "0.7")) / 2
    ref_edges = measure.crossings(data["time"], data[ref], level, "rise")
    fb_edges = measure.crossings(data["time"], data[fb], level, "rise")
    ref_edges = ref_edges[ref_edges >= start]
    if ref_edges.size < 2 or fb_edges.size < 2:
        raise measure.MeasureError("too few reference or feedback edges")
    nearest = np.searchsorted(fb_edges, ref_edges)
    errors, counts = [], []
    for index, edge in enumerate(ref_edges):
        options = [fb_edges[k] for k in (nearest[index] - 1, nearest[index]) if 0 <= k < fb_edges.size]
        closest = min(options, key=lambda moment: abs(moment - edge))
        errors.append(closest - edge)
        if index + 1 < ref_edges.size:
            counts.append(int(np.count_nonzero((fb_edges >= edge - PERIOD / 2) & (fb_edges < ref_edges[index + 1] - PERIOD / 2))))
    return ref_edges, np.array(errors), np.array(counts)


def settle_figures(data, first_ref, fb="fb", prefix="settle"):
    """Lock is the last 40 reference cycles within 10 ps, one feedback edge each, coarse inside 0.2 to 0.5 V."""
    edges, errors, counts = phase_errors({"time": data["time"], "ref": data["ref"], "fb": data[fb]},
                                         start=first_ref - PERIOD / 2)
    coarse_key = "coarse" if "coarse" in data else "xpll.coarse"
    fine_key = "fine" if "fine" in data else "xpll.fine"
    last, last_counts = errors[-WINDOW:], counts[-(WINDOW - 1):]
    outside = np.nonzero(np.abs(errors) > LIMIT)[0]
    # a loop still outside at its last edge has not settled within the run: report the run plus a cycle
    if not outside.size:
        settled_at = 0.0
    elif outside[-1] + 1 < edges.size:
        settled_at = edges[outside[-1] + 1] - first_ref
    else:
        settled_at = edges[-1] - first_ref + PERIOD
    coarse = float(np.interp(edges[-1], data["time"], data[coarse_key]))
    fine = float(np.interp(edges[-1], data["time"], data[fine_key]))
    locked = bool(errors.size > WINDOW and np.all(np.abs(last) <= LIMIT) and np.all(last_counts == 1)
                  and 0.2 <= coarse <= 0.5)
    return edges, errors, {
        f"{prefix}_locked": int(locked),
        f"{prefix}_time_us": settled_at * 1e6,
        f"{prefix}_error_ps": float(np.max(np.abs(last))) * 1e12,
        f"{prefix}_first_error_ps": float(errors[0]) * 1e12,
        f"{prefix}_coarse_v": coarse,
        f"{prefix}_fine_v": fine,
    }


# a 5 ps step limit stopped the transient at fast on a supply step, and 10 ps at the first feedback edge, so 3 ps
SETTLE_ANALYSIS = "tran 3p {stop:.6e} 0 3p uic"
SETTLE_VECTORS = "v(ref) v(fb) v(fine) v(coarse) v(vmid)"
# the settling run is judged every 0.1 us from 0.5 us on, and ends once it has settled
SETTLE_CHECKS = [0.5e-6 + 0.1e-6 * k for k in range(15)]


def settling_deck(model, first_fb, first_ref, stop, name, pumps=True, control=True):
    return "\n".join([
        "loop settling run, behavioural oscillator and dividers",
        ngspice.corner_includes(),
        f'.include "{ROOT}/analog/pfd.sp"',
        ".option method=trap",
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
        ngspice.control_block(SETTLE_ANALYSIS.format(stop=stop), SETTLE_VECTORS, name) if control else "",
        ".end",
    ])


def settling_run(folder, model, band):
    """Transistor bias, detector, pumps and filter around the behavioural oscillator and dividers.

    The controls move while the bias starts, so a short run without the reference finds
    where the first feedback edge after release falls, with the pumps off. The reference then runs from the
    start, placed so that this edge comes 100 ps ahead of it, and the detector has paired every
    edge before the pumps turn on."""
    planned = RELEASE + 2e-9
    probe_stop = RELEASE + PERIOD + 1e-9
    probe = ngspice.run(settling_deck(model, planned - STEP, None, probe_stop, "settle_probe", pumps=False), folder,
                        "settle_probe", stop=probe_stop)
    level = float(os.environ.get("SIGNOFF_VDD", "0.7")) / 2
    edges = measure.crossings(probe["time"], probe["fb"], level, "rise")
    edges = edges[edges > RELEASE + 0.5e-9]
    if edges.size == 0:
        raise measure.MeasureError("the behavioural feedback gave no edge after release")
    first_ref = float(edges[0]) + STEP
    reference_start = first_ref - math.floor((first_ref - 1e-9) / PERIOD) * PERIOD
    # the run ends at the first check that finds it settled, as the whole run would be judged there
    data = shared.run_until(settling_deck(model, planned - STEP, reference_start, SETTLE_STOP, "settle", control=False),
                            folder, "settle", SETTLE_ANALYSIS.format(stop=SETTLE_STOP), SETTLE_STOP,
                            SETTLE_VECTORS.split(), SETTLE_CHECKS,
                            lambda partial: bool(settle_figures(partial, first_ref)[2]["settle_locked"]))
    edges, errors, figures = settle_figures(data, first_ref)
    figures["settle_stop_us"] = data["time"][-1] * 1e6
    np.savetxt(folder / "settle_errors.txt", np.column_stack([edges, errors]), header="reference_edge_s phase_error_s")
    figures["settle_cpu_seconds"] = probe["cpu_seconds"] + data["cpu_seconds"]
    return figures


def pll_deck(title, band, trim, mult, coarse, reference_edge, pump_on, stop, vectors, name, hold_until=None):
    """The whole loop on transistors, every analog block as drawn in weiqpll.sp."""
    bits = [(band >> k) & 1 for k in range(4)]
    trims = [(trim >> k) & 1 for k in range(4)]
    m0, m1 = MULT[mult]
    lines = [
        title,
        ngspice.corner_includes(),
        f'.include "{ROOT}/analog/pfd.sp"',
        f'.include "{ROOT}/analog/fbdiv.sp"',
        f'.include "{ROOT}/analog/pre.sp"',
        f'.include "{ROOT}/analog/weiqpll.sp"',
        ".option method=trap",
        supply(ramp=1e-9),
        reference_source(reference_edge) if reference_edge else "Vref ref_src vss 0\nRref ref_src ref 50",
        logic_source("en", "en", [(0, "{vdd}")]),
        logic_source("hold", "hold", [(0, "{vdd}"), (hold_until, "0")]) if hold_until else static_line("hold", "hold", False),
        logic_source("pump", "pump", [(0, "0"), (pump_on, "{vdd}")]) if pump_on else static_line("pump", "pump", False),
    ]
    lines += [static_line(f"band{k}", f"band{k}", bits[k]) for k in range(4)]
    lines += [static_line(f"trim{k}", f"trim{k}", trims[k]) for k in range(4)]
    lines += [static_line("m0", "m0", m0), static_line("m1", "m1", m1)]
    lines += [
        "Xpll vdd vss ref en pump hold band0 band1 band2 band3 trim0 trim1 trim2 trim3 m0 m1"
        " clk0 clk90 clk180 clk270 vdiv odiv weiqpll",
        "* lane loads",
        "Clane0 clk0 vss 20f",
        "Clane90 clk90 vss 20f",
        "Clane180 clk180 vss 20f",
        "Clane270 clk270 vss 20f",
        "* counter inputs of the logic",
        "Cvdiv vdiv vss 1f",
        "Codiv odiv vss 1f",
        f".ic v(xpll.coarse)={coarse:.6f} v(xpll.fine)={VMID_PRESET}",
        fit.ring_kick("xpll.xosc"),
        ngspice.control_block(f"tran 2p {stop:.6e} 0 1p uic", vectors, name),
        ".end",
    ]
    return "\n".join(lines)


def free_drift(fb_edges):
    """The steady feedback edges with the pumps off, and how much longer than a reference period they are apart."""
    # the divider's first count after start-up is short or long, so start from the first steady pair
    pairs = [(earlier, later) for earlier, later in zip(fb_edges[:-1], fb_edges[1:])
             if abs(later - earlier - PERIOD) < 0.02 * PERIOD]
    steady = [later for _, later in pairs]
    if len(steady) < 2:
        raise measure.MeasureError("the transistor loop gave no two steady feedback periods with the pumps off")
    return steady, float(np.mean([later - earlier for earlier, later in pairs])) - PERIOD


def transistor_run(folder, band, trim, coarse):
    """Ten reference cycles on transistors, started in lock with the feedback 100 ps ahead.

    A first run with the pumps off finds where the feedback edges fall. The second
    run repeats it exactly up to the pumps' turn-on, with the reference placed
    100 ps behind the feedback edge, so that the loop starts in lock with a step."""
    vectors = "v(xpll.fb) v(xpll.fine) v(xpll.coarse) v(clk0) v(clk180) v(ref) vsupply#branch"
    probe_stop = 24e-9
    probe = ngspice.run(pll_deck("loop, feedback edges", band, trim, RATIO, coarse, None, None, probe_stop,
                                 vectors, "probe"), folder, "probe", stop=probe_stop)
    level = float(os.environ.get("SIGNOFF_VDD", "0.7")) / 2
    steady, drift = free_drift(measure.crossings(probe["time"], probe["xpll.fb"], level, "rise"))
    first_ref = steady[1] + STEP
    reference_start = first_ref - PERIOD
    pump_on = steady[1] - 1e-9
    stop = first_ref + 10 * PERIOD + 0.5e-9
    data = ngspice.run(pll_deck("loop, ten reference cycles", band, trim, RATIO, coarse, reference_start, pump_on, stop,
                                vectors, "cycles"), folder, "cycles", stop=stop)
    edges, errors, counts = phase_errors({"time": data["time"], "ref": data["ref"], "fb": data["xpll.fb"]},
                                         start=first_ref - PERIOD / 2)
    clk_rises = measure.crossings(data["time"], data["clk0"], level, "rise")
    fb_rises = measure.crossings(data["time"], data["xpll.fb"], level, "rise")
    fb_rises = fb_rises[fb_rises >= first_ref - PERIOD / 2]
    per_cycle = [int(np.count_nonzero((clk_rises >= a) & (clk_rises < b))) for a, b in zip(fb_rises[:-1], fb_rises[1:])]
    count_ok = len(per_cycle) >= 9 and all(count == RATIO // 2 for count in per_cycle) and np.all(counts == 1)
    # the feedback is ahead, so the first correction must pull fine down and shrink the phase error faster than the
    # free-running drift measured with the pumps off
    fine_start = float(np.interp(first_ref - 0.1e-9, data["time"], data["xpll.fine"]))
    fine_after = float(np.interp(edges[1] - 0.1e-9, data["time"], data["xpll.fine"]))
    correction = float(errors[3] - errors[0] - 3 * drift)
    sign_ok = bool(errors[0] < 0 and fine_after < fine_start and correction > 0)
    window = (data["time"] >= first_ref) & (data["time"] <= edges[-1])
    current = -np.trapezoid(data["i(vsupply)"][window], data["time"][window]) / (edges[-1] - first_ref)
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    np.savetxt(folder / "cycles_errors.txt", np.column_stack([edges, errors]), header="reference_edge_s phase_error_s")
    return errors, {
        "cycles_count_ok": int(count_ok),
        "cycles_sign_ok": int(sign_ok),
        "cycles_first_error_ps": float(errors[0]) * 1e12,
        "cycles_last_error_ps": float(errors[-1]) * 1e12,
        "cycles_fine_step_mv": (fine_after - fine_start) * 1e3,
        "cycles_correction_ps": correction * 1e12,
        "cycles_free_drift_ps": drift * 1e12,
        "cycles_clk_per_fb_min": min(per_cycle) if per_cycle else 0,
        "cycles_clk_per_fb_max": max(per_cycle) if per_cycle else 0,
        "power_mw": current * vdd * 1e3,
        "cycles_cpu_seconds": probe["cpu_seconds"] + data["cpu_seconds"],
    }


def model_parameters(corner, cases=CASES):
    """The parameter file that the model bench fitted at this corner; it must exist and read cleanly."""
    if not corner:
        raise params.ParamsError("no corner is named, so no fitted parameter file can be chosen")
    path = pathlib.Path(cases) / f"params_{corner}.txt"
    params.read(path)
    return path


def model_agreement(transistor, behaviour, step=STEP):
    """Largest difference of the two phase-error records over every paired edge, the first included, in percent
    of the step."""
    transistor = np.asarray(transistor, dtype=float)
    behaviour = np.asarray(behaviour, dtype=float)
    if transistor.ndim != 1 or transistor.shape != behaviour.shape or transistor.size == 0:
        raise measure.MeasureError(f"{transistor.size} transistor and {behaviour.size} model phase errors do not pair")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(behaviour))):
        raise measure.MeasureError("a transistor or model phase error is not finite")
    if not (math.isfinite(step) and step > 0):
        raise measure.MeasureError(f"the step {step!r} is not a positive number")
    return 100 * float(np.max(np.abs(transistor - behaviour))) / step


def model_comparison(folder, binary, path, band, trim, coarse, errors, drift):
    """The model's phase step from the transistor run's start, edge by edge against the transistors."""
    spent = os.times()
    behaviour = np.array(model.phase_step(binary, path, band, trim, RATIO, coarse, VMID_PRESET, drift, STEP,
                                          edges=10, folder=folder / "phase_step"))
    after = os.times()
    agreement = model_agreement(errors, behaviour)
    np.savetxt(folder / "model_errors.txt", np.column_stack([np.arange(errors.size), errors, behaviour]),
               header="edge transistor_error_s model_error_s")
    for edge, (measured, predicted) in enumerate(zip(errors, behaviour)):
        log(f"edge {edge}: transistors {measured * 1e12:8.2f} ps, model {predicted * 1e12:8.2f} ps")
    return {
        "model_err_pct": agreement,
        "model_first_error_ps": float(behaviour[0]) * 1e12,
        "model_last_error_ps": float(behaviour[-1]) * 1e12,
        # every ngspice run has been waited for by now, so the children's time over the call is the model's alone
        "model_cpu_seconds": after.children_user + after.children_system - spent.children_user - spent.children_system,
    }


def main():
    folder = ngspice.work_folder()
    target = RATIO * REFERENCE
    path = model_parameters(os.environ.get("SIGNOFF_CORNER"))
    log(f"model parameters from {path}")

    # the model builds beside the fits and the transistor runs
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as builder:
        build = builder.submit(model.build, folder / "model")

        # the oscillator's fit and the divider's trim are found side by side, from the target alone
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            oscillator = pool.submit(fit.oscillator, folder, target)
            divider = pool.submit(fit.divider_trim, folder, target)
            band, fitted = oscillator.result()
            trim = divider.result()
        log(f"band {band}, trim {trim}, model {fitted}")
        figures = {"band": band, "trim": trim, "fit_f0_ghz": fitted["f0"] / 1e9,
                   "fit_kc_ghz_per_v": fitted["kc"] / 1e9, "fit_kf_ghz_per_v": fitted["kf"] / 1e9,
                   "fit_cpu_seconds": fitted["cpu_seconds"]}

        # the two runs share only the fit, so they run side by side: the bench takes two cores
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            settling = pool.submit(settling_run, folder, fitted, band)
            cycles = pool.submit(transistor_run, folder, band, trim, fitted["coarse_lock"])
            figures |= settling.result()
            errors, cycle_figures = cycles.result()
            figures |= cycle_figures
        binary = build.result()

    figures |= model_comparison(folder, binary, path, band, trim, fitted["coarse_lock"], errors,
                                figures["cycles_free_drift_ps"] * 1e-12)
    figures["locked"] = int(figures["settle_locked"] and figures["cycles_count_ok"] and figures["cycles_sign_ok"])
    figures["cpu_seconds"] = report.cpu_seconds()
    report.emit(figures)


if __name__ == "__main__":
    try:
        report.run(main, "loop bench")
    except (model.ModelError, params.ParamsError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
