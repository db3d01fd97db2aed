import concurrent.futures
import contextlib
import re
import sys
import threading

import numpy as np

from pllsim import measure, ngspice
from pllsim.oscillation import peak_to_peak

MID_BAND = 8
MID_TRIM = 8
# the controller's TRIM_FULL_WIDTH
TRIM_FULL_WIDTH = 12
CONTROL = 0.35
SOURCE_OHMS = 200
SAMPLES = 64
HARMONICS = 7

VCO_STOP = 5.0e-9
VCO_SETTLE = 1.5e-9
FREE_STOP = 4.0e-9
FREE_SETTLE = 2.0e-9
STOP = 4.0e-9
SETTLE = 2.0e-9

# 70 steps an input cycle, as 50 let code 0 divide 13.70 GHz at tt where 1 ps does not
# a run that stops on a step too small runs again at 1 ps
COARSE_STEP = 1.8e-12
FINE_STEP = 1e-12
STEPS_PER_CYCLE = 70

# below 6.5 GHz the 2 ns after settling would hold too few output cycles to judge, so a run
# there lasts long enough for this many input periods after settling
JUDGED_PERIODS = 13

# a division is accepted only within these bounds over the measured cycles
PERIOD_TOLERANCE = 0.02
PHASE_SPREAD_DEG = 5.0
OUTPUT_TOLERANCE = 0.01

STAGES = (("i", "ib"), ("xdiv.s2p", "xdiv.s2n"), ("q", "qb"), ("xdiv.s4p", "xdiv.s4n"))
PROBES = ["v(ck)", "v(ckb)", "v(clk0)", "v(xdiv.tail1)", "i(vdiv)", "i(vc2c)", "i(vdrv)"]
for number, (plus, minus) in enumerate(STAGES, start=1):
    PROBES += [f"v({plus})", f"v({minus})", f"v(xdiv.src{number})",
               f"@r.xdiv.rp{number}[i]", f"@r.xdiv.rn{number}[i]"]


def loads(vdd):
    lines = [f"Vc2c vddc2c 0 {vdd}", f"Vdrv vdddrv 0 {vdd}"]
    for phase, (plus, minus) in (("0", ("i", "ib")), ("90", ("q", "qb")), ("180", ("ib", "i")), ("270", ("qb", "q"))):
        lines += [f"Xc2c{phase} vddc2c 0 {plus} {minus} p{phase} c2c",
                  f"Xdrv{phase} vdddrv 0 p{phase} clk{phase} drv",
                  f"Clane{phase} clk{phase} 0 20f"]
    return lines


def nodeset(vdd):
    """The converters sit at their switching points before the clock starts. Without this hint the
    operating point can pass through a singular matrix on a converter output."""
    return ".nodeset " + " ".join(f"v(p{phase})={vdd / 2}" for phase in ("0", "90", "180", "270"))


def trim_sources(trim, vdd):
    lines = []
    for bit in range(4):
        level = vdd if (trim >> bit) & 1 else 0.0
        lines += [f"Vtrim{bit} trimsrc{bit} 0 {level}", f"Rtrim{bit} trimsrc{bit} trim{bit} {{1k*rscale}}"]
    return lines


def harmonic_source(node, shape, dc, swing, frequency):
    """A recorded period rebuilt from its first HARMONICS harmonics, as sine sources in series.

    Sine sources have no breakpoints, which would otherwise halve the time step."""
    spectrum = np.fft.rfft(shape) / shape.size
    lines = []
    top = f"{node}src"
    for order in range(1, HARMONICS + 1):
        bottom = f"{node}h{order}" if order < HARMONICS else "0"
        offset = dc if order == 1 else 0.0
        amplitude = 2 * swing * abs(spectrum[order])
        phase = np.degrees(np.angle(spectrum[order])) + 90
        lines.append(f"V{node}{order} {top} {bottom} sin({offset:.6f} {amplitude:.6f} {order * frequency:.6e} 0 0 {phase:.4f})")
        top = bottom
    return lines


def step_limit(ghz, largest=COARSE_STEP):
    return min(largest, max(FINE_STEP, 1 / (STEPS_PER_CYCLE * ghz * 1e9)))


