import concurrent.futures
import math
import os
import pathlib
import re
import sys

import numpy as np

from bench import div, fit, vco
from pllsim import measure, ngspice, report

ROOT = pathlib.Path(__file__).resolve().parents[1]
FREQUENCIES_GHZ = (6.5, 8.0)
FIN_PITCH_UM = 0.0705
VMID = 0.35
COARSE_POINTS = (0.25, 0.45)
COARSE_LIMITS = (0.2, 0.5)
WORKERS = 4

# The converters' self-bias settles with 40 kOhm and 60 fF, about 2 ns, from a start 6 degrees off.
# A 2 ps step limit stopped every run at fast on "timestep too small", so 1 ps.
SETTLE = 12e-9
STOP = 13.5e-9
STEP = "1p"
PROBE_START = 1.0e-9
PROBE_STOP = 2.0e-9
RETUNE_PROBES = 5

OUTPUTS = ("clk0", "clk90", "clk180", "clk270")
PAIRS = tuple(zip(OUTPUTS, OUTPUTS[1:] + OUTPUTS[:1]))

# a division is accepted only within these bounds over the measured cycles
PERIOD_TOLERANCE = 0.02
FREQUENCY_TOLERANCE = 0.02
PHASE_SPREAD_DEG = 5.0

# blocks of the loop that the phases do not pass through
DROPPED = {"pfd", "cp_prop", "cp_int", "lpf"}
# flops have no clean operating point, so their supply ramps
RAMPED = {"fbdiv", "pre"}
SOURCES = ("fbdiv", "pre", "weiqpll")

UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def log(text):
    print(text, file=sys.stderr, flush=True)


# netlist

