import concurrent.futures
import math
import pathlib
import re
import sys
import threading

import numpy as np

from pllsim import division, loopdeck, measure, ngspice, oscillation, report

ROOT = pathlib.Path(__file__).resolve().parents[1]
BANDS = range(16)
TRIMS = range(16)
SLOTS_COUNT = 3
SLOTS = threading.BoundedSemaphore(SLOTS_COUNT)
# the tasks only wait for SLOTS, so a pool a little larger than SLOTS keeps every slot busy
WORKERS = SLOTS_COUNT + 2
# 2 ps stopped the divider and path decks at tt and fast
FALLBACK_STEP = 1.5e-12

# oscillator: every band at vmid, the gains at a few bands
GAIN_BANDS = (0, 8, 15)
# Kf against coarse at the middle band only, as a share of its Kf at vmid, to save runs
KF_BANDS = (8,)
COARSE_LOW, COARSE_HIGH = 0.2, 0.5
FINE_STEP = 0.05
# a ring kicked by .ic is within 0.05% of its period from 0.5 ns on
OSC_STOP = 1.3e-9
OSC_SETTLE = 0.5e-9
# 50 steps a cycle up to 13 GHz, as 2 ps moved the curvature of Kf against coarse by 2.8%
OSC_MAX_STEP = 1.5e-12
LOCK_TARGET = 28 * loopdeck.REFERENCE

# divider: the div bench's free-running window, since at slow the highest codes still wander by several
# percent from period to period
FREE_STOP = 4e-9
FREE_SETTLE = 2e-9
FREE_MAX_STEP = 2e-12
EDGE_TRIMS = (0, 15)
# window edges as ratios of the input to twice the self-oscillation; at slow the highest codes divide only
# a little below that, where their self-oscillation wanders
INSIDE_RATIOS = (1.0, 0.9, 1.1, 0.8, 1.2)
LOW_END, HIGH_END = 0.35, 2.2
EDGE_STEPS = 4
# a bracket end that still divides becomes the inside of a wider bracket, twice at most
BRACKET_WIDENING = 1.5
BRACKET_WIDENINGS = 3
# 50 steps a cycle of the input, and never above 2 ps
DRIVEN_MAX_STEP = 2e-12
DRIVEN_STEPS = 50

# feedback path, at the code that divides the whole range at every corner
PATH_TRIM = 0
PATH_STOP = 5.6e-9
PATH_SETTLE = 1.5e-9
# at ff_slow_rc the divider starts to divide only at 1.9 ns, so division is judged from the first edge
# that holds to the end of the run, over at least this many periods
PATH_DIVIDED_PERIODS = 8
PATH_VECTORS = ("v(ck) v(ckb) v(xdiv.tail1) v(i) v(ib) v(p0) v(clk0) v(xfbdiv.clkb) v(fb) v(vdiv) v(xpre.ckn)"
                " v(xpre.v1) v(xpre.v2) v(xpre.v3)")

# pumps: 1 ns pulses into an output held behind 100 Ohm
PUMP_LEVELS = [round(0.05 + 0.05 * step, 2) for step in range(13)]
PUMP_WIDTH = 1e-9
UP_START, DOWN_START = 2e-9, 5e-9
PUMP_STOP = 8e-9
MISMATCH_LIMIT = 0.05

BIAS_ENABLE = 5e-9
BIAS_STOP = 100e-9
BIAS_TOLERANCE = 0.01

DETECTOR_FIRST = 2e-9
DETECTOR_EDGES = 3

# one point a decade from 100 kHz to 1 GHz: rp at 100 kHz, cint at 10 MHz, crip at 1 GHz
PROBES = (100e3, 1e6, 10e6, 100e6, 1e9)
RP_PROBE, CINT_PROBE, CRIP_PROBE = 0, 2, 4


def log(text):
    print(text, file=sys.stderr, flush=True)


def simulate(deck, folder, name, stop=None):
    with SLOTS:
        data = ngspice.run(deck, folder, name, stop=stop)
    if "time" not in data:
        return data
    # ngspice can write the last time point twice
    keep = np.concatenate([[True], np.diff(data["time"]) > 0])
    return {key: values[keep] if isinstance(values, np.ndarray) else values for key, values in data.items()}


def with_analysis(deck, name, stop, step):
    """The deck with the stop time and step limit of its one tran line replaced; None keeps the deck's own.
    A uic at the line's end stays."""
    lines = re.findall(r"(?m)^tran \S+ \S+ 0 \S+(?: uic)?$", deck)
    if len(lines) != 1:
        raise ngspice.SimulationError(f"{name}: the deck has {len(lines)} tran lines with a step limit, not one")
    first, own_stop, _, own_step, *uic = lines[0].split()[1:]
    line = f"tran {first} {own_stop if stop is None else f'{stop:g}'} 0 {own_step if step is None else f'{step:.3g}'}"
    return deck.replace(lines[0], " ".join([line, *uic]))


def step_ladder(steps):
    """Step limits to try in turn, coarsest first, each at most the one before and none repeated."""
    ladder = []
    for step in steps:
        if not step > 0:
            raise ngspice.SimulationError(f"a step limit of {step!r} s is not positive")
        if not ladder or step < ladder[-1]:
            ladder.append(step)
    return tuple(ladder)


def simulate_stepped(deck, folder, name, stop, steps):
    """Run deck to stop under each coarser step limit of steps in turn, and last at the deck's own.

    A limit that stops on a step too small is logged and the next one is run. The data's "step" is the
    limit that ran through, None for the deck's own, and its "cpu_seconds" counts the stopped runs too."""
    ladder = step_ladder(steps)
    stopped = 0.0
    for step in (*ladder, None):
        try:
            data = simulate(with_analysis(deck, name, stop, step), folder, name, stop)
        except ngspice.SimulationError as error:
            if step is None or "timestep too small" not in str(error).lower():
                raise
            stopped += error.cpu_seconds
            following = ladder.index(step) + 1
            finer = f"{ladder[following] * 1e12:g} ps" if following < len(ladder) else "the deck's own"
            log(f"{name}: step too small under a {step * 1e12:g} ps limit, run again at {finer}")
            continue
        data["step"] = step
        if "cpu_seconds" in data:
            data["cpu_seconds"] += stopped
        return data


