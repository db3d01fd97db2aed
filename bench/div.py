import concurrent.futures
import sys

from pllsim import measure, ngspice, report
from pllsim.division import (MID_TRIM, choose, delivered, edge, find_dividing, free_running, predicted_trim,
                             scoped)

GRID_GHZ = [round(6.5 + 0.1 * step, 1) for step in range(16)]

# the window's own edges lie outside the grid: walk out in coarse steps, then bisect to the fine step
LOW_BOUND_MHZ = 2500
HIGH_BOUND_MHZ = 16000
COARSE_MHZ = 3200
FINE_MHZ = 50
MID_GHZ = 7.0


def window_at(divider, ghz, swing, guess, first_guess):
    """Window of dividing codes at one frequency, searched from a guessed window when there is one."""
    inside = None
    if guess is not None:
        for probe in (guess["high"], guess["low"]):
            if divider.divides(ghz, probe, swing):
                inside = probe
                break
    if inside is None:
        inside = find_dividing(divider, ghz, swing, guess["centre"] if guess else first_guess)
    if inside is None:
        return None
    high, high_open = edge(divider, ghz, swing, inside, guess["high"] if guess else inside + 1, +1)
    low, low_open = edge(divider, ghz, swing, inside, guess["low"] if guess else inside - 1, -1)
    found = {"low": low, "high": high, "low_open": low_open, "high_open": high_open}
    if getattr(divider, "inferred_swing", None) is not None:
        divider.record_window(ghz, swing, found)
    return found