def read_subckts(text):
    """Subcircuit bodies by lower-case name, with comments dropped and continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = line.split("$")[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise ngspice.SimulationError("a netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    cells, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            cells[current] = {"ports": words[2:], "body": []}
        elif head == ".ends":
            current = None
        elif current is not None:
            cells[current]["body"].append(line)
    return cells


def value(text):
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.lower())
    if not match:
        raise ngspice.SimulationError(f"cannot read the value {text!r}")
    return float(match.group(1)) * UNIT.get(match.group(2), 1.0)


def device_size(words):
    """Fins and gate length in um of a BSIM-CMG instance line."""
    settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
    if "nfin" not in settings or "l" not in settings:
        raise ngspice.SimulationError(f"{words[0]} states no nfin or l")
    return int(settings["nfin"]), value(settings["l"]) * 1e6


def sigma_volts(avt_mv_um, fins, length_um):
    return avt_mv_um / math.sqrt(fins * FIN_PITCH_UM * length_um) * 1e-3


class Mismatch:
    """Copies of every subcircuit under the top instances, one for each placed instance, each transistor
    with its own delvtrand. A rng of None gives the copies without mismatch."""

    def __init__(self, cells, avt_mv_um, rng):
        self.cells, self.avt, self.rng = cells, avt_mv_um, rng
        self.copies = []
        self.draws = []

    def place(self, cell, path):
        if cell not in self.cells:
            raise ngspice.SimulationError(f"no subcircuit {cell} for {path}")
        name = f"{cell}_{path.replace('.', '_')}"
        body = []
        for line in self.cells[cell]["body"]:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "n":
                fins, length = device_size(words)
                sigma = sigma_volts(self.avt, fins, length)
                shift = float(self.rng.normal(0.0, sigma)) if self.rng is not None else 0.0
                self.draws.append({"path": f"{path}.{words[0].lower()}", "sigma": sigma, "delvtrand": shift})
                line = f"{line} delvtrand={shift:.6e}"
            elif kind == "x":
                child = words[-1].lower()
                words[-1] = self.place(child, f"{path}.{words[0].lower()}")
                line = " ".join(words)
            body.append(line)
        self.copies.append("\n".join([f".subckt {name} {' '.join(self.cells[cell]['ports'])}", *body,
                                      f".ends {name}"]))
        return name


def top_instances(cells):
    """The instances of weiqpll that carry or load the phases, with their cell names."""
    result = []
    for line in cells["weiqpll"]["body"]:
        words = line.split()
        if words[0][0].lower() != "x" or words[-1].lower() in DROPPED:
            continue
        result.append(words)
    return result


def mismatched_blocks(cells, avt_mv_um, seed):
    """Subcircuit copies and the top instance lines for one seed (None for no mismatch)."""
    rng = np.random.default_rng(seed) if seed is not None else None
    mismatch = Mismatch(cells, avt_mv_um, rng)
    lines = []
    for words in top_instances(cells):
        cell = words[-1].lower()
        nets = words[1:-1]
        if cell in RAMPED:
            nets = ["vddload" if net == "vdd" else net for net in nets]
        lines.append(" ".join([words[0], *nets, mismatch.place(cell, words[0].lower())]))
    return mismatch, lines


def all_cells():
    cells = {}
    for name in SOURCES:
        cells.update(read_subckts((ROOT / "analog" / f"{name}.sp").read_text()))
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not pathlib.Path(netlist).is_file():
        raise ngspice.SimulationError("SIGNOFF_NETLIST is not set to a file; run the bench through signoff")
    cells.update(read_subckts(pathlib.Path(netlist).read_text()))
    return cells


# deck

def static_source(name, node, level):
    return [f"V{name} {node}src 0 {level}", f"R{name} {node}src {node} {{1k*rscale}}"]


PROBES = ["v(ck)", "v(ckb)", *[f"v({output})" for output in OUTPUTS], "v(fb)"]


def deck(name, vdd, point, trim, blocks, stop=STOP, vectors=PROBES):
    mismatch, instances = blocks
    band, coarse = point
    lines = [
        f"* quadrature, band {band} coarse {coarse:.4f} trim {trim}",
        ngspice.corner_includes(),
        *mismatch.copies,
        "Vground vss 0 0",
        f"Vsupply vdd 0 {vdd}",
        f"Vload vddload 0 pwl(0 0 100p {vdd})",
        *static_source("en", "en", vdd),
        # the controls as the loop filter holds them
        f"Vcoarse coarsesrc 0 {coarse:.6f}",
        "Rcoarse coarsesrc coarse {1k*rscale}",
        "Ccoarse coarse 0 {1.5p*cscale}",
        f"Vfine finesrc 0 {VMID}",
        "Rfine finesrc fine {45k*rscale}",
        "Cfine fine 0 {53f*cscale}",
    ]
    for bit in range(4):
        lines += static_source(f"band{bit}", f"band{bit}", vdd if (band >> bit) & 1 else 0)
        lines += static_source(f"trim{bit}", f"trim{bit}", vdd if (trim >> bit) & 1 else 0)
    lines += static_source("m0", "m0", vdd) + static_source("m1", "m1", 0)
    lines += [
        *instances,
        *[f"Clane{output[3:]} {output} 0 20f" for output in OUTPUTS],
        # the detector and the logic's counters
        "Cfb fb 0 1f",
        "Cvdiv vdiv 0 1f",
        "Codiv odiv 0 1f",
        f".ic v(xosc.p0)=0 v(xosc.n0)={vdd} v(i)={vdd - 0.1} v(ib)={vdd - 0.25}",
        div.nodeset(vdd),
        ".options method=trap",
        ngspice.control_block(f"tran {STEP} {stop:g} 0 {STEP}", vectors, name),
        ".end",
    ]
    return "\n".join(lines) + "\n"


# measurement

def window(data, start, stop=math.inf):
    keep = (data["time"] >= start) & (data["time"] < stop)
    return {key: item[keep] for key, item in data.items() if isinstance(item, np.ndarray)}


def spacing_error(phase_deg):
    """Signed distance of a phase from 90 degrees, within (-180, 180]."""
    error = (phase_deg - 90.0 + 180.0) % 360.0 - 180.0
    return 180.0 if error == -180.0 else error


def measure_run(data, vdd, start=SETTLE):
    """Clock frequency, spacing error of each adjacent pair and duty of each output after start.

    The run must divide by two: every output period within PERIOD_TOLERANCE of two clock periods and
    clk0 steady against the clock within PHASE_SPREAD_DEG."""
    for key in ("time", "ck", "ckb", *OUTPUTS):
        if key not in data:
            raise measure.MeasureError(f"the run holds no {key} waveform")
    part = window(data, start)
    time, clock = part["time"], part["ck"] - part["ckb"]
    level = vdd / 2
    frequency = measure.frequency(time, clock, 0.0)

    for output in OUTPUTS:
        edges = measure.crossings(time, part[output], level, "rise")
        if edges.size < 4:
            raise measure.MeasureError(f"{output} has {edges.size} rising edges after {start * 1e9:.1f} ns")
        periods = np.diff(edges) * frequency / 2
        if np.max(np.abs(periods - 1)) > PERIOD_TOLERANCE:
            raise measure.MeasureError(f"{output} periods span {periods.min():.4f} to {periods.max():.4f} of two "
                                       "clock periods, so the divider does not divide")
    # the clock repeats twice in an output period, so the phase is taken modulo 180 degrees
    against = measure.phases(time, part["clk0"] - level, clock, 0.0)
    unwrapped = np.degrees(np.unwrap(np.radians(2 * against))) / 2
    spread = float(unwrapped.max() - unwrapped.min())
    if spread > PHASE_SPREAD_DEG:
        raise measure.MeasureError(f"clk0 moves by {spread:.1f} degrees against the clock, so the divider is not locked")

    spacing, drift = {}, {}
    middle = time[0] + (time[-1] - time[0]) / 2
    for first, second in PAIRS:
        spacing[first] = spacing_error(measure.phase(time, part[first], part[second], level))
        early, late = (spacing_error(measure.phase(half["time"], half[first], half[second], level))
                       for half in (window(part, time[0], middle), window(part, middle)))
        drift[first] = late - early
    duty = {output: 100 * measure.duty(time, part[output], level) for output in OUTPUTS}
    return {"frequency": frequency, "spacing": spacing, "duty": duty, "drift": drift, "spread": spread}


def worst_cases(results):
    """Worst spacing error and duty extremes over every seed, pair or output, and frequency.

    results holds dicts of seed, ghz, spacing {first output: signed error} and duty {output: %}."""
    if not results:
        raise measure.MeasureError("no runs to choose the worst from")
    spacing = [(abs(error), run["seed"], first, run["ghz"]) for run in results for first, error in run["spacing"].items()]
    duties = [(pct, run["seed"], output, run["ghz"]) for run in results for output, pct in run["duty"].items()]
    if not spacing or not duties or not all(math.isfinite(entry[0]) for entry in spacing + duties):
        raise measure.MeasureError("a run has no finite spacing or duty")
    error, seed, first, ghz = max(spacing, key=lambda entry: entry[0])
    low = min(duties, key=lambda entry: entry[0])
    high = max(duties, key=lambda entry: entry[0])
    return {
        "spacing_err_deg": error,
        "spacing_worst_seed": seed,
        "spacing_worst_pair_deg": int(first[3:]),
        "spacing_worst_ghz": ghz,
        "duty_min_pct": low[0],
        "duty_min_seed": low[1],
        "duty_min_output_deg": int(low[2][3:]),
        "duty_min_ghz": low[3],
        "duty_max_pct": high[0],
        "duty_max_seed": high[1],
        "duty_max_output_deg": int(high[2][3:]),
        "duty_max_ghz": high[3],
    }


# operating points

def solve(curve, frequency):
    """Coarse at which the fitted curve gives frequency, or None outside the coarse range."""
    fitted = np.array(curve, dtype=float)
    fitted[-1] -= frequency
    roots = [float(root.real) + VMID for root in np.roots(fitted) if abs(root.imag) < 1e-12]
    inside = [root for root in roots if COARSE_LIMITS[0] <= root <= COARSE_LIMITS[1]]
    return min(inside, key=lambda root: abs(root - VMID)) if inside else None


def control_point(folder, ghz):
    """The band that the search picks at vmid, its coarse curve and coarse at the target, and the
    band step ratio, all from the vco bench's runs."""
    target = ghz * 1e9
    band, seen = fit.band_search(folder, target)
    results = vco.run_points([(band, coarse, VMID) for coarse in COARSE_POINTS], folder, workers=1)
    coarse = np.array([COARSE_POINTS[0], VMID, COARSE_POINTS[1]])
    frequency = np.array([results[0]["frequency"], seen[band], results[1]["frequency"]])
    curve = np.polyfit(coarse - VMID, frequency, 2)
    result = solve(curve, target)
    if result is None:
        raise measure.MeasureError(f"band {band} does not reach {ghz} GHz with coarse inside {COARSE_LIMITS} V")
    codes = sorted(seen)
    step = float(np.exp(np.polyfit(codes, np.log([seen[code] for code in codes]), 1)[0]))
    log(f"{ghz} GHz: band {band}, coarse {result:.4f} V, band step ratio {step:.4f}")
    return {"band": band, "coarse": result, "curve": curve, "step": step}


