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
SETTLE = 12e-9
STOP = 13.5e-9
STEP = "2p"
FINE_STEP = "1p"

# Seeded runs start from the nominal run's last point with every supply up. The spacing repeats
# with the prescaler's 16 clock cycles, so the measured window spans exactly that many.
PROBE_START = 0.3e-9
PROBE_STOP = 1.0e-9
TRIAL_SETTLE = 0.5e-9
TRIAL_CYCLES = 10
MEASURE_SETTLE = 2.0e-9
MEASURE_CYCLES = 16
RETUNE_PROBES = 5
TRIM_FULL_WIDTH = 12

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
# nets that the deck's own sources hold, so a settled state leaves them out
HELD = re.compile(r"(vdd|vss|vddload|en|band\d|trim\d|m0|m1|coarse|fine)(src)?")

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


def initial_conditions(state, coarse):
    """.ic lines that start a run from a settled state, with the filtered coarse at its new source value."""
    values = {node: level for node, level in state.items() if not HELD.fullmatch(node)}
    values["coarse"], values["fine"] = coarse, VMID
    entries = [f"v({node})={level:.6g}" for node, level in sorted(values.items())]
    return [".ic " + " ".join(entries[start:start + 8]) for start in range(0, len(entries), 8)]


def deck(name, vdd, point, trim, blocks, stop=STOP, vectors=PROBES, state=None, control=None):
    mismatch, instances = blocks
    band, coarse = point
    lines = [
        f"* quadrature, band {band} coarse {coarse:.4f} trim {trim}",
        ngspice.corner_includes(),
        *mismatch.copies,
        "Vground vss 0 0",
        f"Vsupply vdd 0 {vdd}",
        f"Vload vddload 0 {vdd}" if state else f"Vload vddload 0 pwl(0 0 100p {vdd})",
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
    ]
    if state:
        lines += initial_conditions(state, coarse)
    else:
        lines += [f".ic v(xosc.p0)=0 v(xosc.n0)={vdd} v(i)={vdd - 0.1} v(ib)={vdd - 0.25}", div.nodeset(vdd)]
    lines += [
        ".options method=trap",
        control or ngspice.control_block(f"tran {STEP} {stop:g} 0 {STEP}", vectors, name),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def state_control(name, stop, start):
    """A .control block that writes the probes from start and every node into NAME.raw."""
    return "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save all",
        f"tran {STEP} {stop:g} {start:g} {STEP}",
        f"wrdata {name}.dat {' '.join(PROBES)}",
        f"write {name}.raw",
        ".endc",
    ])


