import math
import os
import pathlib
import re
import shutil
import subprocess
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
LOGIC = ROOT / "logic"
TOP = "tb_model"
REFERENCE_PERIOD = 4e-9
MULTIPLIERS = (26, 28, 30, 32)
ERROR_KINDS = ("compliance", "window", "clock", "edges")

# lock is the phase error within 10 ps from some edge to the end, shown for 40 reference cycles at least
LOCK_LIMIT = 10e-12
LOCK_TAIL = 40

# the phase at which the loop closes decides whether coarse or fine takes up the band's residual, and nothing
# sets it, so a cold start is run over a sweep that places the closing across a whole reference period
SWEEP_SCALES = tuple(round(0.998 + 0.0004 * step, 4) for step in range(11))
SWEEP_STARTS = tuple(range(0, 40, 5))

# the step is measured against the mean error of the reference edges just before it, and the
# loop must have followed it to within 5% by the end of the record
BEFORE_STEP = 20
SETTLED = 0.05

# the values that each kind of line of a result file carries, n for a number and w for a word
LINES = {
    "scenario": "w",
    "mult": "n",
    "band": "n",
    "trim": "n",
    "vco_scale": "n",
    "mark": "n",
    "ref": "nn",
    "fb": "nnnn",
    "write": "nnn",
    "enable": "n",
    "ramp": "n",
    "state": "nnnnnnnnn",
    "errors": "wn",
    "fault": "wn",
    "end": "n",
}
STATE_COLUMNS = ("time", "state", "band", "trim", "lock", "en", "hold", "pump", "status")


class ModelError(RuntimeError):
    pass


def sources():
    """The model's files with its parameter package first, then the testbench, then the control logic."""
    package = MODEL / "model_params.sv"
    testbench = MODEL / f"{TOP}.sv"
    blocks = sorted(path for path in MODEL.glob("*.sv") if path not in (package, testbench))
    for path in (package, testbench):
        if not path.is_file():
            raise ModelError(f"{path} is missing")
    logic = sorted(LOGIC.glob("*.sv"))
    # packages must reach Verilator ahead of their users
    logic.sort(key=lambda path: not re.search(r"(?m)^\s*package\b", path.read_text()))
    return [package, *blocks, testbench], logic


def build(folder):
    """Build the model, the testbench and the control logic into one Verilator binary; returns its path."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not on PATH")
    model, logic = sources()
    defines = ["-DWEIQPLL_CTRL"] if any(path.stem == "weiqpll_ctrl" for path in logic) else []
    objects = folder / "obj"
    command = ["verilator", "--binary", "--timing", "--sched-zero-delay", "-O1", "-j", "1",
               "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1",
               "--top-module", TOP, "-Mdir", str(objects), *defines, *map(str, model + logic)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "build.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    binary = objects / f"V{TOP}"
    if result.returncode != 0 or not binary.is_file():
        tail = "\n".join(result.stderr.strip().splitlines()[-10:])
        raise ModelError(f"verilator exited with {result.returncode}, see {folder / 'build.log'}\n{tail}")
    return binary


def with_logic(binary):
    """Whether the binary was built with the control logic, from the build's own defines."""
    log = pathlib.Path(binary).parent.parent / "build.log"
    return log.is_file() and "-DWEIQPLL_CTRL" in log.read_text().splitlines()[0]


def run(binary, params, scenario, folder=None, **plusargs):
    """Run one scenario; returns the parsed result file and the run's CPU seconds."""
    binary = pathlib.Path(binary).resolve()
    if not binary.is_file():
        raise ModelError(f"no model binary at {binary}")
    params = pathlib.Path(params).resolve()
    if not params.is_file():
        raise ModelError(f"no parameter file at {params}")
    folder = pathlib.Path(folder).resolve() if folder else binary.parent.parent
    folder.mkdir(parents=True, exist_ok=True)
    handle, name = tempfile.mkstemp(prefix=f"{scenario}_", suffix=".txt", dir=folder)
    os.close(handle)
    out = pathlib.Path(name)
    log = out.with_suffix(".log")
    command = [str(binary), f"+params={params}", f"+scenario={scenario}", f"+out={out}",
               "+verilator+error+limit+1000000000"]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    with open(log, "w") as stream:
        stream.write(" ".join(command) + "\n")
        stream.flush()
        process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        tail = "\n".join(log.read_text(errors="replace").strip().splitlines()[-5:])
        raise ModelError(f"the model exited with {code} in {scenario}, see {log}\n{tail}")
    result = read_result(out)
    if result["scenario"] != scenario:
        raise ModelError(f"{out} holds scenario {result['scenario']}, not {scenario}")
    return result, usage.ru_utime + usage.ru_stime