def simulate_divider(make_deck, folder, name, stop, steps):
    """simulate_stepped for a divider deck, run once more without the converter nodeset if it finds
    no operating point (see division.run_deck)."""
    try:
        return simulate_stepped(make_deck(True), folder, name, stop, steps)
    except ngspice.SimulationError as error:
        if not division.no_operating_point(error):
            raise
        log(f"{name}: no operating point with the converter nodeset, run again without it")
        return simulate_stepped(make_deck(False), folder, name, stop, steps)


def divider_steps(probe_step):
    """Step limits of the divider decks after the probe (trim 0 free-running) ran through at probe_step.

    A limit that stopped the probe on a step too small is not tried again, so the other decks do not
    repeat a failing run. The probe's outcome is fixed by the corner, so every invocation picks the same."""
    ladder = step_ladder((FREE_MAX_STEP, FALLBACK_STEP))
    return ladder[ladder.index(probe_step):] if probe_step in ladder else ()


def steps_for(steps, frequency, count):
    """The limits of steps capped at count steps a cycle of frequency. The cap is floored to 0.01 ps, so
    the limit printed into the deck still gives count steps."""
    cap = math.floor(1e14 / (count * frequency)) / 1e14
    return step_ladder(sorted({min(step, cap) for step in steps}, reverse=True))


def supply_level():
    return float(ngspice.corner_param("vdd"))


# measurements

def settling_time(time, signal, start, tolerance):
    """Time from start until signal stays within tolerance (a share) of its last value.

    A signal still moving in the last fifth of the run has not settled, which is an error."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.size < 2 or time.shape != signal.shape:
        raise measure.MeasureError("a settling waveform needs two or more points of time and value")
    if not start < time[-1]:
        raise measure.MeasureError("the settling run ends before its start")
    final = signal[-1]
    band = tolerance * abs(final)
    if band <= 0:
        raise measure.MeasureError("the settled value is zero, so no relative band can be drawn")
    distance = np.abs(signal - final)
    outside = np.nonzero((distance > band) & (time >= start))[0]
    if not outside.size:
        return 0.0
    last = outside[-1]
    moment = time[last] + (time[last + 1] - time[last]) * (distance[last] - band) / (distance[last] - distance[last + 1])
    if moment > start + 0.8 * (time[-1] - start):
        raise measure.MeasureError(f"not settled within {tolerance:.0%} before the last fifth of the run")
    return float(moment - start)


def chain_delays(output, stages, nearest_source=False):
    """Delay from a cause to each output edge, walking back through the stages of a path.

    stages lists the crossing times of each stage's input, from the output back to the source. The
    cause of an edge is the latest crossing of the stage before it, so each stage's delay must be
    shorter than the spacing of the crossings listed for its input. With nearest_source the source
    crossing is the nearest one instead, on either side, for an injection-locked stage whose output
    settles at a locking phase rather than behind a delay."""
    delays = []
    for edge in np.asarray(output, dtype=float):
        moment = edge
        for number, crossings in enumerate(stages):
            crossings = np.asarray(crossings, dtype=float)
            if nearest_source and number == len(stages) - 1:
                if crossings.size < 2 or not crossings[0] < moment < crossings[-1]:
                    break
                moment = crossings[np.argmin(np.abs(crossings - moment))]
                continue
            earlier = crossings[crossings < moment]
            if not earlier.size:
                break
            moment = earlier[-1]
        else:
            delays.append(edge - moment)
    if not delays:
        raise measure.MeasureError("no output edge has a cause in every stage")
    return np.array(delays)


def detector_timing(time, ref, up, dn, level, skip=1):
    """Reference edge to up rising, and the width of the up and down overlap, with fb in phase.

    Both are medians over the reference edges after the first skip."""
    ref_rises = measure.crossings(time, ref, level, "rise")[skip:]
    up_rises, up_falls = measure.crossings(time, up, level, "rise"), measure.crossings(time, up, level, "fall")
    dn_rises, dn_falls = measure.crossings(time, dn, level, "rise"), measure.crossings(time, dn, level, "fall")
    delays, widths = [], []
    for edge in ref_rises:
        up_rise = up_rises[up_rises > edge]
        dn_rise = dn_rises[dn_rises > edge - 50e-12]
        if not up_rise.size or not dn_rise.size:
            continue
        start = max(up_rise[0], dn_rise[0])
        up_fall, dn_fall = up_falls[up_falls > up_rise[0]], dn_falls[dn_falls > dn_rise[0]]
        if not up_fall.size or not dn_fall.size:
            continue
        end = min(up_fall[0], dn_fall[0])
        if end <= start:
            raise measure.MeasureError("up and down do not overlap at zero phase error")
        delays.append(up_rise[0] - edge)
        widths.append(end - start)
    if not delays:
        raise measure.MeasureError("no reference edge gives an up and a down pulse")
    return float(np.median(delays)), float(np.median(widths))


def pulse_current(time, current, window, baseline, width):
    """Mean current of a pulse of width, from its charge over window less the baseline's rate."""
    def charge(start, stop):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError("a charge window holds fewer than two samples")
        return float(np.trapezoid(current[inside], time[inside])), float(time[inside][-1] - time[inside][0])

    base_charge, base_span = charge(*baseline)
    pulse_charge, pulse_span = charge(*window)
    return (pulse_charge - base_charge / base_span * pulse_span) / width


def compliance(levels, mismatch, centre, limit):
    """Range of output levels around centre over which |mismatch| stays within limit.

    Each end is interpolated linearly to where |mismatch| crosses limit. An end that passes up to the
    last level measured is returned as that level."""
    order = np.argsort(levels)
    levels = np.asarray(levels, dtype=float)[order]
    excess = np.abs(np.asarray(mismatch, dtype=float)[order]) - limit
    if not np.all(np.isfinite(excess)):
        raise measure.MeasureError("a mismatch is not finite")
    index = int(np.argmin(np.abs(levels - centre)))
    if excess[index] > 0:
        raise measure.MeasureError(f"the mismatch at {levels[index]:.3f} V already exceeds {limit:.0%}")

    def end(step):
        k = index
        while 0 <= k + step < levels.size and excess[k + step] <= 0:
            k += step
        if not 0 <= k + step < levels.size:
            return float(levels[k])
        share = excess[k] / (excess[k] - excess[k + step])
        return float(levels[k] + share * (levels[k + step] - levels[k]))

    return end(-1), end(+1)


