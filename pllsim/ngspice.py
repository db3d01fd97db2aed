import os
import pathlib
import re
import subprocess

import numpy as np


class SimulationError(RuntimeError):
    pass


# lines of an ngspice log that void a run, whatever its exit code; a singular matrix during gmin
# stepping is only a warning when the stepping then completes, so it is not among them
ABORT = re.compile(r"(?im)^.*(timestep too small|simulation\(s\) aborted|operating point could not|error on line|"
                   r"unable to find|unable to open|no such vector|could not find|unknown model type).*$")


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


def run(deck, folder, name, stop=None):
    """Run one batch deck. The deck writes its vectors with wrdata to NAME.dat.

    ngspice can abort a transient and still exit 0, so the log is searched for
    the abort messages and the data file must reach the stop time."""
    folder = pathlib.Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    data_path = folder / f"{name}.dat"
    data_path.unlink(missing_ok=True)
    deck_path.write_text(deck)
    # the run's own CPU time comes from wait4, so that runs in parallel threads each report their own
    try:
        with open(log_path, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdin=subprocess.DEVNULL,
                                       stdout=stream, stderr=subprocess.STDOUT, text=True)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise SimulationError(f"{name}: ngspice is not on the PATH") from None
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
    data["cpu_seconds"] = usage.ru_utime + usage.ru_stime
    return data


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
