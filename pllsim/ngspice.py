import os
import pathlib
import re
import signal
import subprocess
import threading
import time

import numpy as np


class SimulationError(RuntimeError):
    """A run that failed; cpu_seconds is the CPU time the failed run took, 0 where no run was made."""

    cpu_seconds = 0.0


class Cancelled(SimulationError):
    """A run stopped by its caller, with the CPU seconds it had taken."""

    def __init__(self, message, cpu_seconds):
        super().__init__(message)
        self.cpu_seconds = cpu_seconds


# lines of an ngspice log that void a run, whatever its exit code; a singular matrix during gmin
# stepping is only a warning when the stepping then completes, so it is not among them
ABORT = re.compile(r"(?im)^.*(timestep too small|simulation\(s\) aborted|operating point could not|error on line|"
                   r"unable to find|unable to open|no such vector|could not find|unknown model type).*$")


# (name, CPU seconds) of every run that has ended, cancelled or failed ones too, so that a bench can add up a stage's
# runs by their names
_ledger = []
_ledger_lock = threading.Lock()


def _book(name, usage):
    with _ledger_lock:
        _ledger.append((name, usage.ru_utime + usage.ru_stime))


def runs():
    """(name, CPU seconds) of every ended run of this process, in the order they ended."""
    with _ledger_lock:
        return list(_ledger)


def spent(prefix=""):
    """CPU seconds of the ended runs of this process whose names start with prefix."""
    with _ledger_lock:
        return sum(seconds for name, seconds in _ledger if name.startswith(prefix))


def corner_includes():
    """The corner's models, parameters and the listed cells, as signoff hands them to a command bench."""
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path or not pathlib.Path(path).is_file():
            raise SimulationError(f"{variable} is not set to a file; run the bench through signoff")
        lines.append(f'.include "{path}"')
    return "\n".join(lines)


def work_folder():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/bench"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def corner_param(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        if default is None:
            raise SimulationError(f"corner parameter {name} is not set")
        return default
    return value


def run(deck, folder, name, stop=None, watch=None, poll=0.5, cancel=None):
    """Run one batch deck. The deck writes its vectors with wrdata to NAME.dat.

    ngspice can abort a transient and still exit 0, so the log is searched for
    the abort messages and the data file must reach the stop time. watch, if
    given, is called in order with the data of each checkpoint that a control
    block of checkpoint_block writes, while the run goes on. Setting the event cancel
    kills the run, which then raises Cancelled."""
    folder = pathlib.Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    data_path = folder / f"{name}.dat"
    data_path.unlink(missing_ok=True)
    for stale in folder.glob(f"{name}_[0-9][0-9].*"):
        stale.unlink()
    deck_path.write_text(deck)
    # the run's own CPU time comes from wait4, so that runs in parallel threads each report their own
    try:
        with open(log_path, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdin=subprocess.DEVNULL,
                                       stdout=stream, stderr=subprocess.STDOUT, text=True)
            try:
                status, usage = _wait(process, folder, name, watch, poll, cancel)
            except Cancelled as stopped:
                with _ledger_lock:
                    _ledger.append((name, stopped.cpu_seconds))
                raise
            except BaseException:
                # a watch can fail after the run has ended and been reaped
                if process.returncode is None:
                    _book(name, _kill(process))
                raise
            _book(name, usage)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise SimulationError(f"{name}: ngspice is not on the PATH") from None
    spent = usage.ru_utime + usage.ru_stime
    try:
        text = log_path.read_text(errors="replace")
        bad = ABORT.search(text)
        if process.returncode != 0 or bad:
            reason = bad.group(0).strip() if bad else f"exit code {process.returncode}"
            raise SimulationError(f"{name}: {reason} (see {log_path})")
        if not data_path.is_file():
            raise SimulationError(f"{name}: ngspice wrote no {data_path.name} (see {log_path})")
        data = read_wrdata(data_path)
        if stop is not None and "time" not in data:
            raise SimulationError(f"{name}: {data_path.name} has no time column to check the stop time against")
        if stop is not None and data["time"][-1] < stop * (1 - 1e-6):
            raise SimulationError(f"{name}: the transient stopped at {data['time'][-1]:.4g} s, before {stop:.4g} s")
    except SimulationError as error:
        # a run that is retried still counts its CPU time
        error.cpu_seconds = spent
        raise
    data["cpu_seconds"] = spent
    return data