def coarse_gain(f_low, f_mid, f_high, low, high):
    """Gain and curvature at the middle point from three points at offsets low < 0 < high."""
    slope_low = (f_mid - f_low) / -low
    slope_high = (f_high - f_mid) / high
    kc2 = (slope_high - slope_low) / (high - low)
    kc = slope_low - kc2 * low
    return kc, kc2


def bisect_edge(divides, inside, outside, steps):
    """Bisect in log frequency between a dividing and a failing input; returns the last dividing input."""
    for _ in range(steps):
        probe = math.sqrt(inside * outside)
        if divides(probe):
            inside = probe
        else:
            outside = probe
    return inside


def interpolate(at, known):
    """Linear interpolation of {x: value} at each x of at, within the range known covers."""
    xs = np.array(sorted(known))
    values = np.array([known[x] for x in xs])
    return [float(np.interp(x, xs, values)) for x in at]


# bias

def idle_detector():
    return [loopdeck.static_line("up", "up", False), loopdeck.static_line("upb", "upb", True),
            loopdeck.static_line("dn", "dn", False), loopdeck.static_line("dnb", "dnb", True)]


def control_path():
    return ["Xbias vdd vss en vbn vbp vmid vtail ipump bias",
            "Xprop vdd vss pump up upb dn dnb ipump fine cp_prop",
            "Xint vdd vss pump up upb dn dnb ipump coarse cp_int",
            "Xfilter vdd vss vmid hold fine coarse lpf"]


def bias_deck(name, vdd):
    return "\n".join([
        "bias start-up, vmid into the filter with hold high",
        ngspice.corner_includes(),
        ".option method=trap",
        # with en low most nodes float and the operating point fails at fast, so the run starts from a supply ramp
        loopdeck.supply(ramp=1e-9),
        loopdeck.logic_source("en", "en", [(0, "0"), (BIAS_ENABLE - 10e-12, "{vdd}")]),
        loopdeck.static_line("hold", "hold", True),
        loopdeck.static_line("pump", "pump", False),
        *idle_detector(),
        *control_path(),
        ngspice.control_block(f"tran 20p {BIAS_STOP:g} 0 20p uic", "v(en) v(vmid) v(ipump)", name),
        ".end",
    ])


def bias(folder):
    vdd = supply_level()
    name = "char_bias"
    data = simulate(bias_deck(name, vdd), folder, name, BIAS_STOP)
    enabled = measure.crossings(data["time"], data["en"], vdd / 2, "rise")
    if not enabled.size:
        raise measure.MeasureError("en never rises in the bias run")
    vmid = float(data["vmid"][-1])
    settle = settling_time(data["time"], data["vmid"], float(enabled[0]), BIAS_TOLERANCE)
    log(f"bias: vmid {vmid:.4f} V, settled {settle * 1e9:.1f} ns after en")
    return {"vdd": vdd, "vmid": vmid, "bias_settle": settle, "cpu_seconds": data["cpu_seconds"]}


# oscillator

def oscillator_point(folder, band, coarse, fine):
    vdd = supply_level()
    name = f"char_osc_b{band:02d}_c{round(coarse * 1000):03d}_f{round(fine * 1000):03d}"
    # the oscillator bench's own deck, with its transient cut short
    deck = oscillation.deck(band, coarse, fine, vdd, ngspice.corner_includes(), name)
    data = simulate_stepped(deck, folder, name, OSC_STOP, (OSC_MAX_STEP,))
    keep = data["time"] >= OSC_SETTLE
    try:
        frequency = measure.frequency(data["time"][keep], data["ck"][keep], vdd / 2)
    except measure.MeasureError as error:
        raise ngspice.SimulationError(f"{name}: {error}") from None
    log(f"{name}: {frequency / 1e9:.4f} GHz")
    return frequency, data["cpu_seconds"]


def fine_gains(vmid, frequency):
    """Kf with coarse at COARSE_LOW, vmid and COARSE_HIGH at KF_BANDS, and at vmid only at the other
    GAIN_BANDS, each from fine at vmid +- FINE_STEP."""
    result = {}
    for band, coarse_points in [(band, (COARSE_LOW, vmid, COARSE_HIGH) if band in KF_BANDS else (vmid,))
                                for band in GAIN_BANDS]:
        for coarse in coarse_points:
            points = [(band, coarse, vmid + step) for step in (FINE_STEP, -FINE_STEP)]
            missing = [point for point in points if point not in frequency]
            if missing:
                raise measure.MeasureError(f"no oscillator run at band, coarse, fine {missing[0]}")
            kf = (frequency[points[0]] - frequency[points[1]]) / (2 * FINE_STEP)
            if not kf > 0:
                raise measure.MeasureError(f"band {band}, coarse {coarse:.3f} V: Kf is not positive ({kf:.4g} Hz/V)")
            result[(band, coarse)] = kf
    return result


