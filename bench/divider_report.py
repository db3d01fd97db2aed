import concurrent.futures
import json
import os
import threading

import numpy as np

from pllsim import characterise, division, measure, ngspice, phase, report

SHARES = (1.0, 0.7, 0.5, 0.35, 0.2, 0.1)
PHASE_TRIM = 0
# input frequencies of the phase runs as ratios to twice the self-oscillation, near it for the slope
NEAR_RATIOS = (0.96, 0.98, 1.0, 1.02, 1.04)
# and toward each edge of the window, as shares of the way from twice the self-oscillation to the edge
EDGE_SHARES = (0.4, 0.8)
FIT_POINTS = 5
PAIR = ("@n.xdiv.nb1[ids]", "@n.xdiv.na1[ids]")
PROBES = division.PROBES + list(PAIR)
# Rp1, Rn1, Cf_i and Cf_ib of analog/div2.sp, to be changed with them
LOAD_OHMS = 800
LOAD_FARADS = 25e-15
SLOTS = 4


def log(text):
    characterise.log(text)


def currents(data, vdd, rscale, cscale):
    """Differential channel current of stage 1's pair and the current that its ideal load resistors and
    fixed capacitors deliver, both taken into the drains."""
    time = data["time"]
    drain = data[PAIR[0]] - data[PAIR[1]]
    resistor, capacitor = LOAD_OHMS * rscale, LOAD_FARADS * cscale
    load = {}
    for node in ("i", "ib"):
        load[node] = (vdd - data[node]) / resistor - capacitor * np.gradient(data[node], time)
    return drain, load["i"] - load["ib"]


def phase_run(folder, steps, wave, vdd, scales, frequency, swing):
    """Locking phase of stage 1's load current against its drain current in one run; frequency None runs free."""
    includes = ngspice.corner_includes()
    if frequency is None:
        name, clock, stop = f"rep_phase_free_t{PHASE_TRIM:02d}", None, characterise.FREE_STOP
        limits = steps
    else:
        name = f"rep_phase_{round(frequency / 1e6)}mhz_t{PHASE_TRIM:02d}_{round(swing * 1000):03d}mv"
        clock, stop = (frequency, swing, wave), division.STOP
        limits = characterise.steps_for(steps, frequency, characterise.DRIVEN_STEPS)
    data = characterise.simulate_divider(
        lambda hint: division.divider_deck(name, vdd, includes, PHASE_TRIM, clock, stop, PROBES, hint),
        folder, name, stop, limits)
    result = {"input_hz": frequency, "cpu_seconds": data["cpu_seconds"]}
    if frequency is not None:
        verdict = division.judge(data, frequency, vdd, wave["dc"])
        result["divides"] = bool(verdict["divides"])
        if not result["divides"]:
            log(f"{name}: does not divide, left out of the phase curve")
            return result
    part = division.window(data, division.SETTLE)
    drain, load = currents(part, vdd, *scales)
    rates, phases = phase.locking_phases(part["time"], drain, load)
    result["output_hz"] = float(np.mean(rates))
    result["phase_deg"] = phase.mean_phase(phases)
    result["phase_spread_deg"] = float(np.ptp([phase.relative(value, result["phase_deg"]) for value in phases]))
    log(f"{name}: output {result['output_hz'] / 1e9:.4f} GHz, load current {result['phase_deg']:.2f} deg "
        f"after the drain current")
    return result


def sensitivity(windows, fself, trim, swing):
    """Lowest and highest dividing input by the model's own search, or the reason there is none."""
    try:
        inside = windows.inside(trim, fself, swing)
        low = windows.edge(trim, fself, inside, swing, "low")
        high = windows.edge(trim, fself, inside, swing, "high")
    except measure.MeasureError as error:
        log(f"trim {trim} at {swing * 1000:.0f} mV: {error}")
        return {"low_hz": None, "high_hz": None, "reason": str(error)}
    return {"low_hz": low, "high_hz": high}