def read_result(path):
    """Parse a result file of the testbench. Times are returned in seconds."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"no result file at {path}")
    rows = {key: [] for key in LINES}
    ended = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        where = f"{path}, line {number}"
        if ended:
            raise ModelError(f"{where}: a line after the end line")
        key, values = words[0], words[1:]
        if key not in LINES:
            raise ModelError(f"{where}: unknown line {line.strip()!r}")
        kinds = LINES[key]
        if len(values) != len(kinds):
            raise ModelError(f"{where}: {key} takes {len(kinds)} values, found {len(values)}")
        parsed = []
        for kind, word in zip(kinds, values):
            if kind == "w":
                parsed.append(word)
                continue
            try:
                value = float(word)
            except ValueError:
                raise ModelError(f"{where}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise ModelError(f"{where}: {word!r} is not finite")
            parsed.append(value)
        rows[key].append(parsed)
        ended = key == "end"
    if not ended:
        raise ModelError(f"{path} has no end line, so the run did not finish")

    result = {}
    for key in ("scenario", "mult", "band", "trim", "vco_scale", "mark", "enable", "ramp", "end"):
        if len(rows[key]) > 1:
            raise ModelError(f"{path}: {key} is given {len(rows[key])} times")
        if rows[key]:
            result[key] = rows[key][0][0]
    if "scenario" not in result:
        raise ModelError(f"{path} names no scenario")
    for key in ("mark", "enable", "ramp", "end"):
        if key in result:
            result[key] *= 1e-12
    errors = {}
    for kind, count in rows["errors"]:
        if kind in errors:
            raise ModelError(f"{path}: errors {kind} is given twice")
        errors[kind] = int(count)
    missing = [kind for kind in ERROR_KINDS if kind not in errors]
    if missing:
        raise ModelError(f"{path} gives no error count for {', '.join(missing)}")
    result["errors"] = errors
    result["faults"] = [(kind, moment * 1e-12) for kind, moment in rows["fault"]]
    for kind in ERROR_KINDS:
        listed = sum(1 for fault, _ in result["faults"] if fault == kind)
        if listed != errors[kind]:
            raise ModelError(f"{path} counts {errors[kind]} {kind} errors but lists {listed}")
    reference = np.array(rows["ref"]).reshape(-1, 2) * 1e-12
    result["ref"] = reference[:, 0]
    result["shift"] = reference[:, 1]
    feedback = np.array(rows["fb"]).reshape(-1, 4)
    result["fb"] = feedback[:, 0] * 1e-12
    result["coarse"], result["fine"], result["vmid"] = feedback[:, 1], feedback[:, 2], feedback[:, 3]
    states = np.array(rows["state"]).reshape(-1, len(STATE_COLUMNS))
    result["states"] = {name: states[:, index] for index, name in enumerate(STATE_COLUMNS)}
    result["states"]["time"] = result["states"]["time"] * 1e-12
    return result


def require_no_errors(result, kinds=ERROR_KINDS):
    found = {kind: result["errors"][kind] for kind in kinds if result["errors"][kind] > 0}
    if found:
        listed = ", ".join(f"{count} {kind}" for kind, count in found.items())
        raise ModelError(f"the model's assertions failed in {result['scenario']}: {listed}")


def phase_errors(reference, feedback, period=REFERENCE_PERIOD):
    """Nearest feedback edge minus each reference edge, NaN where none lies within half a period."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.sort(np.asarray(feedback, dtype=float))
    errors = np.full(reference.size, np.nan)
    if feedback.size == 0:
        return errors
    after = np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)
    before = np.clip(after - 1, 0, feedback.size - 1)
    for index, edge in enumerate(reference):
        nearest = min(feedback[after[index]] - edge, feedback[before[index]] - edge, key=abs)
        if abs(nearest) < period / 2:
            errors[index] = nearest
    return errors


