import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

from pllsim import division, logic_rtl, model, params as parameters, report

ROOT = pathlib.Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "logic/tb/logic_tb.sv"
MISSES = ROOT / "tests/cases/logic_misses.txt"
CORNERS = ("tt", "slow", "fast")
MULTIPLIERS = (26, 28, 30, 32)
REFERENCE = 250e6
CODES = range(16)

# the band search resolves 0.5% of frequency, so a neighbour that close to the nearest band is also a right answer
RESOLUTION = 0.005

# band 8 at -40 and 125 C against 25 C at 0.70 V, from python3 bench/vco_drift.py on the schematic of each process
DRIFT = {"tt": (0.0230, 0.0302), "slow": (0.0271, 0.0265), "fast": (0.0234, 0.0267)}
DRIFT_RAMP_US = 40.0
DRIFT_PREFIX = "drift_"
# first oscillator edge late by 0, 4, 8 and 12 ck cycles, because a short count can pick either of two bands
# by where its window falls
DRIFT_STARTS = (0, 4, 8, 12)

# half width of the trim windows built around the target
WINDOW_HALF = 0.10

# the slip cases first probe this far beyond the wanted rate
SLIP_PROBES = (0.025, 0.01)

# sequencer states in the status register
PRESET_STATE = 2
BAND_STATE = 3
TRIM_STATE = 4
DETECT_STATE = 6

# cycles from the first read of the preset state to the write that lands on the edge leaving it, and from the
# first read of the band state to a write in the second step of the search
PRESET_EXIT = 1
SEARCH_STEP = 20

VERDICT = re.compile(r"^logic_tb (\S+) (pass|fail: (.+))$")
FIGURES = re.compile(r"^logic_tb (\S+)((?: \w+=\S+)+)$")
ERROR = re.compile(r"%Error")
MODEL_ERROR = "model_params.fail"

# model assertions each case keeps
RULES = ("strict", "errors", "any")


class BenchError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def mask(codes):
    return sum(1 << code for code in codes)


def target(mult):
    return mult * REFERENCE


def bands(params):
    return {code: params[f"osc_f_{code:02d}"] for code in CODES if f"osc_f_{code:02d}" in params}


def band_choices(params, frequency, vco_scale=1.0):
    """Bands whose vmid frequency is nearest the target, within the search's resolution."""
    distance = {code: abs(f * vco_scale - frequency) for code, f in bands(params).items()}
    if not distance:
        raise BenchError("the parameters hold no oscillator band")
    nearest = min(distance.values())
    return sorted(code for code, value in distance.items() if value <= nearest + RESOLUTION * frequency)


def trim_choices(params, frequency, div_scale=1.0):
    """Trims whose window holds the lock frequency."""
    chosen = []
    for code in CODES:
        low, high = params.get(f"div_flo_{code:02d}"), params.get(f"div_fhi_{code:02d}")
        if low is not None and high is not None and low * div_scale <= frequency <= high * div_scale:
            chosen.append(code)
    return chosen


def windows(params, frequency, centre, width):
    """Trim windows in which exactly `width` codes around code `centre` divide at `frequency`.

    Every window is WINDOW_HALF wide on each side, wider than the loop's overshoot in pull-in, and the codes
    are spaced so that `width` of them hold the target. Each code free-runs a little above half its window's
    centre, so that a code that does not divide tells calibration which way to go, as the divider does."""
    changed = dict(params)
    half = 1 + WINDOW_HALF
    spacing = half ** (2 / width)
    for code in CODES:
        middle = frequency * spacing ** (centre - code)
        changed[f"div_fself_{code:02d}"] = middle / 2 * half ** 0.25
        changed[f"div_flo_{code:02d}"] = middle / half
        changed[f"div_fhi_{code:02d}"] = middle * half
    return changed


def oscillator(params, band, coarse, fine):
    offset = coarse - params["vmid"]
    return (params[f"osc_f_{band:02d}"] + params[f"osc_kc_{band:02d}"] * offset
            + params[f"osc_kc2_{band:02d}"] * offset ** 2 + params[f"osc_kf_{band:02d}"] * (fine - params["vmid"]))


def highest(params, band):
    """Highest frequency of a band with both controls anywhere between the rails."""
    points = [params["vdd"] * step / 20 for step in range(21)]
    return max(oscillator(params, band, coarse, fine) for coarse in points for fine in points)