def retune(point, target, probe):
    """Band and coarse that bring an oscillator with mismatch to the target, as the loop would.

    Mismatch scales the whole tuning map, so each probe scales the nominal band's coarse curve to
    what it measured. When coarse would leave its range, the band moves by as many band steps as
    the remaining ratio asks for, and the next probe runs there at vmid."""
    band, coarse = point["band"], point["coarse"]
    for _ in range(RETUNE_PROBES):
        measured = probe(band, coarse)
        scale = measured / np.polyval(point["curve"], coarse - VMID)
        found = solve(point["curve"], target / scale)
        if found is not None:
            return band, found
        ratio = target / (scale * np.polyval(point["curve"], 0.0))
        move = int(round(math.log(ratio) / math.log(point["step"]))) or (1 if ratio > 1 else -1)
        band, coarse = min(15, max(0, band + move)), VMID
    raise measure.MeasureError(f"no band and coarse reach {target / 1e9} GHz in {RETUNE_PROBES} probes")


def simulate(folder, vdd, cells, avt, ghz, point, trim, seed):
    label = "nominal" if seed is None else f"s{seed:02d}"
    name = f"quad_{round(ghz * 1000)}mhz_{label}"
    blocks = mismatched_blocks(cells, avt, seed)
    probes = []

    def probe(band, coarse):
        probe_name = f"{name}_p{len(probes)}"
        data = ngspice.run(deck(probe_name, vdd, (band, coarse), trim, blocks, PROBE_STOP, PROBES[:2]), folder, probe_name,
                           stop=PROBE_STOP)
        part = window(data, PROBE_START)
        frequency = measure.frequency(part["time"], part["ck"] - part["ckb"], 0.0)
        probes.append(data["cpu_seconds"])
        log(f"{probe_name}: band {band} coarse {coarse:.4f} V, {frequency / 1e9:.4f} GHz")
        return frequency

    if seed is None:
        band, coarse = point["band"], point["coarse"]
    else:
        band, coarse = retune(point, ghz * 1e9, probe)
    data = ngspice.run(deck(name, vdd, (band, coarse), trim, blocks), folder, name, stop=STOP)
    try:
        result = measure_run(data, vdd)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{name}: {error}") from None
    offset = result["frequency"] / (ghz * 1e9) - 1
    if abs(offset) > FREQUENCY_TOLERANCE:
        raise measure.MeasureError(f"{name}: the clock runs {100 * offset:+.2f}% from {ghz} GHz")
    result.update(seed=seed, ghz=ghz, band=band, coarse=coarse, probes=len(probes),
                  cpu_seconds=data["cpu_seconds"] + sum(probes))
    log(f"{name}: band {band} coarse {coarse:.4f} V, {result['frequency'] / 1e9:.4f} GHz, spacing "
        + " ".join(f"{error:+.3f}" for error in result["spacing"].values())
        + ", duty " + " ".join(f"{pct:.2f}" for pct in result["duty"].values()))
    return result