def step_response(result, baseline=None):
    """The feedback's normalised response to the reference step, one value a reference edge from the step on.

    Without a baseline the response is taken against the mean error of the edges just before the
    step. A baseline is the same run without the step, and its errors are subtracted edge by edge,
    so that a loop still settling from its start, or held off zero by pump mismatch, leaves no trace."""
    for run in (result, baseline):
        if run is not None and "mark" not in run:
            raise ModelError("a closed-loop result marks no start of measurement")
    measured = result["ref"] >= result["mark"] - 1e-15
    ideal = (result["ref"] - result["shift"])[measured]
    shift = result["shift"][measured]
    errors = phase_errors(ideal, result["fb"])
    stepped = np.nonzero(shift != 0)[0]
    if stepped.size == 0:
        raise ModelError("the result holds no reference step")
    first = stepped[0]
    step = shift[first]
    if np.any(shift[first:] != step) or np.any(shift[:first] != 0):
        raise ModelError("the reference shift is not one step")
    if first < BEFORE_STEP:
        raise ModelError(f"only {first} reference edges before the step, {BEFORE_STEP} needed")
    if np.any(np.isnan(errors[first - BEFORE_STEP:])):
        raise ModelError("a reference edge around or after the step has no feedback edge near it")
    if baseline is None:
        offset = float(np.mean(errors[first - BEFORE_STEP:first]))
        return (errors[first:] - offset) / step, step, offset

    kept = baseline["ref"] >= baseline["mark"] - 1e-15
    if np.any(baseline["shift"] != 0):
        raise ModelError("the baseline run holds a reference step")
    base_ideal = baseline["ref"][kept]
    if base_ideal.size < ideal.size or np.any(np.abs(base_ideal[:ideal.size] - ideal) > 1e-15):
        raise ModelError("the baseline run's reference edges are not those of the stepped run")
    base_errors = phase_errors(base_ideal[:ideal.size], baseline["fb"])
    if np.any(np.isnan(base_errors[first - BEFORE_STEP:])):
        raise ModelError("a reference edge of the baseline run has no feedback edge near it")
    if np.any(np.abs(errors[first - BEFORE_STEP:first] - base_errors[first - BEFORE_STEP:first]) > 1e-15):
        raise ModelError("the stepped run and its baseline part before the step")
    offset = float(np.mean(base_errors[first - BEFORE_STEP:first]))
    return (errors[first:] - base_errors[first:]) / step, step, offset


def response_figures(response, period=REFERENCE_PERIOD, points=1 << 16):
    """Bandwidth (Hz) and peaking (dB) of |H|, H the transform of the step response's differences."""
    response = np.asarray(response, dtype=float)
    if response.size < 16 or not np.all(np.isfinite(response)):
        raise ModelError(f"a step response of {response.size} finite values is too short to analyse")
    if abs(response[-1] - 1) > SETTLED:
        raise ModelError(f"the loop ends at {response[-1]:.3f} of the reference step, not within {SETTLED:.0%} of it")
    impulse = np.diff(response, prepend=0.0)
    size = max(points, 1 << int(math.ceil(math.log2(8 * impulse.size))))
    spectrum = np.abs(np.fft.rfft(impulse, n=size))
    frequency = np.fft.rfftfreq(size, d=period)
    gain_db = 20 * np.log10(np.maximum(spectrum, 1e-300) / spectrum[0])
    below = np.nonzero(gain_db < -3.0)[0]
    if below.size == 0:
        raise ModelError("|H| never falls 3 dB below its DC value")
    index = below[0]
    low, high = gain_db[index - 1], gain_db[index]
    bandwidth = frequency[index - 1] + (frequency[index] - frequency[index - 1]) * (-3.0 - low) / (high - low)
    return float(bandwidth), float(np.max(gain_db))


