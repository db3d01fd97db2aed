import subprocess
import sys

import numpy as np

from pllsim import division, measure, ngspice, oscillation

VMID = 0.35
FIT_COARSE = (0.25, 0.35, 0.45)
FIT_FINE = (0.30, 0.40)
PROBE = 10e6


def ring_kick(instance):
    """Start every run of the ring from the same state."""
    vdd = float(ngspice.corner_param("vdd"))
    return f".ic v({instance}.p0)=0 v({instance}.n0)={vdd}"


def band_search(folder, target, runs=None):
    """Four successive-approximation steps at coarse and fine = vmid, then the nearer of the last band and its
    neighbour. Each run's whole result goes into runs, keyed by its (band, coarse, fine) point, when it is given."""
    seen = {}

    def at(band):
        if band not in seen:
            result = oscillation.run_points([(band, VMID, VMID)], folder, workers=1)[0]
            seen[band] = result["frequency"]
            if runs is not None:
                runs[(band, VMID, VMID)] = result
        return seen[band]

    return nearest_band(at, target), seen


def nearest_band(frequency, target):
    """The band search of the logic on any frequency(band): four successive-approximation steps, then the
    nearer of the last band and its neighbour."""
    band = 0
    for bit in (8, 4, 2, 1):
        if frequency(band | bit) <= target:
            band |= bit
    if frequency(band) < target and band < 15 and abs(frequency(band + 1) - target) < abs(frequency(band) - target):
        band += 1
    return band


def input_capacitance(folder, coarse):
    """Small-signal capacitance of the coarse and fine inputs at the lock point, an estimate for the behavioural model."""
    includes = ngspice.corner_includes()
    vdd = float(ngspice.corner_param("vdd"))
    result = {}
    for node, other in (("coarse", "fine"), ("fine", "coarse")):
        level = {"coarse": coarse, "fine": VMID}
        name = f"cin_{node}"
        deck = "\n".join([
            f"oscillator input capacitance, {node}",
            includes,
            f"Vvco vddvco 0 {vdd}",
            f"Vbias vddbias 0 {vdd}",
            "Xbias vddbias 0 vddbias vbn vbp vmid vtail ipump bias",
            f"V{node} {node} 0 dc {level[node]} ac 1",
            f"V{other} {other} 0 dc {level[other]}",
            *[f"Vband{bit} band{bit} 0 0" for bit in range(4)],
            "Xvco vddvco 0 coarse fine vbn band0 band1 band2 band3 ck ckb vco",
            "Cck ck 0 2f",
            "Cckb ckb 0 2f",
            ".control",
            f"ac lin 1 {PROBE:g} {PROBE:g}",
            f"let c = abs(imag(i(v{node})))/(2*pi*{PROBE:g})",
            "print c",
            ".endc",
            ".end",
        ])
        path = folder / f"{name}.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        (folder / f"{name}.log").write_text(done.stdout + done.stderr)
        values = [line.split("=")[1] for line in done.stdout.splitlines() if line.strip().startswith("c =")]
        if done.returncode != 0 or not values:
            raise ngspice.SimulationError(f"{name}: no capacitance printed (see {folder / name}.log)")
        result[node] = float(values[-1].split()[0])
    return result