def gains(vmid, centre, frequency):
    """Coarse gain and curvature and fine gain at GAIN_BANDS, interpolated against the frequency at vmid
    for the other bands. The fine gain's slope and curvature against coarse, as shares of its value at
    vmid, come from KF_BANDS and scale each band's own Kf."""
    fine = fine_gains(vmid, frequency)
    measured = {}
    for band in GAIN_BANDS:
        kc, kc2 = coarse_gain(frequency[(band, COARSE_LOW, vmid)], centre[band], frequency[(band, COARSE_HIGH, vmid)],
                              COARSE_LOW - vmid, COARSE_HIGH - vmid)
        if kc <= 0:
            raise measure.MeasureError(f"band {band}: the coarse gain is not positive ({kc:.4g} Hz/V)")
        measured[band] = (kc, kc2, fine[(band, vmid)])
    shares = {}
    for band in KF_BANDS:
        kfc, kfc2 = coarse_gain(fine[(band, COARSE_LOW)], fine[(band, vmid)], fine[(band, COARSE_HIGH)],
                                COARSE_LOW - vmid, COARSE_HIGH - vmid)
        shares[band] = (kfc / fine[(band, vmid)], kfc2 / fine[(band, vmid)])
    result = {}
    for position, key in enumerate(("osc_kc", "osc_kc2", "osc_kf")):
        values = interpolate([centre[band] for band in BANDS],
                             {centre[band]: measured[band][position] for band in GAIN_BANDS})
        result |= {f"{key}_{band:02d}": value for band, value in zip(BANDS, values)}
    for position, key in enumerate(("osc_kfc", "osc_kfc2")):
        values = interpolate([centre[band] for band in BANDS], {centre[band]: shares[band][position] for band in KF_BANDS})
        result |= {f"{key}_{band:02d}": share * result[f"osc_kf_{band:02d}"] for band, share in zip(BANDS, values)}
    return result


def gain_points(vmid):
    points = [(band, coarse, vmid) for band in GAIN_BANDS for coarse in (COARSE_LOW, COARSE_HIGH)]
    points += [(band, vmid, vmid + step) for band in GAIN_BANDS for step in (-FINE_STEP, FINE_STEP)]
    return points + [(band, coarse, vmid + step) for band in KF_BANDS for coarse in (COARSE_LOW, COARSE_HIGH)
                     for step in (-FINE_STEP, FINE_STEP)]


def oscillator(folder, vmid, pool):
    centre_runs = list(pool.map(lambda band: oscillator_point(folder, band, vmid, vmid), BANDS))
    centre = {band: frequency for band, (frequency, _) in zip(BANDS, centre_runs)}
    points = gain_points(vmid)
    runs = list(pool.map(lambda point: oscillator_point(folder, *point), points))
    result = {f"osc_f_{band:02d}": centre[band] for band in BANDS}
    result |= gains(vmid, centre, {point: frequency for point, (frequency, _) in zip(points, runs)})
    result["cpu_seconds"] = sum(spent for _, spent in centre_runs + runs)
    return result


# divider

def free_running(folder, trim, steps=(FREE_MAX_STEP, FALLBACK_STEP)):
    """Self-oscillation of one trim, the CPU seconds of its runs and the step limit that ran through."""
    vdd = supply_level()
    name = f"char_div_free_t{trim:02d}"
    includes = ngspice.corner_includes()
    data = simulate_divider(lambda hint: division.divider_deck(name, vdd, includes, trim, None, FREE_STOP,
                                                               division.PROBES, hint),
                            folder, name, FREE_STOP, steps)
    keep = data["time"] >= FREE_SETTLE
    try:
        frequency = measure.frequency(data["time"][keep], data["i"][keep] - data["ib"][keep], 0.0)
    except measure.MeasureError as error:
        raise ngspice.SimulationError(f"{name}: {error}") from None
    log(f"{name}: {frequency / 1e9:.4f} GHz")
    return frequency, data["cpu_seconds"], data["step"]


class Windows:
    """Driven divider runs of the div bench's deck and judge, at the waveform that the oscillator
    delivers to the tail gate."""

    def __init__(self, folder, wave, steps=(DRIVEN_MAX_STEP, FALLBACK_STEP)):
        self.folder, self.wave, self.steps = folder, wave, steps
        self.includes, self.vdd = ngspice.corner_includes(), supply_level()
        self.results = {}
        self.cpu = 0.0
        self.lock = threading.Lock()

    def run(self, frequency, trim, swing):
        key = (round(frequency / 1e6, 1), trim, round(swing, 6))
        with self.lock:
            if key in self.results:
                return self.results[key]
        name = f"char_div_{round(frequency / 1e6)}mhz_t{trim:02d}_{round(swing * 1000):03d}mv"
        clock = (frequency, swing, self.wave)
        data = simulate_divider(
            lambda hint: division.divider_deck(name, self.vdd, self.includes, trim, clock, division.STOP,
                                               division.PROBES, hint),
            self.folder, name, division.STOP, steps_for(self.steps, frequency, DRIVEN_STEPS))
        result = division.judge(data, frequency, self.vdd, self.wave["dc"])
        result["data"] = data
        log(f"{name}: " + ("divides" if result["divides"] else f"free at {result['fout'] / 1e9:.4f} GHz"))
        with self.lock:
            self.results[key] = result
            self.cpu += data["cpu_seconds"]
        return result

    def delivered(self):
        """The source swing that gives the tail gate the oscillator's own swing."""
        wave = self.wave
        trial = self.run(wave["frequency"], PATH_TRIM, wave["swing"])["data"]
        part = division.window(trial, division.SETTLE)
        edges = measure.crossings(part["time"], part["ck"], wave["dc"], "rise")
        gain = oscillation.peak_to_peak(part["time"], part["xdiv.tail1"], edges) / wave["swing"]
        return wave["tail"] / gain

    def inside(self, trim, fself, swing):
        """An input that divides, from twice the self-oscillation outward."""
        for ratio in INSIDE_RATIOS:
            if self.run(2 * fself * ratio, trim, swing)["divides"]:
                return 2 * fself * ratio
        raise measure.MeasureError(f"trim {trim} divides at none of {', '.join(f'{r:g}' for r in INSIDE_RATIOS)} "
                                   f"times twice its self-oscillation ({2 * fself / 1e9:.3f} GHz)")

    def edge(self, trim, fself, inside, swing, side):
        def divides(frequency):
            return self.run(frequency, trim, swing)["divides"]

        outside = 2 * fself * (LOW_END if side == "low" else HIGH_END)
        for _ in range(BRACKET_WIDENINGS):
            if not divides(outside):
                return bisect_edge(divides, inside, outside, EDGE_STEPS)
            inside, outside = outside, outside * (BRACKET_WIDENING if side == "high" else 1 / BRACKET_WIDENING)
        raise measure.MeasureError(f"trim {trim} still divides {inside / 1e9:.3f} GHz, beyond its widened {side} bracket")