def tran_line(stop, step):
    return f"tran 1p {stop:g} 0 {step * 1e12:.3g}p"


def divider_deck(name, vdd, includes, trim, clock, stop, probes, hint=True, step=FINE_STEP):
    """clock is None for a free-running divider, else (frequency, swing, waveform)."""
    if clock is None:
        sources = [f"Vck cksrc 0 {vdd / 2}", f"Vckb ckbsrc 0 {vdd / 2}"]
    else:
        frequency, swing, wave = clock
        sources = (harmonic_source("ck", wave["ck"], wave["dc"], swing, frequency)
                   + harmonic_source("ckb", wave["ckb"], wave["dc"], swing, frequency))
    body = [
        f"* divider trim {trim}",
        includes,
        f"Vbias vddbias 0 {vdd}",
        f"Vdiv vdddiv 0 {vdd}",
        "Xbias vddbias 0 vddbias vbn vbp vmid vtail ipump bias",
        *sources,
        f"Rck cksrc ck {SOURCE_OHMS}",
        f"Rckb ckbsrc ckb {SOURCE_OHMS}",
        *trim_sources(trim, vdd),
        "Xdiv vdddiv 0 ck ckb vtail trim0 trim1 trim2 trim3 i ib q qb div2",
        *loads(vdd),
        # start the ring away from its balanced point, the same way every run
        f".ic v(i)={vdd - 0.1} v(ib)={vdd - 0.25}",
        nodeset(vdd) if hint else "",
        f".save {' '.join(probes)}",
        ".options method=trap",
        ngspice.control_block(tran_line(stop, step), probes, name),
        ".end",
    ]
    return "\n".join(body) + "\n"


def vco_deck(name, vdd, includes, trim, probes, hint=True, step=FINE_STEP):
    bands = []
    for bit in range(4):
        level = vdd if (MID_BAND >> bit) & 1 else 0.0
        bands += [f"Vband{bit} bandsrc{bit} 0 {level}", f"Rband{bit} bandsrc{bit} band{bit} {{1k*rscale}}"]
    body = [
        f"* oscillator band {MID_BAND} into the divider",
        includes,
        f"Vbias vddbias 0 {vdd}",
        f"Vvco vddvco 0 {vdd}",
        f"Vdiv vdddiv 0 {vdd}",
        "Xbias vddbias 0 vddbias vbn vbp vmid vtail ipump bias",
        f"Vcoarse coarsesrc 0 {CONTROL}",
        "Rcoarse coarsesrc coarse {1k*rscale}",
        f"Vfine finesrc 0 {CONTROL}",
        "Rfine finesrc fine {1k*rscale}",
        *bands,
        "Xvco vddvco 0 coarse fine vbn band0 band1 band2 band3 ck ckb vco",
        *trim_sources(trim, vdd),
        "Xdiv vdddiv 0 ck ckb vtail trim0 trim1 trim2 trim3 i ib q qb div2",
        *loads(vdd),
        f".ic v(xvco.p0)=0 v(xvco.n0)={vdd} v(i)={vdd - 0.1} v(ib)={vdd - 0.25}",
        nodeset(vdd) if hint else "",
        f".save {' '.join(probes)}",
        ".options method=trap",
        ngspice.control_block(tran_line(VCO_STOP, step), probes, name),
        ".end",
    ]
    return "\n".join(body) + "\n"


def no_operating_point(error):
    return bool(re.search(r"(?i)op failed|operating point could not", str(error)))


def step_too_small(error):
    return "timestep too small" in str(error).lower() and not no_operating_point(error)