def main():
    folder = ngspice.work_folder()
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    vdd = characterise.supply_level()
    scales = (float(ngspice.corner_param("rscale")), float(ngspice.corner_param("cscale")))
    characterise.SLOTS = threading.BoundedSemaphore(SLOTS)
    result = {"corner": corner, "vdd": vdd, "rscale": scales[0], "cscale": scales[1]}

    with concurrent.futures.ThreadPoolExecutor(max_workers=SLOTS + 2) as pool:
        # the model bench's own waveform: bias, lock band and feedback path
        start = characterise.bias(folder)
        vmid = start["vmid"]
        centre_jobs = {band: pool.submit(characterise.oscillator_point, folder, band, vmid, vmid)
                       for band in characterise.BANDS}
        probe = characterise.free_running(folder, characterise.TRIMS[0])
        steps = characterise.divider_steps(probe[2])
        free_jobs = {trim: pool.submit(characterise.free_running, folder, trim, steps)
                     for trim in characterise.TRIMS[1:]}
        centre = {band: job.result()[0] for band, job in centre_jobs.items()}
        lock_band = min(characterise.BANDS, key=lambda band: abs(centre[band] - characterise.LOCK_TARGET))
        fself = {characterise.TRIMS[0]: probe[0]} | {trim: job.result()[0] for trim, job in free_jobs.items()}
        path_code = characterise.PATH_TRIM
        try:
            _, wave, _ = characterise.feedback_path(folder, vmid, lock_band)
        except characterise.PathNotDividing as error:
            path_code = characterise.path_trim(fself, centre[lock_band])
            log(f"char_path: {error}, run again at trim {path_code}")
            _, wave, _ = characterise.feedback_path(folder, vmid, lock_band, path_code)
        windows = characterise.Windows(folder, wave, steps)
        full = windows.delivered()
        result |= {"vmid": vmid, "lock_band": lock_band, "path_trim": path_code, "oscillator_hz": wave["frequency"],
                   "tail_v": wave["tail"], "delivered_v": full, "fself_hz": {str(trim): fself[trim] for trim in fself}}
        log(f"lock band {lock_band}, oscillator {wave['frequency'] / 1e9:.4f} GHz, tail {wave['tail']:.3f} V, "
            f"source swing {full:.3f} V")

        # sensitivity curve, every share and edge trim at once
        jobs = {(share, trim): pool.submit(sensitivity, windows, fself[trim], trim, share * full)
                for share in SHARES for trim in characterise.EDGE_TRIMS}
        curve = {key: job.result() for key, job in jobs.items()}

        # locking phase across the window at full swing
        window = curve[(1.0, PHASE_TRIM)]
        centre_hz = 2 * fself[PHASE_TRIM]
        inputs = [centre_hz * ratio for ratio in NEAR_RATIOS]
        if window["low_hz"] is not None:
            inputs += [centre_hz + share * (edge - centre_hz)
                       for edge in (window["low_hz"], window["high_hz"]) for share in EDGE_SHARES]
        inputs = sorted(inputs)
        phase_jobs = [pool.submit(phase_run, folder, steps, wave, vdd, scales, None, full)]
        phase_jobs += [pool.submit(phase_run, folder, steps, wave, vdd, scales, frequency, full) for frequency in inputs]
        free_phase, *driven = [job.result() for job in phase_jobs]

    result["sensitivity"] = [{"share": share, "trim": trim, "swing_v": share * full, **curve[(share, trim)]}
                             for share, trim in sorted(curve)]
    for point in driven:
        if "phase_deg" in point:
            point["relative_deg"] = phase.relative(point["phase_deg"], free_phase["phase_deg"])
    result["phase_free"] = free_phase
    result["phase"] = driven

    figures = {"fself_max_ghz": fself[0] / 1e9, "fself_min_ghz": fself[15] / 1e9, "lock_band": lock_band,
               "delivered_v": full, "tail_v": wave["tail"]}
    for entry in result["sensitivity"]:
        label = f"s{round(entry['share'] * 100):03d}_t{entry['trim']:02d}"
        for side in ("low", "high"):
            value = entry[f"{side}_hz"]
            figures[f"{side}_{label}_ghz"] = value / 1e9 if value is not None else float("nan")
    figures["phase0_deg"] = free_phase["phase_deg"]
    points = [(point["input_hz"], point["relative_deg"]) for point in driven if "relative_deg" in point]
    try:
        measured = phase.slope(points, centre_hz, FIT_POINTS)
    except measure.MeasureError as error:
        log(f"phase slope: {error}")
        measured = float("nan")
    thesis, paper = phase.thesis_slope(fself[PHASE_TRIM]), phase.paper_slope(fself[PHASE_TRIM])
    result["slope"] = {"measured_deg_per_hz": measured, "thesis_deg_per_hz": thesis, "paper_deg_per_hz": paper,
                       "fit_points": FIT_POINTS}
    figures |= {"slope_deg_per_ghz": measured * 1e9, "thesis_deg_per_ghz": thesis * 1e9,
                "paper_deg_per_ghz": paper * 1e9, "thesis_ratio": measured / thesis, "paper_ratio": measured / paper}

    result["cpu_seconds"] = report.cpu_seconds()
    result["runs"] = len(ngspice.runs())
    figures["runs"] = result["runs"]
    figures["cpu_seconds"] = result["cpu_seconds"]
    (folder / "divider_report.json").write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    report.emit(figures)


if __name__ == "__main__":
    report.run(main, "divider report bench")