def straddling_pairs(params):
    """Every multiplier and pair of neighbouring bands, faster first, whose vmid frequencies hold its target."""
    table = bands(params)
    for mult in MULTIPLIERS:
        for code in sorted(table):
            if code + 1 in table:
                fast, slow = sorted((code, code + 1), key=lambda index: -table[index])
                if table[fast] >= target(mult) > table[slow]:
                    yield mult, fast, slow


def midway_case(params):
    """Multiplier, scale and both bands of the widest band step, with the target half way between them."""
    table = bands(params)
    pairs = list(straddling_pairs(params))
    if not pairs:
        raise BenchError("no pair of neighbouring bands straddles any multiplier's target")
    mult, fast, slow = max(pairs, key=lambda pair: table[pair[1]] / table[pair[2]])
    return mult, 2 * target(mult) / (table[fast] + table[slow]), sorted((fast, slow))


def drift_case(params, ratio):
    """Multiplier, calibration scale, end scale and band for a drift of the oscillator by ratio.

    The target is placed between two neighbouring bands, nearer by twice the search's resolution to the one
    that leaves the lock point on the side the drift then pushes it further. Of every such pair, the one that
    needs the largest coarse excursion is taken."""
    if not (math.isfinite(ratio) and ratio > 0):
        raise BenchError(f"drift ratio {ratio!r} is not a positive number")
    table = bands(params)
    worst = None
    for mult, fast, slow in straddling_pairs(params):
        frequency = target(mult)
        middle = 2 * frequency / (table[fast] + table[slow])
        if ratio > 1:
            band = fast
            start = middle * (1 - RESOLUTION)
        else:
            band = slow
            start = middle * (1 + RESOLUTION)
        end = start * ratio
        excursion = abs(table[band] * end - frequency) / abs(params[f"osc_kc_{band:02d}"])
        if worst is None or excursion > worst[0]:
            worst = (excursion, mult, start, end, band)
    if worst is None:
        raise BenchError("no pair of neighbouring bands straddles any multiplier's target")
    return worst[1:]


def drift_moves(cold, hot):
    """The moves between calibration and operating temperatures that a drift case runs, as (name, ratio).

    Both ends of the range always run. A band that is fastest or slowest at room temperature moves further
    between room and one end, so the largest rise and the largest fall over every pair are added."""
    levels = {"cold": 1 + cold, "room": 1.0, "hot": 1 + hot}
    moves = {(start, end): levels[end] / levels[start] for start in levels for end in levels if start != end}
    chosen = [("cold", "hot"), ("hot", "cold")]
    for pick in (max, min):
        pair = pick(moves, key=moves.get)
        if pair not in chosen:
            chosen.append(pair)
    return [(f"{start}_to_{end}", moves[(start, end)]) for start, end in chosen]