def run_deck(make_deck, folder, name, stop, step=FINE_STEP, hint=True):
    """Run make_deck(hint, step) with the converter nodeset, and once more without it if no operating
    point is found. A transient that stops on a step too small runs again at FINE_STEP.

    The nodeset leaves the free-running divider with no operating point at ss, 0.665 V and -40 C."""
    try:
        data = ngspice.run(make_deck(hint, step), folder, name, stop=stop)
    except ngspice.SimulationError as error:
        if hint and no_operating_point(error):
            print(f"{name}: no operating point with the converter nodeset, run again without it", file=sys.stderr)
            return run_deck(make_deck, folder, name, stop, step, hint=False)
        if step > FINE_STEP and step_too_small(error):
            print(f"{name}: step too small under a {step * 1e12:.3g} ps limit, run again at "
                  f"{FINE_STEP * 1e12:g} ps", file=sys.stderr)
            return run_deck(make_deck, folder, name, stop, FINE_STEP, hint)
        raise

    # some step limits make ngspice write the stop time twice
    if "time" in data:
        keep = np.concatenate([[True], np.diff(data["time"]) > 0])
        data = {key: value[keep] if isinstance(value, np.ndarray) else value for key, value in data.items()}
    return data


def window(data, start):
    keep = data["time"] >= start
    return {key: value[keep] for key, value in data.items() if isinstance(value, np.ndarray)}


def whole_cycles(time, signal, edges):
    """Mean of a signal over the whole periods between the first and last edge."""
    inside = (time >= edges[0]) & (time <= edges[-1])
    time, signal = time[inside], signal[inside]
    area = np.sum((signal[1:] + signal[:-1]) * np.diff(time)) / 2
    return float(area / (time[-1] - time[0]))


def stage_figures(data, edges, vdd):
    time = data["time"]
    result = {}
    for number, (plus, minus) in enumerate(STAGES, start=1):
        current = data[f"@r.xdiv.rp{number}[i]"] + data[f"@r.xdiv.rn{number}[i]"]
        result[f"tail_ua_s{number}"] = 1e6 * abs(whole_cycles(time, current, edges))
        result[f"vcm_s{number}"] = whole_cycles(time, (data[plus] + data[minus]) / 2, edges)
        result[f"vsrc_s{number}"] = whole_cycles(time, data[f"xdiv.src{number}"], edges)
    result["swing_v"] = peak_to_peak(time, data["i"], edges)
    result["power_mw"] = 1e3 * vdd * -whole_cycles(time, data["i(vdiv)"], edges)
    result["c2c_power_mw"] = 1e3 * vdd * -whole_cycles(time, data["i(vc2c)"], edges) / 4
    result["drv_power_mw"] = 1e3 * vdd * -whole_cycles(time, data["i(vdrv)"], edges) / 4
    return result


def judge(data, frequency, vdd, level):
    """Whether the run divides by two: every output period within PERIOD_TOLERANCE of two input
    periods, the output phase against the input's zero crossings steady within PHASE_SPREAD_DEG
    (Molainezhad, "Analysis and Design of High-Speed CMOS Frequency Dividers", section 3.1.4),
    and clk0 toggling at the output rate."""
    part = window(data, SETTLE)
    time, output = part["time"], part["i"] - part["ib"]
    result = {"divides": False, "fout": float("nan")}
    edges = measure.crossings(time, output, 0.0, "rise")
    if edges.size < 4:
        return result
    result["fout"] = (edges.size - 1) / (edges[-1] - edges[0])
    result.update(stage_figures(part, edges, vdd))
    periods = np.diff(edges) * frequency / 2
    if np.max(np.abs(periods - 1)) > PERIOD_TOLERANCE:
        return result
    try:
        phases = measure.phases(time, output, part["ck"] - level, 0.0)
        clk0 = measure.frequency(time, part["clk0"], vdd / 2)
    except measure.MeasureError:
        return result
    # the input runs at twice the output rate, so the phase repeats every 180 degrees
    unwrapped = np.degrees(np.unwrap(np.radians(2 * phases))) / 2
    result["spread_deg"] = float(unwrapped.max() - unwrapped.min())
    if result["spread_deg"] > PHASE_SPREAD_DEG:
        return result
    result["divides"] = abs(clk0 * 2 / frequency - 1) <= OUTPUT_TOLERANCE
    return result


def stop_time(ghz):
    return SETTLE + max(STOP - SETTLE, round(JUDGED_PERIODS / ghz, 3) * 1e-9)