def read_state(path):
    """Node voltages at the last point of a binary ngspice raw file, by node name. Device-internal nodes
    and branch currents are left out."""
    raw = pathlib.Path(path).read_bytes()
    marker = raw.find(b"Binary:\n")
    if marker < 0:
        raise ngspice.SimulationError(f"{path} is not a binary raw file")
    header = raw[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in header if ":" in line}
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ngspice.SimulationError(f"{path} states no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise ngspice.SimulationError(f"{path} holds complex data")
    start = header.index("Variables:") + 1
    names = [line.split()[1] for line in header[start:start + count]]
    kinds = [line.split()[2] for line in header[start:start + count]]
    body = raw[marker + len(b"Binary:\n"):]
    values = np.frombuffer(body[:len(body) - len(body) % 8], dtype="<f8")
    if len(names) != count or values.size != count * points or points < 1:
        raise ngspice.SimulationError(f"{path} holds {values.size} values for {count} variables and {points} points")
    last = values.reshape(points, count)[-1]
    state = {}
    for name, kind, level in zip(names, kinds, last):
        match = re.fullmatch(r"v\(([^#()]+)\)", name.lower())
        if kind == "voltage" and match:
            state[match.group(1)] = float(level)
    if not state or not all(math.isfinite(level) for level in state.values()):
        raise ngspice.SimulationError(f"{path} gives no finite node voltages")
    return state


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


def run_stepped(text, folder, name, stop, retries):
    """A run at the 2 ps step limit, rerun once at 1 ps if it stops on "timestep too small"."""
    try:
        return ngspice.run(text, folder, name, stop=stop)
    except ngspice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
    retries.append(name)
    log(f"{name}: timestep too small at {STEP}, rerun at {FINE_STEP}")
    finer = re.sub(r"(?m)^tran \S+ (\S+) (\S+) \S+$", rf"tran {FINE_STEP} \1 \2 {FINE_STEP}", text)
    return ngspice.run(finer, folder, name, stop=stop)


def judge(data, vdd, start):
    """Whether a run divides after start, the output frequency that steers the trim search when it
    does not, and the measured figures when it does."""
    for key in ("time", "ck", "ckb", *OUTPUTS):
        if key not in data:
            raise measure.MeasureError(f"the run holds no {key} waveform")
    part = window(data, start)
    clock = measure.frequency(part["time"], part["ck"] - part["ckb"], 0.0)
    try:
        return {"divides": True, "fout": clock / 2, "result": measure_run(data, vdd, start)}
    except measure.MeasureError as error:
        edges = measure.crossings(part["time"], part["clk0"], vdd / 2, "rise")
        # a stalled output counts as slow, which steers the search to lower codes
        fout = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size > 1 else 0.0
        return {"divides": False, "fout": fout, "reason": str(error), "clock": clock}


class SeedDivider:
    """Trim trials of one seed's whole path, each code simulated once, in the form that div.find_dividing
    and div.edge call."""

    def __init__(self, trial):
        self.trial = trial
        self.results = {}

    def run(self, ghz, trim, swing):
        if trim not in self.results:
            self.results[trim] = self.trial(trim)
        return self.results[trim]

    def divides(self, ghz, trim, swing):
        return self.run(ghz, trim, swing)["divides"]


def pick(window, width):
    """The code that calibration takes from a window: its centre when both edges or neither lie in the
    range, else half a full window from the lone edge, clipped to the range."""
    if window is None:
        return None
    if window["low_open"] == window["high_open"]:
        return (window["low"] + window["high"]) // 2
    half = (width if width is not None else TRIM_FULL_WIDTH) // 2
    if window["low_open"]:
        return max(0, window["high"] - half)
    return min(15, window["low"] + half)


def calibrate(divider, ghz, known):
    """Trim calibration on one path: a steered search for a dividing code, the last dividing code on each
    side, and the pick. known is the window found without mismatch, which seeds the searches and gives
    the full width. Returns the code and the window, or None and None when no code divides."""
    guess = (known["low"] + known["high"]) // 2
    inside = next((code for code in (guess, known["high"], known["low"]) if divider.divides(ghz, code, None)), None)
    if inside is None:
        inside = div.find_dividing(divider, ghz, None, guess)
    if inside is None:
        return None, None
    high, high_open = div.edge(divider, ghz, None, inside, max(known["high"], inside + 1), +1)
    low, low_open = div.edge(divider, ghz, None, inside, min(known["low"], inside - 1), -1)
    found = {"low": low, "high": high, "low_open": low_open, "high_open": high_open}
    width = known["high"] - known["low"] if not (known["low_open"] or known["high_open"]) else None
    return pick(found, width), found


def nominal_run(folder, vdd, cells, avt, ghz, point, trim):
    """The run without mismatch from a cold start, its figures and its last point as the seeds' start."""
    name = f"quad_{round(ghz * 1000)}mhz_nominal"
    blocks = mismatched_blocks(cells, avt, None)
    control = state_control(name, STOP, SETTLE)
    retries = []
    data = run_stepped(deck(name, vdd, (point["band"], point["coarse"]), trim, blocks, control=control), folder, name,
                       STOP, retries)
    state = read_state(folder / f"{name}.raw")
    (folder / f"{name}.raw").unlink()
    try:
        result = measure_run(data, vdd)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{name}: {error}") from None
    result.update(seed=None, ghz=ghz, band=point["band"], coarse=point["coarse"], trim=trim, probes=0,
                  trials=0, retries=len(retries), cpu_seconds=data["cpu_seconds"])
    log(f"{name}: {result['frequency'] / 1e9:.4f} GHz, spacing "
        + " ".join(f"{error:+.3f}" for error in result["spacing"].values()))
    return result, state


def simulate(folder, vdd, cells, avt, ghz, point, known, state, seed):
    """One seed at one frequency: retune, calibrate the trim on the seed's own path and measure there."""
    name = f"quad_{round(ghz * 1000)}mhz_s{seed:02d}"
    blocks = mismatched_blocks(cells, avt, seed)
    cpu, retries = [], []

    def probe(band, coarse):
        probe_name = f"{name}_p{len(cpu)}"
        data = run_stepped(deck(probe_name, vdd, (band, coarse), known["trim"], blocks, PROBE_STOP, PROBES[:2], state),
                        folder, probe_name, PROBE_STOP, retries)
        part = window(data, PROBE_START)
        frequency = measure.frequency(part["time"], part["ck"] - part["ckb"], 0.0)
        cpu.append(data["cpu_seconds"])
        log(f"{probe_name}: band {band} coarse {coarse:.4f} V, {frequency / 1e9:.4f} GHz")
        return frequency

    band, coarse = retune(point, ghz * 1e9, probe)
    probes = len(cpu)

    def run(trim, stop, start, tag):
        run_name = f"{name}_{tag}{trim:02d}"
        data = run_stepped(deck(run_name, vdd, (band, coarse), trim, blocks, stop, PROBES, state), folder, run_name, stop,
                        retries)
        cpu.append(data["cpu_seconds"])
        verdict = judge(data, vdd, start)
        log(f"{run_name}: " + ("divides" if verdict["divides"] else verdict["reason"]))
        return verdict

    cycle = 1 / (ghz * 1e9)
    trial_stop = round(TRIAL_SETTLE + (TRIAL_CYCLES + 0.5) * cycle, 12)
    measure_stop = round(MEASURE_SETTLE + MEASURE_CYCLES * cycle, 12)
    divider = SeedDivider(lambda trim: run(trim, trial_stop, TRIAL_SETTLE, "t"))
    trim, found = calibrate(divider, ghz, known)
    trials = len(divider.results)
    outcome = {"seed": seed, "ghz": ghz, "band": band, "coarse": coarse, "trim": trim, "window": found,
               "probes": probes, "trials": trials}
    verdict = run(trim, measure_stop, MEASURE_SETTLE, "m") if trim is not None else None
    outcome["cpu_seconds"] = sum(cpu)
    outcome["retries"] = len(retries)
    if verdict is None or not verdict["divides"]:
        why = "no trim code divides" if verdict is None else f"trim {trim} does not divide: {verdict['reason']}"
        log(f"{name}: band {band} coarse {coarse:.4f} V, {why}")
        return dict(outcome, divides=False, reason=why)

    result = verdict["result"]
    # the probes read the clock before it has settled, so the measured offset is printed, not enforced
    offset = result["frequency"] / (ghz * 1e9) - 1
    if abs(offset) > FREQUENCY_TOLERANCE:
        log(f"{name}: the clock runs {100 * offset:+.2f}% from {ghz} GHz")
    log(f"{name}: band {band} coarse {coarse:.4f} V, trim {trim} of {found['low']} to {found['high']}, "
        f"{result['frequency'] / 1e9:.4f} GHz, spacing "
        + " ".join(f"{error:+.3f}" for error in result["spacing"].values())
        + ", duty " + " ".join(f"{pct:.2f}" for pct in result["duty"].values()))
    return dict(outcome, **result, divides=True)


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
        trims = pool.submit(div.calibrated_trims, folder, FREQUENCIES_GHZ, True)
        points = {ghz: future.result() for ghz, future in points.items()}
        trims, windows = trims.result()
    figures = {}
    for ghz in FREQUENCIES_GHZ:
        if trims[ghz] is None:
            raise measure.MeasureError(f"no trim code divides {ghz} GHz")
        tag = f"{round(ghz * 1000)}mhz"
        figures[f"band_{tag}"] = points[ghz]["band"]
        figures[f"coarse_{tag}_v"] = points[ghz]["coarse"]
        figures[f"trim_{tag}"] = trims[ghz]
        windows[ghz]["trim"] = trims[ghz]

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(FREQUENCIES_GHZ)) as pool:
        started = {ghz: pool.submit(nominal_run, folder, vdd, cells, avt, ghz, points[ghz], trims[ghz])
                   for ghz in FREQUENCIES_GHZ}
        started = {ghz: future.result() for ghz, future in started.items()}
    nominal = [result for result, _ in started.values()]

    cases = [(ghz, seed) for seed in range(seeds) for ghz in FREQUENCIES_GHZ]
    # every run finishes, so that one failed seed does not hide the others
    runs, failures = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(simulate, folder, vdd, cells, avt, ghz, points[ghz], windows[ghz], started[ghz][1], seed)
                   for ghz, seed in cases]
        for future in futures:
            try:
                runs.append(future.result())
            except (ngspice.SimulationError, measure.MeasureError) as error:
                failures.append(str(error))
    if failures:
        raise measure.MeasureError(f"{len(failures)} of {len(cases)} seeded runs failed: " + "; ".join(failures))

    undivided = [run for run in runs if not run["divides"]]
    seeded = [run for run in runs if run["divides"]]
    for run in undivided:
        log(f"undivided: seed {run['seed']} at {run['ghz']} GHz, {run['reason']}")
    if not seeded:
        raise measure.MeasureError(f"none of the {len(runs)} seeded runs divides")
    for run in nominal:
        tag = f"{round(run['ghz'] * 1000)}mhz"
        figures[f"nominal_{tag}_ghz"] = run["frequency"] / 1e9
    nominal_worst = worst_cases([dict(run, seed=-1) for run in nominal])
    figures["nominal_spacing_err_deg"] = nominal_worst["spacing_err_deg"]
    figures["nominal_duty_min_pct"] = nominal_worst["duty_min_pct"]
    figures["nominal_duty_max_pct"] = nominal_worst["duty_max_pct"]
    figures["undivided_runs"] = len(undivided)
    figures |= worst_cases(seeded)
    errors = [error for run in seeded for error in run["spacing"].values()]
    figures["spacing_rms_deg"] = float(np.sqrt(np.mean(np.square(errors))))
    offsets = [run["frequency"] / (run["ghz"] * 1e9) - 1 for run in seeded]
    figures["clock_offset_max_pct"] = 100 * max(abs(offset) for offset in offsets)
    figures["off_target_runs"] = sum(abs(offset) > FREQUENCY_TOLERANCE for offset in offsets)
    figures["clock_min_ghz"] = min(run["frequency"] for run in seeded) / 1e9
    figures["clock_max_ghz"] = max(run["frequency"] for run in seeded) / 1e9
    figures["band_min"] = min(run["band"] for run in runs)
    figures["band_max"] = max(run["band"] for run in runs)
    figures["coarse_min_v"] = min(run["coarse"] for run in runs)
    figures["coarse_max_v"] = max(run["coarse"] for run in runs)
    figures["trim_min"] = min(run["trim"] for run in seeded)
    figures["trim_max"] = max(run["trim"] for run in seeded)
    figures["probes"] = sum(run["probes"] for run in runs)
    figures["trials"] = sum(run["trials"] for run in runs)
    figures["step_retries"] = sum(run["retries"] for run in runs + nominal)
    figures["spacing_drift_deg"] = max(abs(drift) for run in nominal + seeded for drift in run["drift"].values())
    figures["runs"] = len(runs) + len(nominal)
    figures["cpu_seconds"] = report.cpu_seconds()
    report.emit(figures)


if __name__ == "__main__":
    report.run(main, "quad bench")