def _wait(process, folder, name, watch, poll, cancel):
    if watch is None and cancel is None:
        _, status, usage = os.wait4(process.pid, 0)
        return status, usage
    seen = 0
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
        if pid == 0 and cancel is not None and cancel.is_set():
            usage = _kill(process)
            raise Cancelled(f"{name}: cancelled", usage.ru_utime + usage.ru_stime)
        # a checkpoint's data are whole once its marker exists, and each is read, even after the run has ended
        while watch is not None and (folder / f"{name}_{seen:02d}.done").is_file():
            watch(read_wrdata(folder / f"{name}_{seen:02d}.dat"))
            seen += 1
        if pid:
            return status, usage
        time.sleep(poll)


def _kill(process):
    """Kill and reap an unreaped run; returns its resource usage.

    Popen.kill polls first and can reap the run itself, after which wait4 finds no child, so the
    signal goes to the pid directly, which stays reserved until wait4 reaps it."""
    try:
        os.kill(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return usage


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or not lines[0].strip():
        raise SimulationError(f"{path} is empty")
    names = lines[0].split()
    if any(_is_number(name) for name in names):
        raise SimulationError(f"{path}: the first line holds numbers, not vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{path}, line {number}: unparsed value in {line.strip()!r}") from None
        if len(row) != len(names):
            raise SimulationError(f"{path}, line {number}: {len(row)} values under {len(names)} names")
        rows.append(row)
    if len(rows) < 2:
        raise SimulationError(f"{path}: fewer than two rows of data")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path}: a value is not finite")

    result = {}
    for index, name in enumerate(names):
        key = name.lower()
        match = re.fullmatch(r"v\((.*)\)", key)
        key = match.group(1) if match else key
        key = re.sub(r"^(.*)#branch$", r"i(\1)", key)
        if key in result:
            raise SimulationError(f"{path}: two columns are both read as {key}")
        result[key] = values[:, index]
    return result


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def control_block(analysis, vectors, name):
    """A .control block that runs one analysis and writes the vectors to NAME.dat."""
    if isinstance(vectors, str):
        vectors = vectors.split()
    return "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"save {' '.join(vectors)}",
        analysis,
        f"wrdata {name}.dat {' '.join(vectors)}",
        ".endc",
    ])


def checkpoint_block(analysis, vectors, name, checks, watched):
    """A .control block like control_block's that also halts at each time of checks, writes the watched vectors
    to NAME_KK.dat and then the marker NAME_KK.done, and goes on. run's watch reads them as the run goes."""
    if isinstance(vectors, str):
        vectors = vectors.split()
    if isinstance(watched, str):
        watched = watched.split()
    if not set(watched) <= set(vectors):
        raise SimulationError(f"{name}: a watched vector is not among the saved ones")
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", f"save {' '.join(vectors)}"]
    checks = sorted(checks)
    if len(checks) > 100:
        raise SimulationError(f"{name}: more than 100 checkpoints")
    for index, moment in enumerate(checks):
        lines += [f"stop when time > {moment:.6e}", analysis if index == 0 else "resume",
                  f"wrdata {name}_{index:02d}.dat {' '.join(watched)}", f"shell touch {name}_{index:02d}.done",
                  "delete all"]
    lines += ["resume" if checks else analysis, f"wrdata {name}.dat {' '.join(vectors)}", ".endc"]
    return "\n".join(lines)