def divider_windows(windows, fself, swing, pool):
    """Window edges by bisection at EDGE_TRIMS; the other trims scale theirs by self-oscillation."""
    # both edges of a trim start from the same dividing input
    inside = dict(zip(EDGE_TRIMS, pool.map(lambda trim: windows.inside(trim, fself[trim], swing), EDGE_TRIMS)))
    jobs = {(trim, side): pool.submit(windows.edge, trim, fself[trim], inside[trim], swing, side)
            for trim in EDGE_TRIMS for side in ("low", "high")}
    edges = {key: job.result() for key, job in jobs.items()}
    result = {}
    for side, key in (("low", "div_flo"), ("high", "div_fhi")):
        ratios = {fself[trim]: edges[(trim, side)] / (2 * fself[trim]) for trim in EDGE_TRIMS}
        scaled = interpolate([fself[trim] for trim in TRIMS], ratios)
        result |= {f"{key}_{trim:02d}": 2 * fself[trim] * ratio for trim, ratio in zip(TRIMS, scaled)}
    for trim in EDGE_TRIMS:
        result[f"div_flo_{trim:02d}"] = edges[(trim, "low")]
        result[f"div_fhi_{trim:02d}"] = edges[(trim, "high")]
    return result


def divider(folder, wave, pool):
    """Self-oscillation at every trim, then the window edges at the swing of wave (see record_wave in
    the div bench)."""
    probe = free_running(folder, TRIMS[0])
    steps = divider_steps(probe[2])
    runs = [probe] + list(pool.map(lambda trim: free_running(folder, trim, steps), TRIMS[1:]))
    fself = {trim: frequency for trim, (frequency, _, _) in zip(TRIMS, runs)}
    windows = Windows(folder, wave, steps)
    result = {f"div_fself_{trim:02d}": fself[trim] for trim in TRIMS}
    result |= divider_windows(windows, fself, windows.delivered(), pool)
    result["cpu_seconds"] = sum(spent for _, spent, _ in runs) + windows.cpu
    return result


# feedback path and prescaler

def path_deck(name, vdd, vmid, band, trim=PATH_TRIM):
    bits = []
    for bit in range(4):
        level = vdd if (band >> bit) & 1 else 0.0
        bits += [f"Vband{bit} bandsrc{bit} 0 {level}", f"Rband{bit} bandsrc{bit} band{bit} {{1k*rscale}}"]
    m0, m1 = loopdeck.MULT[28]
    lines = [
        f"feedback path, band {band}, trim {trim}, divide by 28",
        ngspice.corner_includes(),
        f'.include "{ROOT}/analog/pfd.sp"',
        f'.include "{ROOT}/analog/fbdiv.sp"',
        f'.include "{ROOT}/analog/pre.sp"',
        f'.include "{ROOT}/analog/weiqpll.sp"',
        f"Vbias vddbias 0 {vdd}",
        f"Vvco vddvco 0 {vdd}",
        # the toggle flops have no clean operating point, so the path's supply ramps
        f"Vpath vddpath 0 pwl(0 0 100p {vdd})",
        "Xbias vddbias 0 vddbias vbn vbp vmid vtail ipump bias",
        f"Vcoarse coarsesrc 0 {vmid:.6f}",
        "Rcoarse coarsesrc coarse {1k*rscale}",
        f"Vfine finesrc 0 {vmid:.6f}",
        "Rfine finesrc fine {1k*rscale}",
        *bits,
        "Xvco vddvco 0 coarse fine vbn band0 band1 band2 band3 ck ckb vco",
        *division.trim_sources(trim, vdd),
        "Xdiv vddpath 0 ck ckb vtail trim0 trim1 trim2 trim3 i ib q qb div2",
        "Xc2c0 vddpath 0 i ib p0 c2c",
        "Xc2c90 vddpath 0 q qb p90 c2c",
        "Xc2c180 vddpath 0 ib i p180 c2c",
        "Xc2c270 vddpath 0 qb q p270 c2c",
        "Xdrv0 vddpath 0 p0 clk0 drv",
        "Xdrv90 vddpath 0 p90 clk90 drv",
        "Xdrv180 vddpath 0 p180 clk180 drv",
        "Xdrv270 vddpath 0 p270 clk270 drv",
        *[f"Clane{phase} clk{phase} 0 20f" for phase in (0, 90, 180, 270)],
        f"Vm0 m0src 0 {vdd if m0 else 0}",
        "Rm0 m0src m0 200",
        f"Vm1 m1src 0 {vdd if m1 else 0}",
        "Rm1 m1src m1 200",
        "Xfbdiv vddpath 0 clk0 m0 m1 fb fbdiv",
        "Xpre vddpath 0 ck ckb clk180 vdiv odiv pre",
        "Xload0 vddpath 0 clk0 phase_load",
        "Xload90a vddpath 0 clk90 phase_load",
        "Xload90b vddpath 0 clk90 phase_load",
        "Xload180 vddpath 0 clk180 phase_load",
        "Xload270a vddpath 0 clk270 phase_load",
        "Xload270b vddpath 0 clk270 phase_load",
        "* the detector loads fb, with its reference held low",
        "Vref refsrc 0 0",
        "Rref refsrc ref 50",
        "Xpfd vddpath 0 ref fb up upb dn dnb pfd",
        "Cvdiv vdiv 0 1f",
        "Codiv odiv 0 1f",
        f".ic v(xvco.p0)=0 v(xvco.n0)={vdd} v(i)={vdd - 0.1} v(ib)={vdd - 0.25}",
        division.nodeset(vdd),
        ".options method=trap",
        ngspice.control_block(f"tran 1p {PATH_STOP:g} 0 1p", PATH_VECTORS, name),
        ".end",
    ]
    return "\n".join(lines)


def median_rate(rises, start):
    """Rate from the median period of the rising edges at or after start."""
    periods = np.diff(np.asarray(rises, dtype=float)[np.asarray(rises, dtype=float) >= start])
    if periods.size < 2 or not np.all(periods > 0):
        raise measure.MeasureError(f"too few rising edges after {start * 1e9:g} ns for a rate, or edges out of order")
    return 1 / float(np.median(periods))


class PathNotDividing(measure.MeasureError):
    pass