def lock_time(times, errors, start, limit=LOCK_LIMIT, tail=LOCK_TAIL):
    """Time from start until the phase error stays within limit to the end of the run."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size != errors.size or times.size == 0:
        raise ModelError("phase errors and their times do not match, or there are none")
    outside = np.nonzero(~(np.abs(errors) <= limit))[0]
    first = outside[-1] + 1 if outside.size else 0
    if times.size - first < tail:
        raise ModelError(f"the error stays within {limit * 1e12:g} ps for {times.size - first} reference cycles at the "
                         f"end of the run, fewer than {tail}")
    return float(times[first] - start)


def closed_loop(binary, params, mult, coarse_v, band=None, trim=None, step_s=5e-12, check_step_s=10e-12,
                settle_s=1e-6, record_s=4e-6, folder=None):
    """Bandwidth and peaking from a small reference step with the loop locked at a fixed band.

    The oscillator is scaled so that the loop locks with coarse at coarse_v. The step response is taken
    against a run without the step. A second step of check_step_s gives the same figures again, and
    linearity_pct is the largest difference of the two normalised step responses."""
    if mult not in MULTIPLIERS:
        raise ModelError(f"mult {mult} is not one of {MULTIPLIERS}")
    choices = {} if band is None else {"band": band}
    if trim is not None:
        choices["trim"] = trim

    def once(step):
        result, seconds = run(binary, params, "closed_loop", folder, mult=mult, coarse0=f"{coarse_v:.6f}",
                              step_ps=f"{step * 1e12:.6f}", settle_ns=f"{settle_s * 1e9:.3f}",
                              record_ns=f"{record_s * 1e9:.3f}", **choices)
        require_no_errors(result)
        return result, seconds

    baseline, cpu = once(0.0)
    figures, responses = {}, []
    for suffix, step in (("", step_s), ("_check", check_step_s)):
        result, seconds = once(step)
        cpu += seconds
        response, _, offset = step_response(result, baseline)
        bandwidth, peaking = response_figures(response)
        responses.append(response)
        figures[f"bw{suffix}_mhz"] = bandwidth / 1e6
        figures[f"peaking{suffix}_db"] = peaking
        if not suffix:
            figures["offset_ps"] = offset * 1e12
            figures |= {"band": int(result["band"]), "trim": int(result["trim"]), "vco_scale": result["vco_scale"],
                        "coarse_v": float(baseline["coarse"][-1]), "fine_v": float(baseline["fine"][-1])}
    count = min(response.size for response in responses)
    figures["linearity_pct"] = 100 * float(np.max(np.abs(responses[0][:count] - responses[1][:count])))
    figures["cpu_seconds"] = cpu
    return figures


def cold_start(binary, params, mult, stop_s=6e-6, auto_recal=1, vco_scale=1.0, div_scale=1.0, vco_scale_end=None,
               ramp_s=None, osc_start=0.0, folder=None):
    """Lock time from the enable write, with the control logic driving the model from reset.

    osc_start delays the oscillator's first edge by that many ck cycles. With vco_scale_end, the
    oscillator is moved linearly from vco_scale to vco_scale_end over ramp_s once lock is flagged,
    as a die calibrated at one end of the supply and temperature range drifts to the other, and
    held shows whether lock and the phase error survived it."""
    if mult not in MULTIPLIERS:
        raise ModelError(f"mult {mult} is not one of {MULTIPLIERS}")
    if not with_logic(binary):
        raise ModelError(f"{binary} was built without the control logic, so it cannot run a cold start")
    drift = {}
    if vco_scale_end is not None:
        if not ramp_s or ramp_s <= 0:
            raise ModelError("a drift after lock needs a positive ramp_s")
        drift = {"vco_scale_end": f"{vco_scale_end:.9f}", "ramp_ns": f"{ramp_s * 1e9:.3f}"}
    result, seconds = run(binary, params, "cold_start", folder, mult=mult, stop_ns=f"{stop_s * 1e9:.3f}",
                          auto_recal=int(auto_recal), vco_scale=f"{vco_scale:.9f}", div_scale=f"{div_scale:.9f}",
                          osc_start=f"{osc_start:.6f}", **drift)
    figures = cold_start_figures(result)
    if drift:
        figures |= drift_figures(result)
    figures["cpu_seconds"] = seconds
    return figures


def slowest_start(locks):
    """The slowest of a sweep of cold starts, from their lock times keyed by (vco_scale, osc_start).

    Returns that lock time and its key. Of equal times the lowest key is taken, so the pick does not
    depend on the order in which the runs finished."""
    if not locks:
        raise ModelError("a sweep of cold starts holds no run")
    for key, value in locks.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ModelError(f"the cold start at {key} gave lock time {value!r}")
    key = min(locks, key=lambda key: (-locks[key], key))
    return locks[key], key


def drift_figures(result):
    """Whether lock held from the start of the drift to the end of the run."""
    if "ramp" not in result:
        raise ModelError("the drift after lock never started")
    states = result["states"]
    during = states["time"] >= result["ramp"]
    errors = phase_errors(result["ref"], result["fb"])
    last = errors[-LOCK_TAIL:]
    settled = bool(last.size == LOCK_TAIL and np.all(np.abs(last) <= LOCK_LIMIT))
    return {
        "held": int(bool(np.all(states["lock"][during] > 0)) and settled),
        "drift_drops": int(np.count_nonzero(np.diff(states["lock"][during]) < 0)),
        "drift_error_ps": float(np.nanmax(np.abs(errors[result["ref"] >= result["ramp"]]))) * 1e12,
        "coarse_end_v": float(result["coarse"][-1]),
    }


def cold_start_figures(result):
    """Lock and flag times of a cold start. The pumps may leave their compliance range while the loop
    pulls in from the arbitrary phase at which it closes, but never once lock is flagged."""
    require_no_errors(result, ("window", "clock", "edges"))
    if "enable" not in result:
        raise ModelError("the cold start wrote no enable")
    states = result["states"]
    if states["time"].size == 0:
        raise ModelError("the cold start recorded no state of the logic")
    start = result["enable"]
    raised = np.nonzero((states["lock"] > 0) & (states["time"] > start))[0]
    if raised.size == 0:
        raise ModelError("the lock flag never rose")
    flagged = float(states["time"][raised[0]])
    late = [moment for kind, moment in result["faults"] if kind == "compliance" and moment >= flagged]
    if late:
        raise ModelError(f"a control left the pump's compliance range {(late[0] - start) * 1e6:.3f} us after enable, "
                         "with lock flagged")
    # a drift after lock moves the error on purpose, so lock is judged before it starts
    errors = phase_errors(result["ref"], result["fb"])
    after = (result["ref"] > start) & (result["ref"] < result.get("ramp", np.inf))
    lock = lock_time(result["ref"][after], errors[after], start)
    return {
        "lock_us": lock * 1e6,
        "flag_us": (flagged - start) * 1e6,
        "flag_drops": int(np.count_nonzero(np.diff(states["lock"][raised[0]:]) < 0)),
        "band": int(states["band"][-1]),
        "trim": int(states["trim"][-1]),
        "state": int(states["state"][-1]),
        "status": int(states["status"][-1]),
        "coarse_v": float(result["coarse"][-1]),
        "compliance_errors": result["errors"]["compliance"],
    }


def phase_step(binary, params, band, trim, mult, coarse_v, fine_v, drift_s, step_s, edges=10, folder=None):
    """Phase errors (s) at the first reference edge and at each of the edges that follow it.

    The start matches the loop bench's ten-cycle transistor run: controls preset, the
    oscillator scaled to the free-running drift measured there with the pumps off, the
    feedback step_s ahead of the reference at the first edge and the pumps on 1 ns before it."""
    if mult not in MULTIPLIERS:
        raise ModelError(f"mult {mult} is not one of {MULTIPLIERS}")
    result, _ = run(binary, params, "phase_step", folder, band=band, trim=trim, mult=mult,
                    coarse0=f"{coarse_v:.6f}", fine0=f"{fine_v:.6f}", drift_ps=f"{drift_s * 1e12:.6f}",
                    step_ps=f"{step_s * 1e12:.6f}", edges=edges)
    return phase_step_errors(result, edges)


def phase_step_errors(result, edges):
    require_no_errors(result)
    if "mark" not in result:
        raise ModelError("the phase step marks no first edge")
    measured = result["ref"] >= result["mark"] - 1e-15
    errors = phase_errors(result["ref"][measured], result["fb"])
    if errors.size != edges + 1 or np.any(np.isnan(errors)):
        raise ModelError(f"the phase step gave {np.count_nonzero(~np.isnan(errors))} paired edges, {edges + 1} expected")
    return [float(error) for error in errors]