def main():
    folder = ngspice.work_folder()
    vdd = float(ngspice.corner_param("vdd"))
    avt = float(ngspice.corner_param("avt_mv_um"))
    seeds = int(ngspice.corner_param("mismatch_seeds"))
    if seeds < 1:
        raise measure.MeasureError(f"mismatch_seeds is {seeds}")
    cells = all_cells()

    # band, coarse and trim at each frequency, without mismatch
    folders = {ghz: folder / f"search_{round(ghz * 1000)}mhz" for ghz in FREQUENCIES_GHZ}
    for path in folders.values():
        path.mkdir(exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        points = {ghz: pool.submit(control_point, folders[ghz], ghz) for ghz in FREQUENCIES_GHZ}
        trims = pool.submit(div.calibrated_trims, folder, FREQUENCIES_GHZ)
        points = {ghz: future.result() for ghz, future in points.items()}
        trims = trims.result()
    figures = {}
    for ghz in FREQUENCIES_GHZ:
        if trims[ghz] is None:
            raise measure.MeasureError(f"no trim code divides {ghz} GHz")
        tag = f"{round(ghz * 1000)}mhz"
        figures[f"band_{tag}"] = points[ghz]["band"]
        figures[f"coarse_{tag}_v"] = points[ghz]["coarse"]
        figures[f"trim_{tag}"] = trims[ghz]

    cases = [(ghz, seed) for seed in [None, *range(seeds)] for ghz in FREQUENCIES_GHZ]
    # every run finishes, so that one failed seed does not hide the others
    runs, failures = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(simulate, folder, vdd, cells, avt, ghz, points[ghz], trims[ghz], seed)
                   for ghz, seed in cases]
        for future in futures:
            try:
                runs.append(future.result())
            except (ngspice.SimulationError, measure.MeasureError) as error:
                failures.append(str(error))
    if failures:
        seeded = [run for run in runs if run["seed"] is not None]
        if seeded:
            log("runs that passed: " + ", ".join(f"{name} = {value:.6g}" for name, value in worst_cases(seeded).items()))
        raise measure.MeasureError(f"{len(failures)} of {len(cases)} runs failed: " + "; ".join(failures))

    nominal = [run for run in runs if run["seed"] is None]
    seeded = [run for run in runs if run["seed"] is not None]
    for run in nominal:
        tag = f"{round(run['ghz'] * 1000)}mhz"
        figures[f"nominal_{tag}_ghz"] = run["frequency"] / 1e9
    nominal_worst = worst_cases([dict(run, seed=-1) for run in nominal])
    figures["nominal_spacing_err_deg"] = nominal_worst["spacing_err_deg"]
    figures["nominal_duty_min_pct"] = nominal_worst["duty_min_pct"]
    figures["nominal_duty_max_pct"] = nominal_worst["duty_max_pct"]
    figures |= worst_cases(seeded)
    errors = [error for run in seeded for error in run["spacing"].values()]
    figures["spacing_rms_deg"] = float(np.sqrt(np.mean(np.square(errors))))
    figures["clock_min_ghz"] = min(run["frequency"] for run in seeded) / 1e9
    figures["clock_max_ghz"] = max(run["frequency"] for run in seeded) / 1e9
    figures["band_min"] = min(run["band"] for run in seeded)
    figures["band_max"] = max(run["band"] for run in seeded)
    figures["coarse_min_v"] = min(run["coarse"] for run in seeded)
    figures["coarse_max_v"] = max(run["coarse"] for run in seeded)
    figures["probes"] = sum(run["probes"] for run in seeded)
    figures["spacing_drift_deg"] = max(abs(drift) for run in runs for drift in run["drift"].values())
    figures["runs"] = len(runs)
    figures["cpu_seconds"] = report.cpu_seconds()
    report.emit(figures)


if __name__ == "__main__":
    report.run(main, "quad bench")