def oscillator(folder, target):
    """Band search, then f(coarse, fine) fitted around vmid in the chosen band."""
    runs = {}
    band, searched = band_search(folder, target, runs)
    search_cpu = sum(result["cpu_seconds"] for result in runs.values())

    # the search has already run the chosen band at vmid
    points = [(band, coarse, VMID) for coarse in FIT_COARSE] + [(band, VMID, fine) for fine in FIT_FINE]
    fresh = [point for point in points if point not in runs]
    runs |= dict(zip(fresh, oscillation.run_points(fresh, folder)))
    results = [runs[point] for point in points]
    coarse = np.array([point[1] for point in points])
    fine = np.array([point[2] for point in points])
    frequency = np.array([result["frequency"] for result in results])
    design = np.column_stack([np.ones_like(coarse), coarse - VMID, (coarse - VMID) ** 2, fine - VMID])
    (f0, kc, kc2, kf), *_ = np.linalg.lstsq(design, frequency, rcond=None)
    residual = float(np.max(np.abs(design @ np.array([f0, kc, kc2, kf]) - frequency)))

    # coarse at the target with fine at vmid
    roots = np.roots([kc2, kc, f0 - target]) if abs(kc2) > 0 else np.array([VMID - (f0 - target) / kc])
    real = [float(root.real) + VMID for root in np.atleast_1d(roots) if abs(root.imag) < 1e-12]
    if not real:
        raise measure.MeasureError("the fitted band does not reach the target")
    coarse_lock = min(real, key=lambda value: abs(value - VMID))
    capacitance = input_capacitance(folder, coarse_lock)
    print(f"band {band}: f0 {f0 / 1e9:.4f} GHz, kc {kc / 1e9:.3f} GHz/V, kf {kf / 1e9:.3f} GHz/V, "
          f"fit residual {residual / 1e6:.2f} MHz, coarse at lock {coarse_lock:.3f} V", file=sys.stderr)
    model = {
        "f0": float(f0), "kc": float(kc), "kc2": float(kc2), "kf": float(kf), "vc0": VMID, "vf0": VMID,
        "c_coarse": capacitance["coarse"], "c_fine": capacitance["fine"], "coarse_lock": coarse_lock,
        "fit_residual": residual, "searched": searched,
        "cpu_seconds": sum(runs[point]["cpu_seconds"] for point in fresh),
        "search_cpu_seconds": search_cpu,
    }
    return band, model


def last_dividing(divides, inside, beyond):
    """The last code from inside (which divides) toward beyond (which does not) that divides, by bisection."""
    while abs(beyond - inside) > 1:
        probe = (inside + beyond) // 2
        if divides(probe):
            inside = probe
        else:
            beyond = probe
    return inside


def trim_window(divides, find_inside):
    """The window of dividing codes as the div bench's search finds it: low and high, and whether each runs to
    the end of the trim range. None when no code divides.

    The ends are tried first and the edges bisected from a dividing code, which find_inside() gives only
    when neither end divides."""
    bottom, top = divides(0), divides(15)
    if bottom and top:
        low, high = 0, 15
    elif bottom:
        low, high = 0, last_dividing(divides, 0, 15)
    elif top:
        low, high = last_dividing(divides, 15, 0), 15
    else:
        inside = find_inside()
        if inside is None:
            return None
        low, high = last_dividing(divides, inside, 0), last_dividing(divides, inside, 15)
    return {"low": low, "high": high, "low_open": low == 0, "high_open": high == 15}


def divider_trim(folder, target):
    """The code that calibration picks at the target, at the oscillator's full swing, as
    division.calibrated_trim picks it, with the window found from its ends (trim_window)."""
    ghz = round(target / 1e9, 3)
    includes = ngspice.corner_includes()
    vdd = float(ngspice.corner_param("vdd"))
    _, divider, full, _ = division.delivered(folder, includes, vdd, division.FINE_STEP)

    def divides(code):
        return divider.divides(ghz, code, full)

    def find_inside():
        # as calibrated_trims, a steered search and then every code, though from the middle code, with no guess
        inside = division.find_dividing(divider, ghz, full, division.MID_TRIM)
        if inside is None:
            inside = next((code for code in range(1, 15) if divides(code)), None)
        return inside

    window = trim_window(divides, find_inside)
    code = division.choose({ghz: window})[ghz]
    if code is None:
        raise measure.MeasureError(f"no trim code divides {ghz} GHz at full swing")
    print(f"trim search at {ghz} GHz: window {window['low']} to {window['high']}, code {code}, "
          f"{len(divider.results)} divider runs", file=sys.stderr)
    return code