def implied_verdict(verdicts, ghz):
    """Whether one code divides at ghz, from its verdicts {ghz: divides} at other input frequencies at one
    swing, or None when they leave it open. The code's locking range is taken to be one interval of
    input frequency, as a window is taken to be one interval of codes. Verdicts that contradict this raise."""
    if not all(isinstance(verdict, (bool, np.bool_)) for verdict in verdicts.values()):
        raise measure.MeasureError(f"a divider verdict is missing or garbled: {verdicts}")
    verdicts = {ghz: bool(verdict) for ghz, verdict in verdicts.items()}
    if ghz in verdicts:
        return verdicts[ghz]
    dividing = sorted(other for other, verdict in verdicts.items() if verdict)
    failing = [other for other, verdict in verdicts.items() if not verdict]
    if not dividing:
        return None
    low, high = dividing[0], dividing[-1]
    if any(low < other < high for other in failing):
        raise measure.MeasureError(f"a code divides at {low} and {high} GHz but not at {failing} GHz between, "
                                   "so its locking range is not one interval")
    if low <= ghz <= high:
        return True
    if any(high < other < ghz or ghz < other < low for other in failing):
        return False
    return None


class Divider:
    """Runs of the divider, each simulated once. At the swing inferred_swing, a verdict that the code's
    earlier runs decide (see implied_verdict) is taken without a run. Inside seeing(keys) a thread infers
    only from those runs and its own, so that what it simulates does not hang on another thread's timing."""

    def __init__(self, folder, includes, vdd, wave, largest=COARSE_STEP):
        self.folder, self.includes, self.vdd, self.wave = folder, includes, vdd, wave
        self.largest = largest
        self.results = {}
        self.lock = threading.Lock()
        self.inferred_swing = None
        self.scope = threading.local()
        self.facts = {}

    @contextlib.contextmanager
    def seeing(self, keys):
        self.scope.keys = set(keys)
        try:
            yield
        finally:
            del self.scope.keys

    def known(self):
        with self.lock:
            return set(self.results) | set(self.facts)

    def record_window(self, ghz, swing, found):
        """Every code's verdict at ghz from the window found there, for later inference."""
        level = round(swing, 6)
        for code in range(16):
            key = (ghz, code, level)
            with self.lock:
                self.facts[key] = found["low"] <= code <= found["high"]
            self.seen(key)

    def seen(self, key):
        keys = getattr(self.scope, "keys", None)
        if keys is not None:
            keys.add(key)

    def verdicts(self, trim, swing):
        keys = getattr(self.scope, "keys", None)
        level = round(swing, 6)
        with self.lock:
            items = list(self.facts.items()) + [(key, result.get("divides")) for key, result in self.results.items()]
        verdicts = {}
        for (ghz, code, key_level), verdict in items:
            if code != trim or key_level != level or (keys is not None and (ghz, code, key_level) not in keys):
                continue
            if verdicts.get(ghz, verdict) != verdict:
                raise measure.MeasureError(f"code {trim} at {ghz} GHz both divides and fails")
            verdicts[ghz] = verdict
        return verdicts

    def run(self, ghz, trim, swing):
        key = (ghz, trim, round(swing, 6))
        self.seen(key)
        with self.lock:
            if key in self.results:
                return self.results[key]
        result = self.simulate(ghz, trim, swing)
        with self.lock:
            self.results[key] = result
        return result

    def simulate(self, ghz, trim, swing):
        name = f"div_{round(ghz * 1000)}mhz_t{trim:02d}_{round(swing * 1000):03d}mv"
        clock = (ghz * 1e9, swing, self.wave)
        stop = stop_time(ghz)
        data = run_deck(lambda hint, step: divider_deck(name, self.vdd, self.includes, trim, clock, stop, PROBES,
                                                        hint, step),
                        self.folder, name, stop, step_limit(ghz, self.largest))
        result = judge(data, ghz * 1e9, self.vdd, self.wave["dc"])
        result["cpu_seconds"] = data["cpu_seconds"]
        result["data"] = data
        verdict = "divides" if result["divides"] else f"free at {result['fout'] / 1e9:.4f} GHz"
        print(f"{name}: {verdict}, {data['cpu_seconds']:.1f} CPU s", file=sys.stderr)
        return result

    def divides(self, ghz, trim, swing):
        if self.inferred_swing is not None and round(swing, 6) == round(self.inferred_swing, 6):
            verdict = implied_verdict(self.verdicts(trim, swing), ghz)
            if verdict is not None:
                if (ghz, trim, round(swing, 6)) not in self.results:
                    print(f"div_{round(ghz * 1000)}mhz_t{trim:02d}_{round(swing * 1000):03d}mv: "
                          f"{'divides' if verdict else 'fails'} by the code's other runs", file=sys.stderr)
                return verdict
        verdict = self.run(ghz, trim, swing).get("divides")
        if not isinstance(verdict, (bool, np.bool_)):
            raise measure.MeasureError(f"run at {ghz} GHz, code {trim} gave no verdict")
        return bool(verdict)


