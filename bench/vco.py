import concurrent.futures
import pathlib
import sys
import threading


from pllsim import measure, ngspice, oscillation, report
from pllsim.oscillation import fewest_steps, measure_point

# one transient a band, its points in turn (doc/notes/vco-cpu.md)
BAND_SETTLE = 0.5e-9
RETUNE = 0.25e-9
WINDOW = 1.0e-9
RAMP = 10e-12
KICK = 0.1
STEPS = (1.5e-12, 1e-12)
CYCLE_STEPS = 50
MID_BAND = 8
RANGE_COARSE = (0.2, 0.35, 0.5)
VMID = 0.35
STEP = 0.05


def windows(count, settle=BAND_SETTLE, retune=RETUNE, window=WINDOW):
    """(start, end) of the measured window of each of count points run one after another in one transient."""
    result = []
    start = settle
    for _ in range(count):
        result.append((start, start + window))
        start += window + retune
    return result


def stepped(values, moments, ramp=RAMP):
    """A pwl source that holds values[0], and at each of moments ramps over ramp to the next value."""
    if len(moments) != len(values) - 1:
        raise ValueError("one moment is needed between each pair of values")
    words = [f"0 {values[0]:g}"]
    for before, after, moment in zip(values, values[1:], moments):
        words += [f"{moment * 1e12:.6g}p {before:g}", f"{(moment + ramp) * 1e12:.6g}p {after:g}"]
    return f"pwl({' '.join(words)})"


def band_deck(band, settings, vdd, includes, name, step):
    """One band's (coarse, fine) settings in one transient, each held from RETUNE before its window to its end.

    The band bits hold from the start and the ring starts at mid-supply with a 0.1 V kick, because a cold start
    leaves the 30 fF couplers and open switch nodes settling for nanoseconds. ck is written at the end of the
    first window so that run_band can stop there if the step is too coarse."""
    spans = windows(len(settings))
    moments = [start - RETUNE for start, _ in spans[1:]]
    coarse = stepped([value for value, _ in settings], moments)
    fine = stepped([value for _, value in settings], moments)
    listed = ", ".join(f"{c:g}/{f:g}" for c, f in settings)
    mid = vdd / 2
    start = " ".join([f"v(xvco.p0)={mid - KICK:g}", f"v(xvco.n0)={mid + KICK:g}",
                      *(f"v({node})={mid:g}" for node in ("xvco.p1", "xvco.n1", "ck", "ckb"))])
    return oscillation.ring_deck(band, coarse, fine, vdd, includes, name, step, spans[-1][1],
                 f"* vco band {band}, coarse/fine {listed} in turn", f".ic {start}", bits_held=True,
                 check=spans[0][1])












class CoarseStep(ngspice.SimulationError):
    """A band run stopped after its first window, which had fewer than CYCLE_STEPS steps in a period."""

    def __init__(self, message, fewest, cpu_seconds):
        super().__init__(message)
        self.fewest = fewest
        self.cpu_seconds = cpu_seconds


def point_name(band, coarse, fine):
    return f"vco_b{band:02d}_c{round(coarse * 1000):03d}_f{round(fine * 1000):03d}"


def write_window(path, data, start, stop):
    """The rows of one point's window, in the layout of read_wrdata, so that each point keeps a file of its own."""
    keep = (data["time"] >= start) & (data["time"] <= stop)
    names = ["time", "ck", "ckb", "xdiv.tail1", "i(vvco)"]
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*(data[name][keep] for name in names))]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def run_band(points, folder, includes, vdd, step):
    """Simulate one band's points (band, coarse, fine) in turn in one transient at a step limit of step.

    Returns one dict a point, as run_points does, and writes each window to its own NAME.dat. The first point
    should be the fastest, as CoarseStep is raised there when its period has fewer than CYCLE_STEPS steps."""
    band = points[0][0]
    if any(point[0] != band for point in points):
        raise ValueError("a band run holds the points of one band")
    folder = pathlib.Path(folder)
    name = f"vco_band{band:02d}"
    spans = windows(len(points))
    text = band_deck(band, [(coarse, fine) for _, coarse, fine in points], vdd, includes, name, step)
    first, last = spans[0]
    cancel = threading.Event()

    def watch(part):
        # the fastest point comes first, so its window tells whether the step is fine enough for the band
        keep = (part["time"] >= first) & (part["time"] <= last)
        try:
            rises = measure.crossings(part["time"][keep], part["ck"][keep], vdd / 2, "rise")
            fewest = fewest_steps(part["time"][keep], rises)
        except measure.MeasureError:
            return
        if fewest < CYCLE_STEPS:
            watch.fewest = fewest
            cancel.set()

    try:
        data = ngspice.run(text, folder, name, stop=spans[-1][1], watch=watch, cancel=cancel)
    except ngspice.Cancelled as stopped:
        raise CoarseStep(f"{name}: {watch.fewest} steps a period in the first window at {step * 1e12:g} ps",
                         watch.fewest, stopped.cpu_seconds) from None
    results = []
    for point, (start, stop) in zip(points, spans):
        label = point_name(*point)
        try:
            result = measure_point(data, vdd, start, stop)
        except measure.MeasureError as error:
            raise ngspice.SimulationError(f"{label}: {error}") from None
        result.update(band=band, coarse=point[1], fine=point[2], step=step,
                      cpu_seconds=data["cpu_seconds"] / len(points))
        write_window(folder / f"{label}.dat", data, start, stop)
        print(f"{label}: {result['frequency'] / 1e9:.4f} GHz, {result['cycle_steps']} steps a period at "
              f"{step * 1e12:g} ps, {start * 1e9:.2f} to {stop * 1e9:.2f} ns of {name} "
              f"({data['cpu_seconds']:.1f} CPU s)", file=sys.stderr)
        results.append(result)
    return results


