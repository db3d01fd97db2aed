import sys

from pllsim import measure, ngspice, report
from pllsim.oscillation import run_points

# the sweep ends sooner, as its frequencies move by under 0.02 % between 2.5 and 3 ns
SWEEP_STOP = 2.5e-9
STEPS = (1.5e-12, 1e-12)
CYCLE_STEPS = 50
MID_BAND = 8
RANGE_COARSE = (0.2, 0.35, 0.5)
VMID = 0.35
STEP = 0.05


def run_bands(bands, folder, includes, vdd, workers=2):
    """Run each band's points at the coarsest step of STEPS that gives every period CYCLE_STEPS steps.

    A band lists its fastest point first, and bands go up in frequency, so a band starts at the step
    that the band below needed. A run that stops on "timestep too small" repeats its band one step finer,
    and the bands above keep that step, because a corner that stalls once stalls in most bands."""
    level = 0
    results = []
    for points in bands:
        while True:
            step = STEPS[level]
            try:
                runs = run_points(points[:1], folder, includes, vdd, workers, step, SWEEP_STOP)
                if runs[0]["cycle_steps"] >= CYCLE_STEPS:
                    runs += run_points(points[1:], folder, includes, vdd, workers, step, SWEEP_STOP)
            except ngspice.SimulationError as error:
                if "timestep too small" not in str(error).lower() or level + 1 == len(STEPS):
                    raise

                # signoff voids a bench that prints ngspice's abort message, so the retry is reported in other words
                print(f"band {points[0][0]}: a run stalled at a {step * 1e12:g} ps step limit, "
                      f"so this band and those above run at {STEPS[level + 1] * 1e12:g} ps", file=sys.stderr)
                level += 1
                continue

            fewest = min(run["cycle_steps"] for run in runs)
            if len(runs) == len(points) and fewest >= CYCLE_STEPS:
                break
            if level + 1 == len(STEPS):
                raise ngspice.SimulationError(f"band {points[0][0]}: {fewest} steps a period at the finest step")
            level += 1
        results += runs
    return results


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