def divided_from(rises, ck_rate, periods=PATH_DIVIDED_PERIODS, tolerance=division.PERIOD_TOLERANCE):
    """First rising edge of the divider's output from which every period lasts two periods of ck within
    tolerance, up to the last edge."""
    rises = np.asarray(rises, dtype=float)
    if not ck_rate > 0 or not np.all(np.isfinite(rises)) or not np.all(np.diff(rises) > 0):
        raise measure.MeasureError("the divider's edges are out of order or not finite, or ck has no rate")
    errors = np.abs(np.diff(rises) * ck_rate / 2 - 1)
    off = np.flatnonzero(errors > tolerance)
    first = int(off[-1]) + 1 if off.size else 0
    if errors.size - first < periods:
        raise PathNotDividing(f"the divider divides for {max(errors.size - first, 0)} output periods at the run's "
                              f"end, fewer than {periods}")
    return float(rises[first])


def path_trim(fself, ck):
    """Code whose self-oscillation is nearest half the oscillator's rate."""
    if not fself:
        raise measure.MeasureError("no self-oscillation to choose the feedback path's code from")
    return min(sorted(fself), key=lambda trim: abs(2 * fself[trim] - ck))


def feedback_path(folder, vmid, band, trim=PATH_TRIM):
    """ck to fb and ck to vdiv on the oscillator, divider, converter, driver, feedback divider and
    prescaler; also the oscillator's waveform at the divider for the window runs."""
    vdd = supply_level()
    name = "char_path" if trim == PATH_TRIM else f"char_path_t{trim:02d}"
    data = simulate_stepped(path_deck(name, vdd, vmid, band, trim), folder, name, PATH_STOP, (FALLBACK_STEP,))
    time = data["time"]
    level = vdd / 2

    def edges(key, edge, at=level):
        return measure.crossings(time, data[key], at, edge)

    ck_rises = edges("ck", "rise")
    ck_falls = edges("ck", "fall")
    settled = time >= PATH_SETTLE
    ck_rate = measure.frequency(time[settled], data["ck"][settled], level)
    divider_difference = data["i"] - data["ib"]
    try:
        start = max(PATH_SETTLE, divided_from(measure.crossings(time, divider_difference, 0.0, "rise"), ck_rate))
    except PathNotDividing as error:
        raise PathNotDividing(f"the divider does not divide at trim {trim}: {error}") from None
    divided = time >= start
    # clk0 from the median period, because the converters can still add an edge just after the divider
    # starts to divide
    clk_rate = median_rate(edges("clk0", "rise"), start)
    divider_rate = measure.frequency(time[divided], divider_difference[divided], 0.0)
    if abs(2 * divider_rate / ck_rate - 1) > 0.01:
        raise PathNotDividing(f"the divider does not divide at trim {trim}: ck {ck_rate / 1e9:.4f} GHz, "
                              f"i-ib {divider_rate / 1e9:.4f} GHz from {start * 1e9:.3f} ns")
    if abs(2 * clk_rate / ck_rate - 1) > 0.01:
        raise measure.MeasureError(f"clk0 runs at {clk_rate / 1e9:.4f} GHz from ck {ck_rate / 1e9:.4f} GHz although "
                                   f"the divider divides at trim {trim}")
    divider_output = measure.crossings(time, divider_difference, 0.0, "both")

    fb_rises = edges("fb", "rise")
    fb_rises = fb_rises[fb_rises >= start]
    vdiv_rises = edges("vdiv", "rise")
    vdiv_rises = vdiv_rises[vdiv_rises >= PATH_SETTLE]
    # fbdiv's flops clock on clkb rising, which is clk0 falling; pre's first flop clocks on ckn rising
    fb = chain_delays(fb_rises, [edges("xfbdiv.clkb", "rise"), edges("clk0", "fall"), edges("p0", "both"),
                                 divider_output, ck_rises], nearest_source=True)
    pre = chain_delays(vdiv_rises, [edges("xpre.v3", "rise"), edges("xpre.v2", "rise"), edges("xpre.v1", "rise"),
                                    edges("xpre.ckn", "rise"), ck_falls, ck_rises])
    wave = division.record_wave(data, vdd)
    log(f"feedback path at {ck_rate / 1e9:.4f} GHz, trim {trim} dividing from {start * 1e9:.3f} ns: "
        f"fb {np.median(fb) * 1e12:.1f} ps ({fb.size} edges), vdiv {np.median(pre) * 1e12:.1f} ps ({pre.size} edges)")
    return {"fb_delay": float(np.median(fb)), "pre_delay": float(np.median(pre))}, wave, data["cpu_seconds"]


# detector

def detector_deck(name, vdd, vmid):
    period = 1 / loopdeck.REFERENCE
    first = DETECTOR_FIRST
    stop = first + (DETECTOR_EDGES + 0.25) * period
    return "\n".join([
        "detector, reference and feedback in phase, both pumps as load",
        ngspice.corner_includes(),
        f'.include "{ROOT}/analog/pfd.sp"',
        ".option method=trap",
        # supply ramp, as the flops have no clean operating point
        loopdeck.supply(ramp=1e-9),
        loopdeck.reference_source(first),
        f"Vfb fbsrc vss PULSE(0 {{vdd}} {first - 10e-12:.6e} 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})",
        "Rfb fbsrc fb 200",
        loopdeck.static_line("en", "en", True),
        loopdeck.static_line("pump", "pump", True),
        loopdeck.static_line("hold", "hold", False),
        "Xbias vdd vss en vbn vbp vmid vtail ipump bias",
        "Xpfd vdd vss ref fb up upb dn dnb pfd",
        "Xprop vdd vss pump up upb dn dnb ipump fine cp_prop",
        "Xint vdd vss pump up upb dn dnb ipump coarse cp_int",
        "Xfilter vdd vss vmid hold fine coarse lpf",
        f".ic v(fine)={vmid:.6f} v(coarse)={vmid:.6f}",
        ngspice.control_block(f"tran 1p {stop:.6e} 0 4p uic", "v(ref) v(fb) v(up) v(dn)", name),
        ".end",
    ]), stop