def cases(corner_params, folder, write_params):
    """Every case as (name, plusargs, rule), with the rule of RULES for the model's assertions."""
    runs = []

    def add(name, path, rule, **arguments):
        arguments = {"params": path, "name": name, **arguments}
        runs.append((name, [f"+{key}={value}" for key, value in arguments.items()], rule))

    # cold start at every corner and multiplier
    for corner in CORNERS:
        params, path = corner_params[corner]
        for mult in MULTIPLIERS:
            frequency = target(mult)
            add(f"cold_{corner}_{mult}", path, "strict", case="cold", mult=mult,
                band_ok=f"{mask(band_choices(params, frequency)):x}",
                trim_ok=f"{mask(trim_choices(params, frequency)):x}")

    # a target half way across the widest band step, where either band is right
    params, path = corner_params["tt"]
    mult, scale, pair = midway_case(params)
    add("cold_midway", path, "strict", case="cold", mult=mult, vco_scale=f"{scale:.9f}", band_ok=f"{mask(pair):x}",
        trim_ok=f"{mask(trim_choices(params, target(mult))):x}")

    frequency = target(28)
    nearest = band_choices(params, frequency)
    dividing = trim_choices(params, frequency)
    band_ok = f"{mask(nearest):x}"
    trim_ok = f"{mask(dividing):x}"

    # calibration that cannot succeed
    add("band_fail_fast", path, "errors", case="fail", expect="band_fail", vco_scale=2.0)
    add("band_fail_slow", path, "errors", case="fail", expect="band_fail", vco_scale=0.5)
    add("trim_fail_low", path, "errors", case="fail", expect="trim_fail", div_scale=0.3)
    add("trim_fail_high", path, "errors", case="fail", expect="trim_fail", div_scale=3.0)

    # trim windows at the ends of the range, one code wide, and away from the default code
    for name, centre, width in (("trim_end_low", 0, 5), ("trim_end_high", 15, 5), ("trim_single", 5, 1),
                                ("trim_single_low", 0, 1), ("trim_off_low", 4, 5), ("trim_off_high", 12, 5)):
        changed = windows(params, frequency, centre, width)
        changed_path = write_params(changed, folder / f"params_{name}.txt", f"tt parameters with {name} windows")
        add(name, changed_path, "strict", case="cold", band_ok=band_ok,
            trim_ok=f"{mask(trim_choices(changed, frequency)):x}")

    # every code divides, so the code lies half a full window below the top code
    changed = windows(params, frequency, 7, 22)
    changed_path = write_params(changed, folder / "params_trim_every_code.txt", "tt parameters with trim_every_code windows")
    add("trim_every_code", changed_path, "strict", case="cold", band_ok=band_ok,
        trim_ok=f"{mask([15 - division.TRIM_FULL_WIDTH // 2]):x}")

    # lock detection with the band held below the target
    band = nearest[0]
    reach = frequency / highest(params, band)
    add("lock_hold", path, "strict", case="cold", hold_us=20, band_ok=band_ok, trim_ok=trim_ok)
    for name, slip in (("slip_1pct", 0.01), ("slip_2pct", 0.02)):
        add(name, path, "errors", case="slip", slip=slip, band_override=band, auto_recal=0,
            vco_scale=f"{reach * (1 - slip - SLIP_PROBES[0]):.6f}",
            vco_scale_end=f"{reach * (1 - slip - SLIP_PROBES[1]):.6f}")
    add("recal_off_slip", path, "strict", case="freeze", slip=0.001, auto_recal=0, band_ok=band_ok, trim_ok=trim_ok)
    add("lock_step", path, "any", case="step", vco_scale_end=1.12, band_ok=band_ok, trim_ok=trim_ok,
        band_ok_after=f"{mask(band_choices(params, frequency, 1.12)):x}")

    # drift across the temperature range after calibration at one end
    for corner in CORNERS:
        corner_values, corner_path = corner_params[corner]
        for move, ratio in drift_moves(*DRIFT[corner]):
            mult, start, end, worst = drift_case(corner_values, ratio)
            for offset in DRIFT_STARTS:
                add(f"drift_{corner}_{move}_s{offset:02d}", corner_path, "strict", case="drift", mult=mult,
                    vco_scale=f"{start:.6f}", vco_scale_end=f"{end:.6f}", ramp_us=DRIFT_RAMP_US, osc_start=offset,
                    band_ok=f"{mask([worst]):x}", trim_ok=f"{mask(trim_choices(corner_values, target(mult))):x}")

    # overrides, reset and disable in the middle of calibration
    if not dividing:
        raise BenchError(f"no trim divides at {frequency / 1e9:.3f} GHz in the tt parameters")
    trim = dividing[len(dividing) // 2]
    add("override_both", path, "strict", case="override", band_override=band, trim_override=trim,
        band_ok=f"{mask([band]):x}", trim_ok=f"{mask([trim]):x}")
    add("override_band", path, "strict", case="override", band_override=band, band_ok=f"{mask([band]):x}",
        trim_ok=trim_ok)
    add("override_trim", path, "strict", case="override", trim_override=trim, band_ok=band_ok,
        trim_ok=f"{mask([trim]):x}")
    for name, kind, state in (("reset_in_search", "reset", BAND_STATE), ("reset_in_trim", "reset", TRIM_STATE),
                              ("disable_in_search", "disable", BAND_STATE)):
        add(name, path, "strict", case=kind, event_state=state, band_ok=band_ok, trim_ok=trim_ok)

    # override writes in the middle of the sequence, which act at the next preset
    add("override_late_band", path, "strict", case="write", event_state=BAND_STATE, event_offset=SEARCH_STEP,
        event_address=1, event_value=0x10 | 5, band_ok_after=band_ok, trim_ok_after=trim_ok)
    add("override_late_trim", path, "strict", case="write", event_state=TRIM_STATE, event_address=2,
        event_value=0x10 | dividing[0], band_ok_after=band_ok, trim_ok_after=trim_ok)
    add("override_cleared_band", path, "strict", case="write", band_override=band, event_state=PRESET_STATE,
        event_offset=PRESET_EXIT, event_address=1, event_value=band, band_ok_after=f"{mask([band]):x}",
        trim_ok_after=trim_ok)
    add("override_cleared_trim", path, "strict", case="write", band_override=band, trim_override=trim,
        event_state=PRESET_STATE, event_offset=PRESET_EXIT + 1, event_address=2, event_value=trim,
        band_ok_after=f"{mask([band]):x}", trim_ok_after=f"{mask([trim]):x}")

    # a new multiplier in calibration and in lock
    after = target(30)
    for name, state in (("mult_in_trim", TRIM_STATE), ("mult_in_lock", DETECT_STATE)):
        add(name, path, "strict", case="write", event_state=state, event_address=0, mult_after=30,
            band_ok_after=f"{mask(band_choices(params, after)):x}",
            trim_ok_after=f"{mask(trim_choices(params, after)):x}")

    # a loop that never locks, and a stopped prescaler
    add("fb_cut_recal", path, "errors", case="timeout", cut_fb=1)
    add("fb_cut_hold", path, "errors", case="timeout", cut_fb=1, auto_recal=0)
    add("prescaler_dead", path, "errors", case="fail", expect="trim_fail", band_override=band, dead_prescaler=1)
    return runs


def parse(name, returncode, output, rule):
    """Verdict of one run as (passed, reason, figures). A run that did not end with its own verdict raises.

    The testbench counts the model's assertions by kind (errors_KIND) and the compliance excursions after lock
    was first flagged. Any other error line, from the logic or the testbench, is counted here."""
    if returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-5:])
        raise BenchError(f"{name}: the simulation exited with {returncode}\n{tail}")
    if rule not in RULES:
        raise BenchError(f"{name}: unknown assertion rule {rule!r}")
    verdicts = []
    figures = {}
    others = 0
    for line in output.splitlines():
        if ERROR.search(line) and MODEL_ERROR not in line:
            others += 1
        if not line.startswith("logic_tb "):
            continue
        match = VERDICT.match(line)
        if match:
            if match.group(1) != name:
                raise BenchError(f"{name}: verdict of another case: {line}")
            verdicts.append(match)
            continue
        match = FIGURES.match(line)
        if not match or match.group(1) != name:
            raise BenchError(f"{name}: unparsed line: {line}")
        for pair in match.group(2).split():
            key, value = pair.split("=", 1)
            try:
                figures[key] = float(value)
            except ValueError:
                raise BenchError(f"{name}: unparsed figure: {pair}") from None
    if len(verdicts) != 1:
        raise BenchError(f"{name}: {len(verdicts)} verdicts in the simulation's output")
    if "compliance_after_lock" not in figures:
        raise BenchError(f"{name}: the model's assertion counts are missing")
    passed = verdicts[0].group(2) == "pass"
    reasons = [verdicts[0].group(3)] if verdicts[0].group(3) else []

    counts = {key[len("errors_"):]: int(value) for key, value in figures.items()
              if key.startswith("errors_") and key != "errors_compliance" and value > 0}
    if others:
        counts["other"] = others
    if rule == "strict" and figures["compliance_after_lock"] > 0:
        counts["compliance after lock"] = int(figures["compliance_after_lock"])
    if rule != "any" and counts:
        passed = False
        reasons.append("assertions (" + ", ".join(f"{kind} {count}" for kind, count in sorted(counts.items()))
                       + ")")
    return passed, ", ".join(reasons), figures