def bisection_levels(items):
    """items in rounds: both ends, then the middle of every gap left between items already taken."""
    if len(items) <= 2:
        return [list(items)] if items else []
    levels, taken = [[items[0], items[-1]]], [0, len(items) - 1]
    while len(taken) < len(items):
        middles = [(low + high) // 2 for low, high in zip(taken, taken[1:]) if high - low > 1]
        levels.append([items[index] for index in middles])
        taken = sorted(taken + middles)
    return levels


def grid_windows(divider, pool, grid, swing, free):
    """Window of dividing codes at each grid frequency, in rounds of bisection over the grid. The ends are
    sought from the ends of the trim range and every other frequency from the nearest windows found, so
    that the codes' runs at neighbouring frequencies bracket its verdicts."""
    windows = {}
    for level in bisection_levels(grid):
        known = dict(windows)

        def one(ghz):
            guess = nearby(known, ghz) or {"centre": predicted_trim(free, ghz), "low": 0, "high": 15}
            return window_at(divider, ghz, swing, guess, predicted_trim(free, ghz))
        windows.update(zip(level, pool.map(scoped(divider, one), level)))
    return {ghz: windows[ghz] for ghz in grid}


def nearby(windows, ghz):
    """A guessed window at ghz, on the line through the nearest known window and one at least
    half a gigahertz from it, since neighbours 0.1 GHz apart differ by the code's rounding alone."""
    known = sorted((abs(other - ghz), other) for other, found in windows.items() if found is not None)
    if not known:
        return None
    nearest = known[0][1]
    first = windows[nearest]
    far = [other for _, other in known if abs(other - nearest) >= 0.5]
    guess = {"low": first["low"], "high": first["high"]}
    if far:
        partner = min(far, key=lambda other: abs(other - nearest))
        second = windows[partner]
        share = (ghz - nearest) / (partner - nearest)
        for side in ("low", "high"):
            guess[side] = round(first[side] + share * (second[side] - first[side]))
    guess = {side: min(15, max(0, code)) for side, code in guess.items()}
    if guess["low"] > guess["high"]:
        guess["low"] = guess["high"] = (guess["low"] + guess["high"]) // 2
    guess["centre"] = (guess["low"] + guess["high"]) // 2
    return guess


def calibrated(divider, windows, ghz, swing, first_guess):
    """The code that calibration picks at ghz, from its window at full swing and the windows known so far."""
    if ghz not in windows:
        windows[ghz] = window_at(divider, ghz, swing, nearby(windows, ghz), first_guess)
    return choose(windows)[ghz]


def outer_edge(passes, start_mhz, bound_mhz):
    """Last passing frequency outward from a passing start, and the first failing one beyond it,
    within FINE_MHZ. The walk takes COARSE_MHZ steps up to the bound, then bisects the step that
    failed. Where nothing fails up to the bound the failing frequency is None, and the bound is
    not an edge."""
    direction = 1 if bound_mhz > start_mhz else -1
    inside, beyond = start_mhz, None
    while inside != bound_mhz:
        probe = inside + direction * COARSE_MHZ
        if (probe - bound_mhz) * direction > 0:
            probe = bound_mhz
        if not passes(probe):
            beyond = probe
            break
        inside = probe
    if beyond is None:
        return inside, None
    while abs(beyond - inside) > FINE_MHZ:
        steps = max(1, abs(beyond - inside) // FINE_MHZ // 2)
        probe = inside + direction * steps * FINE_MHZ
        if passes(probe):
            inside = probe
        else:
            beyond = probe
    return inside, beyond


def window_edge(divider, windows, start_ghz, bound_mhz, full, half, free):
    """Edge of the band divided at 6 dB below with the code calibration picks, outward from a
    grid end that passes. Each side works on its own copy of the windows."""
    windows = dict(windows)
    start_mhz = round(start_ghz * 1000)
    codes = {start_mhz: choose(windows)[start_ghz]}

    def passes(mhz):
        ghz = mhz / 1000
        code = calibrated(divider, windows, ghz, full, predicted_trim(free, ghz))
        codes[mhz] = code
        result = code is not None and divider.divides(ghz, code, half)
        print(f"{ghz:.2f} GHz: window {windows[ghz]}, code {code}, -6 dB {'divides' if result else 'fails'}",
              file=sys.stderr)
        return result

    inside, beyond = outer_edge(passes, start_mhz, bound_mhz)
    return {"edge_ghz": inside / 1000, "fail_ghz": None if beyond is None else beyond / 1000, "trim": codes[inside]}


def edge_figures(found, good):
    """flow_ghz and fhigh_ghz with their codes. A side that reached its search bound prints the
    bound with NAME_is_bound = 1 and no NAME_fail_ghz. A side whose grid end fails was not
    searched, and keeps the grid's own extreme."""
    figures = {}
    for name, pick in (("flow", min), ("fhigh", max)):
        side = found.get(name)
        if side is None:
            figures[f"{name}_ghz"] = pick(good) if good else float("nan")
            figures[f"{name}_is_bound"] = 0
            continue
        figures[f"{name}_ghz"] = side["edge_ghz"]
        figures[f"{name}_is_bound"] = int(side["fail_ghz"] is None)
        figures[f"trim_{name}"] = side["trim"] if side["trim"] is not None else -1
        if side["fail_ghz"] is None:
            print(f"{name}_ghz: nothing failed up to the search bound of {side['edge_ghz']:.2f} GHz, "
                  f"so the figure is that bound and the edge lies beyond it", file=sys.stderr)
        else:
            figures[f"{name}_fail_ghz"] = side["fail_ghz"]
    return figures


def free_or_none(divider, trim):
    """Self-oscillation of one code, or None when the ring does not run free there. No row judges
    the self-oscillation, and the search for dividing codes then starts from the middle code."""
    try:
        return free_running(divider, trim)
    except measure.MeasureError as error:
        print(f"div_free_t{trim:02d}: {error}, the ring does not run free at this code", file=sys.stderr)
        return None


def main():
    folder = ngspice.work_folder()
    includes = ngspice.corner_includes()
    vdd = float(ngspice.corner_param("vdd"))
    figures = {}

    # oscillator amplitude at the tail gate
    wave, divider, full, half = delivered(folder, includes, vdd)
    figures["vco_ghz"] = wave["frequency"] / 1e9
    figures["amp_full_v"] = wave["tail"]
    figures["amp_half_v"] = wave["tail"] / 2

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        free = dict(zip((0, 15), pool.map(lambda trim: free_or_none(divider, trim), (0, 15))))
        for key, trim in (("fself_max_ghz", 0), ("fself_min_ghz", 15)):
            if free[trim] is not None:
                figures[key] = free[trim] / 1e9
        figures["free_ends_stalled"] = sum(frequency is None for frequency in free.values())

        # full amplitude, inferring what each code's other runs decide
        divider.inferred_swing = full
        windows = grid_windows(divider, pool, GRID_GHZ, full, free)
        codes = choose(windows)

        # the chosen codes at 6 dB below
        def check(ghz):
            return codes[ghz] is not None and divider.divides(ghz, codes[ghz], half)
        passed = dict(zip(GRID_GHZ, pool.map(check, GRID_GHZ)))

        # the window's own edges beyond the grid, both sides at once
        sides = {"flow": (GRID_GHZ[0], LOW_BOUND_MHZ), "fhigh": (GRID_GHZ[-1], HIGH_BOUND_MHZ)}
        searched = [name for name, (end, _) in sides.items() if passed[end]]
        found = dict(zip(searched, pool.map(
            scoped(divider, lambda name: window_edge(divider, windows, *sides[name], full, half, free)), searched)))

    good = [ghz for ghz in GRID_GHZ if passed[ghz]]
    figures.update(edge_figures(found, good))

    step = 1000 * (GRID_GHZ[1] - GRID_GHZ[0])
    gap = 0.0
    for index, ghz in enumerate(GRID_GHZ):
        if not passed[ghz]:
            gap += step / 2 * ((index > 0) + (index < len(GRID_GHZ) - 1))
    figures["gap_mhz"] = gap
    for ghz in GRID_GHZ:
        w = windows[ghz]
        print(f"{ghz:.1f} GHz: window {w}, code {codes[ghz]}, -6 dB {'divides' if passed[ghz] else 'fails'}",
              file=sys.stderr)
        figures[f"trim_{round(ghz * 1000)}mhz"] = codes[ghz] if codes[ghz] is not None else -1

    # tails and common mode at the typical lock
    trim = codes[MID_GHZ] if codes[MID_GHZ] is not None else MID_TRIM
    figures["trim_mid"] = trim
    for label, swing in (("full", full), ("half", half)):
        result = divider.run(MID_GHZ, trim, swing)
        for number in range(1, 5):
            figures[f"tail_ua_s{number}_{label}"] = result.get(f"tail_ua_s{number}", float("nan"))
            figures[f"vcm_s{number}_{label}"] = result.get(f"vcm_s{number}", float("nan"))
        figures[f"swing_v_{label}"] = result.get("swing_v", float("nan"))
        if label == "full":
            for number in range(1, 5):
                figures[f"vsrc_s{number}_full"] = result.get(f"vsrc_s{number}", float("nan"))
            for key in ("power_mw", "c2c_power_mw", "drv_power_mw"):
                figures[key] = result.get(key, float("nan"))

    figures["cpu_seconds"] = report.cpu_seconds()
    report.emit(figures)


if __name__ == "__main__":
    report.run(main, "div bench")