def detector(folder, vmid):
    vdd = supply_level()
    name = "char_pfd"
    deck, stop = detector_deck(name, vdd, vmid)
    data = simulate(deck, folder, name, stop)
    delay, reset = detector_timing(data["time"], data["ref"], data["up"], data["dn"], vdd / 2)
    log(f"detector: ref to up {delay * 1e12:.1f} ps, overlap {reset * 1e12:.1f} ps")
    return {"pfd_delay": delay, "pfd_reset": reset, "cpu_seconds": data["cpu_seconds"]}


# pumps

def pulse_levels(start):
    """Logic levels of a 1 ns pulse and of its complement, with edges crossing mid-supply on time."""
    edges = [(0, "0", "{vdd}"), (start - 10e-12, "{vdd}", "0"), (start + PUMP_WIDTH - 10e-12, "0", "{vdd}")]
    return [(moment, high) for moment, high, _ in edges], [(moment, low) for moment, _, low in edges]


def pump_deck(name, vdd, level):
    up, upb = pulse_levels(UP_START)
    dn, dnb = pulse_levels(DOWN_START)
    return "\n".join([
        f"pump currents, output held at {level:.3f} V",
        ngspice.corner_includes(),
        ".option method=trap",
        loopdeck.supply(),
        loopdeck.static_line("en", "en", True),
        loopdeck.static_line("pump", "pump", True),
        loopdeck.logic_source("up", "up", up),
        loopdeck.logic_source("upb", "upb", upb),
        loopdeck.logic_source("dn", "dn", dn),
        loopdeck.logic_source("dnb", "dnb", dnb),
        "Xbias vdd vss en vbn vbp vmid vtail ipump bias",
        "Xprop vdd vss pump up upb dn dnb ipump fine cp_prop",
        "Xint vdd vss pump up upb dn dnb ipump coarse cp_int",
        f"Vfine finesrc vss {level:.6f}",
        "Rfine fine finesrc 100",
        f"Vcoarse coarsesrc vss {level:.6f}",
        "Rcoarse coarse coarsesrc 100",
        ngspice.control_block(f"tran 2p {PUMP_STOP:g} 0 10p", "i(vfine) i(vcoarse)", name),
        ".end",
    ])


def pump_point(folder, level):
    vdd = supply_level()
    name = f"char_pump_{round(level * 1000):03d}mv"
    data = simulate(pump_deck(name, vdd, level), folder, name, PUMP_STOP)
    time = data["time"]
    baseline = (0.5e-9, UP_START - 0.5e-9)
    result = {}
    for pump, key in (("prop", "i(vfine)"), ("int", "i(vcoarse)")):
        # the source takes the current that the pump drives into the held output
        current = data[key]
        up = pulse_current(time, current, (UP_START - 0.5e-9, DOWN_START - 1e-9), baseline, PUMP_WIDTH)
        down = -pulse_current(time, current, (DOWN_START - 0.5e-9, PUMP_STOP - 0.5e-9), baseline, PUMP_WIDTH)
        result[pump] = (up, down)
    log(f"{name}: prop {result['prop'][0] * 1e6:.2f}/{result['prop'][1] * 1e6:.2f} uA, "
        f"int {result['int'][0] * 1e6:.3f}/{result['int'][1] * 1e6:.3f} uA")
    return result, data["cpu_seconds"]


def pump_levels(vmid):
    return sorted(set(PUMP_LEVELS) | {round(vmid, 4)})


def pump_figures(points, vmid):
    at_lock = points[round(vmid, 4)]
    ranges = []
    for pump in ("prop", "int"):
        mismatch = []
        for level in sorted(points):
            up, down = points[level][pump]
            mean = (up + down) / 2
            mismatch.append((up - down) / mean if mean > 0 else float("inf"))
        ranges.append(compliance(sorted(points), mismatch, vmid, MISMATCH_LIMIT))
    return {
        "ip_up": at_lock["prop"][0], "ip_dn": at_lock["prop"][1],
        "ii_up": at_lock["int"][0], "ii_dn": at_lock["int"][1],
        "comp_low": max(low for low, _ in ranges), "comp_high": min(high for _, high in ranges),
    }


def pumps(folder, vmid, pool):
    levels = pump_levels(vmid)
    runs = list(pool.map(lambda level: pump_point(folder, level), levels))
    result = pump_figures({level: currents for level, (currents, _) in zip(levels, runs)}, vmid)
    result["cpu_seconds"] = sum(spent for _, spent in runs)
    return result


# filter

def filter_deck(name, vdd, vmid, node):
    return "\n".join([
        f"loop filter, impedance at {node}",
        ngspice.corner_includes(),
        f"Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        loopdeck.static_line("en", "en", True),
        loopdeck.static_line("pump", "pump", True),
        loopdeck.static_line("hold", "hold", False),
        *idle_detector(),
        *[f"Vband{bit} band{bit} 0 0" for bit in range(4)],
        *control_path(),
        "Xvco vdd vss coarse fine vbn band0 band1 band2 band3 ck ckb vco",
        "Cck ck 0 2f",
        "Cckb ckb 0 2f",
        # coarse floats with hold low, so a bench resistor gives it its lock level at dc
        f"Vlevel level 0 {vmid:.6f}",
        "Rlevel coarse level 1e12",
        f"Iprobe 0 {node} dc 0 ac 1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"ac dec 1 {PROBES[0]:g} {PROBES[-1]:g}",
        f"let zr = real(v({node}))",
        f"let yi = imag(1/v({node}))",
        "let fr = real(frequency)",
        f"wrdata {name}.dat fr zr yi",
        ".endc",
        ".end",
    ])