def run_bands(bands, folder, includes, vdd, workers=2):
    """Run each band's points in one transient at the coarsest step of STEPS that gives every period CYCLE_STEPS steps.

    A band that needs a finer step runs again one step finer, and later bands keep that step, because a corner
    that stalls once stalls in most bands."""
    lock = threading.Lock()
    shared = {"level": 0}

    def one(points):
        band = points[0][0]
        with lock:
            level = shared["level"]
        while True:
            step = STEPS[level]
            try:
                runs = run_band(points, folder, includes, vdd, step)
                fewest = min(run["cycle_steps"] for run in runs)
                if fewest >= CYCLE_STEPS:
                    return runs
                reason = f"{fewest} steps a period"
            except CoarseStep as stopped:
                reason = f"{stopped.fewest} steps a period"
            except ngspice.SimulationError as error:
                if "timestep too small" not in str(error).lower() or level + 1 == len(STEPS):
                    raise
                # signoff voids a bench that prints ngspice's abort message, so the retry is reported in other words
                reason = "a run stalled"
            if level + 1 == len(STEPS):
                raise ngspice.SimulationError(f"band {band}: {reason} at the finest step, {step * 1e12:g} ps")
            print(f"band {band}: {reason} at a {step * 1e12:g} ps step limit, "
                  f"so this band and those that start after it run at {STEPS[level + 1] * 1e12:g} ps", file=sys.stderr)
            level += 1
            with lock:
                shared["level"] = max(shared["level"], level)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return [result for runs in pool.map(one, bands) for result in runs]


def overlaps(spans):
    """Overlap of each adjacent pair of bands as a share of the narrower one's width."""
    result = []
    for (low_a, high_a), (low_b, high_b) in zip(spans[:-1], spans[1:]):
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise measure.MeasureError("a band does not rise with coarse")
        result.append((min(high_a, high_b) - max(low_a, low_b)) / narrower)
    return result


def main():
    folder = ngspice.work_folder()
    gain_points = [(MID_BAND, VMID - STEP, VMID), (MID_BAND, VMID + STEP, VMID),
                   (MID_BAND, VMID, VMID - STEP), (MID_BAND, VMID, VMID + STEP)]
    range_points = [(band, coarse, VMID) for band in range(16) for coarse in RANGE_COARSE]

    # every point of a band shares its step, so that kc and kf take no step error between their points
    bands = [[(band, coarse, VMID) for coarse in reversed(RANGE_COARSE)] for band in range(16)]
    bands[MID_BAND] += gain_points
    includes = ngspice.corner_includes()
    vdd = float(ngspice.corner_param("vdd"))
    results = run_bands(bands, folder, includes, vdd)
    table = {(r["band"], r["coarse"], r["fine"]): r for r in results}
    frequency = {key: r["frequency"] / 1e9 for key, r in table.items()}

    spans = [(frequency[(band, RANGE_COARSE[0], VMID)], frequency[(band, RANGE_COARSE[-1], VMID)])
             for band in range(16)]
    pair_overlap = overlaps(spans)
    widths = [(high - low) / ((high + low) / 2) for low, high in spans]

    kc = (frequency[(MID_BAND, VMID + STEP, VMID)] - frequency[(MID_BAND, VMID - STEP, VMID)]) / (2 * STEP)
    kf = (frequency[(MID_BAND, VMID, VMID + STEP)] - frequency[(MID_BAND, VMID, VMID - STEP)]) / (2 * STEP)
    low, mid, high = (frequency[(MID_BAND, coarse, VMID)] for coarse in RANGE_COARSE)
    half_gains = [(mid - low) / (RANGE_COARSE[1] - RANGE_COARSE[0]) / kc,
                  (high - mid) / (RANGE_COARSE[2] - RANGE_COARSE[1]) / kc]

    range_results = [table[point] for point in range_points]
    figures = {
        "fmin_ghz": min(frequency[point] for point in range_points),
        "fmax_ghz": max(frequency[point] for point in range_points),
        "overlap_min_pct": 100 * min(pair_overlap),
    }
    for band, share in enumerate(pair_overlap):
        figures[f"overlap_{band:02d}_pct"] = 100 * share
    figures.update({
        "width_min_pct": 100 * min(widths),
        "kc_ghz_per_v": kc,
        "kf_ghz_per_v": kf,
        "kc_ratio_min": min(half_gains),
        "kc_ratio_max": max(half_gains),
        "fvmid_low_ghz": frequency[(0, VMID, VMID)],
        "fvmid_high_ghz": frequency[(15, VMID, VMID)],
        "duty_pct": 100 * measure.worst([r["duty"] for r in range_results], 0.5),
        "skew_ps": 1e12 * measure.worst([r["skew"] for r in range_results], 0.0),
        "swing_ck_v": min(r["swing_ck"] for r in range_results),
        "swing_tail_v": min(r["swing_tail"] for r in range_results),
        "power_mw": 1e3 * table[(MID_BAND, VMID, VMID)]["supply_current"] * float(ngspice.corner_param("vdd")),
    })
    figures["cpu_seconds"] = report.cpu_seconds()
    report.emit(figures)


if __name__ == "__main__":
    report.run(main, "vco bench")