def scoped(divider, function):
    """function run with the divider's runs so far and its own as the only ones it infers from."""
    keys = divider.known()

    def call(*args):
        with divider.seeing(keys):
            return function(*args)
    return call


def find_dividing(divider, ghz, swing, guess):
    """Binary search for any code that divides, steered by the free-running output frequency."""
    low, high, trim = 0, 15, guess
    for _ in range(5):
        result = divider.run(ghz, trim, swing)
        if result["divides"]:
            return trim
        # a divider running fast needs more capacitance, which is a higher code
        if result["fout"] > ghz * 1e9 / 2:
            low = trim + 1
        else:
            high = trim - 1
        if low > high:
            return None
        trim = (low + high) // 2
    return None


def edge(divider, ghz, swing, inside, guess, step):
    """Last dividing code from inside in the direction of step (+1 or -1), and whether the window
    runs past the end of the trim range. The walk starts at the guess, or next to inside when the guess
    does not lie beyond it, then bisects."""
    end = 15 if step > 0 else 0
    beyond = end + step

    def between(probe):
        return min(inside, beyond) < probe < max(inside, beyond)

    probe = guess if between(guess) else inside + step
    for _ in range(3):
        if not between(probe):
            break
        if divider.divides(ghz, probe, swing):
            inside, probe = probe, probe + step
        else:
            beyond, probe = probe, probe - step
    while abs(beyond - inside) > 1:
        probe = (inside + beyond) // 2 if step > 0 else (inside + beyond + 1) // 2
        if divider.divides(ghz, probe, swing):
            inside = probe
        else:
            beyond = probe
    return inside, beyond == end + step


def pick(window, width=None):
    """The calibration's code from one window: the centre when both edges lie in the range, else half
    the full width (TRIM_FULL_WIDTH when None) from the lone edge, clipped to the range, the top code
    standing in for the upper edge when neither lies in it."""
    if window is None:
        return None
    if not window["low_open"] and not window["high_open"]:
        return (window["low"] + window["high"]) // 2
    half = (width if width is not None else TRIM_FULL_WIDTH) // 2
    if window["low_open"]:
        return max(0, window["high"] - half)
    return min(15, window["low"] + half)


def choose(windows):
    """pick() for every frequency, with the full width of the nearest window whose edges both lie in
    the range."""
    full = {ghz: w["high"] - w["low"] for ghz, w in windows.items()
            if w and not w["low_open"] and not w["high_open"]}
    width = {ghz: full[min(full, key=lambda known: abs(known - ghz))] if full else None for ghz in windows}
    return {ghz: pick(w, width[ghz]) for ghz, w in windows.items()}


def predicted_trim(free, ghz):
    """Code whose free-running output is nearest half the input, with 1/f linear in the code, or the
    middle code when either end does not run free."""
    if free.get(0) is None or free.get(15) is None:
        return MID_TRIM
    slope = (1 / free[15] - 1 / free[0]) / 15
    trim = round((2 / (ghz * 1e9) - 1 / free[0]) / slope)
    return int(min(15, max(0, trim)))