def read_misses(path):
    """The listed misses as name -> reason. Every line names a case and gives its reason."""
    misses = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise BenchError(f"{path}:{number}: a listed miss needs a reason")
        if parts[0] in misses:
            raise BenchError(f"{path}:{number}: {parts[0]} is listed twice")
        misses[parts[0]] = parts[1]
    return misses


def account(results, misses):
    """Failures and listed misses from the verdicts. A listed case that passes, or is not run, is a failure."""
    failures = {}
    listed = {}
    for name, (passed, reason) in results.items():
        if name in misses:
            if passed:
                failures[name] = "listed as a miss but passed"
            else:
                listed[name] = f"{misses[name]} ({reason})"
        elif not passed:
            failures[name] = reason
    for name in misses:
        if name not in results:
            failures[name] = "listed as a miss but not run"
    return failures, listed


def split_drift(results):
    """The drift cases and the others. The drift cases judge the oscillator's range, not the logic, so they
    have a figure of their own."""
    drifts = {name: result for name, result in results.items() if name.startswith(DRIFT_PREFIX)}
    return drifts, {name: result for name, result in results.items() if name not in drifts}


def build(folder):
    """One Verilator binary of the model, the logic and the testbench, in the model's own source order."""
    blocks, logic = model.sources()
    if not any(path.stem == "weiqpll_ctrl" for path in logic):
        raise BenchError("logic/weiqpll_ctrl.sv is missing")
    sources = [path for path in blocks if path.stem != model.TOP] + logic + [TESTBENCH]
    objects = folder / "obj"
    command = ["verilator", "--binary", "--timing", "--sched-zero-delay", "-O1", "-j", "1",
               "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1", "-Wno-fatal",
               "--top-module", "logic_tb", "-Mdir", str(objects), "-o", "logic_tb", *map(str, sources)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "build.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    binary = objects / "logic_tb"
    if result.returncode != 0 or not binary.is_file():
        raise BenchError(f"verilator failed ({result.returncode}), see {folder / 'build.log'}")
    return binary


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=str(ROOT / "tests/cases"),
                        help="folder of params_tt.txt, params_slow.txt and params_fast.txt")
    parser.add_argument("--only", help="run the cases whose names match this pattern, and no reset test")
    arguments = parser.parse_args()

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    misses = read_misses(MISSES)

    corner_params = {}
    for corner in CORNERS:
        path = pathlib.Path(arguments.params).resolve() / f"params_{corner}.txt"
        corner_params[corner] = (parameters.read(path), path)

    def write_params(values, path, title):
        parameters.write(values, path, header_lines=[f"generated by bench/logic.py: {title}"])
        return path

    binary = build(folder)
    results = {}
    for name, plusargs, rule in cases(corner_params, folder, write_params):
        if arguments.only and not re.search(arguments.only, name):
            continue
        command = [str(binary), *plusargs, "+verilator+error+limit+1000000"]
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        (folder / f"{name}.log").write_text(" ".join(command) + "\n" + run.stdout + run.stderr)
        passed, reason, values = parse(name, run.returncode, run.stdout + run.stderr, rule)
        results[name] = (passed, reason)
        shown = " ".join(f"{key}={value:g}" for key, value in values.items())
        log(f"{name}: {'pass' if passed else 'fail: ' + reason}" + (f" [{shown}]" if shown else ""))

    if not results:
        raise BenchError(f"no case matches {arguments.only!r}")
    drifts, logic_results = split_drift(results)
    if arguments.only:
        misses = {name: reason for name, reason in misses.items() if name in logic_results}
    failures, listed = account(logic_results, misses)
    for name, reason in failures.items():
        log(f"failure {name}: {reason}")
    for name, reason in listed.items():
        print(f"listed miss {name}: {reason}")
    lost = {name: reason for name, (passed, reason) in drifts.items() if not passed}
    for name, reason in lost.items():
        log(f"drift failure {name}: {reason}")

    figures = {"failures": len(failures), "listed_misses": len(listed), "cases": len(logic_results)}
    if drifts:
        figures |= {"drift_failures": len(lost), "drift_cases": len(drifts)}
    elif not arguments.only:
        raise BenchError("no drift case was run")
    if not arguments.only:
        unknowns = logic_rtl.reset_test(folder / "reset")
        if not isinstance(unknowns, int) or isinstance(unknowns, bool):
            raise BenchError(f"the reset test returned {unknowns!r}, not a count")
        figures["reset_unknowns"] = unknowns
    figures["cpu_seconds"] = report.cpu_seconds()
    report.emit(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, parameters.ParamsError, logic_rtl.LogicError, model.ModelError) as error:
        log(f"logic bench failed: {error}")
        sys.exit(1)