def loop_filter(folder, vmid):
    """rp and crip from the impedance at fine, cint from that at coarse, small-signal at the lock
    point with the pumps, the bias and the oscillator's inputs attached."""
    vdd = supply_level()
    result, cpu = {}, 0.0
    for node in ("fine", "coarse"):
        name = f"char_filter_{node}"
        data = simulate(filter_deck(name, vdd, vmid, node), folder, name)
        cpu += data["cpu_seconds"]
        frequency, resistance, susceptance = data["fr"], data["zr"], data["yi"]
        if not np.allclose(frequency, PROBES, rtol=1e-6):
            raise ngspice.SimulationError(f"{name}: the analysis ran at {frequency}, not at {PROBES}")
        if node == "fine":
            result["rp"] = float(resistance[RP_PROBE])
            result["crip"] = float(susceptance[CRIP_PROBE] / (2 * math.pi * frequency[CRIP_PROBE]))
        else:
            result["cint"] = float(susceptance[CINT_PROBE] / (2 * math.pi * frequency[CINT_PROBE]))
    for name, value in result.items():
        if not value > 0:
            raise measure.MeasureError(f"{name} is not positive ({value:.4g})")
    log(f"filter: rp {result['rp'] / 1e3:.2f} kOhm, crip {result['crip'] * 1e15:.1f} fF, "
        f"cint {result['cint'] * 1e12:.3f} pF")
    result["cpu_seconds"] = cpu
    return result


# all blocks

def measure_all(folder):
    """Every name of the parameter file, at the corner that signoff hands over.

    Returns the parameters, comment lines that say how each group was found, and the CPU
    seconds of each block's simulations."""
    folder = pathlib.Path(folder)
    start = bias(folder)
    vmid = start["vmid"]
    cpu = {"bias": start.pop("cpu_seconds")}
    params = dict(start)

    # tasks take SLOTS in the order submitted, so the bands that choose the path's band go first
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        centre_jobs = {band: pool.submit(oscillator_point, folder, band, vmid, vmid) for band in BANDS}
        free_jobs = {TRIMS[0]: pool.submit(free_running, folder, TRIMS[0])}
        pump_jobs = {level: pool.submit(pump_point, folder, level) for level in pump_levels(vmid)}
        detector_job = pool.submit(detector, folder, vmid)
        filter_job = pool.submit(loop_filter, folder, vmid)

        # trim 0 free-running finds the step limit of every other divider deck
        steps = divider_steps(free_jobs[TRIMS[0]].result()[2])
        free_jobs |= {trim: pool.submit(free_running, folder, trim, steps) for trim in TRIMS[1:]}

        centre = {band: job.result()[0] for band, job in centre_jobs.items()}
        cpu["oscillator"] = sum(job.result()[1] for job in centre_jobs.values())
        lock_band = min(BANDS, key=lambda band: abs(centre[band] - LOCK_TARGET))
        path_job = pool.submit(feedback_path, folder, vmid, lock_band)
        gain_jobs = {point: pool.submit(oscillator_point, folder, *point) for point in gain_points(vmid)}

        fself = {trim: job.result()[0] for trim, job in free_jobs.items()}
        cpu["divider"] = sum(job.result()[1] for job in free_jobs.values())
        # trim 0 fails at ff and 0.665 V, so the path then runs again near the calibrated code
        path_code = PATH_TRIM
        try:
            delays, wave, cpu["path"] = path_job.result()
        except PathNotDividing as error:
            path_code = path_trim(fself, centre[lock_band])
            log(f"char_path: {error}, run again at trim {path_code}")
            delays, wave, cpu["path"] = feedback_path(folder, vmid, lock_band, path_code)
        windows = Windows(folder, wave, steps)
        params |= {f"div_fself_{trim:02d}": fself[trim] for trim in TRIMS}
        params |= divider_windows(windows, fself, windows.delivered(), pool)
        cpu["divider"] += windows.cpu
        params |= delays

        params |= {f"osc_f_{band:02d}": centre[band] for band in BANDS}
        params |= gains(vmid, centre, {point: job.result()[0] for point, job in gain_jobs.items()})
        cpu["oscillator"] += sum(job.result()[1] for job in gain_jobs.values())

        params |= pump_figures({level: job.result()[0] for level, job in pump_jobs.items()}, vmid)
        cpu["pumps"] = sum(job.result()[1] for job in pump_jobs.values())
        for name, job in (("detector", detector_job), ("filter", filter_job)):
            found = job.result()
            cpu[name] = found.pop("cpu_seconds")
            params |= found

    notes = [
        f"oscillator: every band with coarse and fine at vmid, {OSC_STOP * 1e9:g} ns runs loaded by the divider, "
        "converters and prescaler",
        f"osc_kc, osc_kc2 from coarse at {COARSE_LOW} V, vmid and {COARSE_HIGH} V, osc_kf from fine at vmid "
        f"+-{FINE_STEP} V, measured at "
        f"bands {', '.join(str(band) for band in GAIN_BANDS)}, the other bands interpolated against their frequency "
        f"at vmid; osc_kfc, osc_kfc2 from osc_kf with coarse at the same three points at band "
        f"{', '.join(str(band) for band in KF_BANDS)}, as shares of its Kf at vmid that scale every band's Kf",
        "div_fself: every trim free-running, output rate of stage 1",
        f"div_flo, div_fhi: bisected at trims {', '.join(str(trim) for trim in EDGE_TRIMS)} with the oscillator's "
        f"waveform at a tail swing of {wave['tail']:.3f} V; the other trims are scaled from their self-oscillation "
        "by the edge ratio interpolated between those trims",
        "ip, ii: charge of 1 ns pulses into an output held at vmid; comp_low, comp_high: where the up and down "
        f"mismatch of either pump reaches {MISMATCH_LIMIT:.0%}, interpolated over {PUMP_LEVELS[0]} to "
        f"{PUMP_LEVELS[-1]} V",
        "pfd_reset, pfd_delay: reference and feedback in phase, both pumps as load",
        f"fb_delay, pre_delay: band {lock_band} at vmid into the divider at trim {path_code}, converters, "
        "drivers, feedback divider by 28 and prescaler",
        "bias_settle: en rising to vmid within 1% of its final value, with hold high into the filter",
        "rp, crip, cint: small-signal impedance at fine and coarse with the bias, pumps and oscillator attached",
    ]
    return params, notes, cpu


def main():
    folder = ngspice.work_folder()
    params, notes, cpu = measure_all(folder)
    for line in notes:
        log(line)
    figures = {f"{block}_cpu_seconds": seconds for block, seconds in cpu.items()}
    figures["cpu_seconds"] = report.cpu_seconds()
    report.emit(figures)


if __name__ == "__main__":
    report.run(main, "characterisation")