def record_wave(data, vdd):
    """One period of ck and ckb from the oscillator run, centred and scaled to a unit swing of ck."""
    part = window(data, VCO_SETTLE)
    time = part["time"]
    rises = measure.crossings(time, part["ck"], vdd / 2, "rise")
    if rises.size < 3:
        raise measure.MeasureError("the oscillator gave too few ck edges to record a period")
    start, stop = rises[-2], rises[-1]
    grid = start + (stop - start) * np.arange(SAMPLES) / SAMPLES
    ck = np.interp(grid, time, part["ck"])
    ckb = np.interp(grid, time, part["ckb"])
    dc = float(np.mean(ck))
    swing = float(ck.max() - ck.min())
    return {"ck": (ck - dc) / swing, "ckb": (ckb - dc) / swing, "dc": dc, "swing": swing,
            "frequency": (rises.size - 1) / (rises[-1] - rises[0]),
            "tail": peak_to_peak(time, part["xdiv.tail1"], rises)}


def free_running(divider, trim):
    name = f"div_free_t{trim:02d}"
    data = run_deck(lambda hint, step: divider_deck(name, divider.vdd, divider.includes, trim, None, FREE_STOP,
                                                    PROBES, hint, step),
                    divider.folder, name, FREE_STOP, divider.largest)
    part = window(data, FREE_SETTLE)
    return measure.frequency(part["time"], part["i"] - part["ib"], 0.0)


def delivered(folder, includes, vdd, largest=COARSE_STEP):
    """The oscillator's swing at the tail gate, and the source swings that give it (full) and 6 dB below (half)."""
    name = f"div_vco_b{MID_BAND:02d}"
    data = run_deck(lambda hint, step: vco_deck(name, vdd, includes, MID_TRIM, PROBES, hint, step),
                    folder, name, VCO_STOP, largest)
    wave = record_wave(data, vdd)
    divider = Divider(folder, includes, vdd, wave, largest)

    # scale the source so the tail gate sees what the oscillator gave it
    trial = divider.run(round(wave["frequency"] / 1e9, 3), MID_TRIM, wave["swing"])["data"]
    trial_part = window(trial, SETTLE)
    trial_edges = measure.crossings(trial_part["time"], trial_part["ck"], wave["dc"], "rise")
    gain = peak_to_peak(trial_part["time"], trial_part["xdiv.tail1"], trial_edges) / wave["swing"]
    full = wave["tail"] / gain
    return wave, divider, full, full / 2


def calibrated_trim(folder, ghz):
    """The code that calibration picks at one input frequency, at the oscillator's full swing."""
    code = calibrated_trims(folder, [ghz])[ghz]
    if code is None:
        raise measure.MeasureError(f"no trim code divides {ghz} GHz at full swing")
    return code


def calibrated_trims(folder, frequencies, with_windows=False):
    """The code that calibration picks at each input frequency, at the oscillator's full swing, or None
    where no code divides."""
    includes = ngspice.corner_includes()
    vdd = float(ngspice.corner_param("vdd"))
    # the model bench's fit takes its codes from here, at the 1 ps step it was fitted with
    wave, divider, full, _ = delivered(folder, includes, vdd, FINE_STEP)
    free = {trim: free_running(divider, trim) for trim in (0, 15)}

    def one(ghz):
        guess = predicted_trim(free, ghz)

        # injection pulls the window off the free-running centre, so the steered search can miss it
        inside = find_dividing(divider, ghz, full, guess)
        if inside is None:
            inside = next((code for code in sorted(range(16), key=lambda code: (abs(code - guess), code))
                           if divider.divides(ghz, code, full)), None)
        if inside is None:
            return None
        high, high_open = edge(divider, ghz, full, inside, inside + 1, +1)
        low, low_open = edge(divider, ghz, full, inside, inside - 1, -1)
        return {"low": low, "high": high, "low_open": low_open, "high_open": high_open}

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(frequencies)) as pool:
        windows = dict(zip(frequencies, pool.map(one, frequencies)))
    if with_windows:
        return {ghz: choose({ghz: found})[ghz] for ghz, found in windows.items()}, windows
    return {ghz: choose({ghz: found})[ghz] for ghz, found in windows.items()}
