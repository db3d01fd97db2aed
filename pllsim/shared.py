import contextlib
import ctypes
import ctypes.util
import os
import pathlib
import re
import threading
import time as clock

import numpy as np

from pllsim.ngspice import ABORT, SimulationError



class _Vector(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# the library holds one circuit for the whole process, so runs take turns
_turn = threading.Lock()
_library = None
_lines = []
_exited = []
# the library calls back into these for as long as it is loaded, so they must outlive every run
_callbacks = (
    _PRINT(lambda text, ident, user: _lines.append(text.decode(errors="replace")) or 0),
    _PRINT(lambda text, ident, user: 0),
    _EXIT(lambda status, unload, quit, ident, user: _exited.append(status) or 0),
    _RUNNING(lambda running, ident, user: 0),
)


def _load():
    global _library
    if _library is None:
        name = ctypes.util.find_library("ngspice") or "libngspice.so"
        try:
            library = ctypes.CDLL(name)
        except OSError as error:
            raise SimulationError(f"the ngspice shared library does not load: {error}") from None
        library.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        printed, status, exited, running = _callbacks
        if library.ngSpice_Init(printed, status, exited, None, None, running, None) != 0:
            raise SimulationError("the ngspice shared library did not start")
        _library = library
    return _library


def _command(library, text):
    if _exited:
        raise SimulationError(f"the ngspice library has exited with status {_exited[0]}")
    library.ngSpice_Command(text.encode())


def _init_lines():
    """The lines of the .spiceinit that the ngspice program would read; the library reads none."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    path = pathlib.Path(folder) / ".spiceinit" if folder else pathlib.Path(".spiceinit")
    if not path.is_file():
        return []
    return [line.strip() for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("*")]


def _vector(library, name):
    pointer = library.ngGet_Vec_Info(name.encode())
    if not pointer:
        raise SimulationError(f"no such vector {name}")
    vector = pointer.contents
    if not vector.v_realdata or vector.v_length < 2:
        raise SimulationError(f"vector {name} holds fewer than two real values")
    return np.ctypeslib.as_array(vector.v_realdata, shape=(vector.v_length,)).copy()


def run_until(circuit, folder, name, analysis, stop, vectors, checks, done):
    """Run one transient of circuit (a deck with no .control block) and stop it once done(data) is true.

    analysis is the tran line, ending at stop. done is asked at each time of checks, and at stop.
    Returns the vectors (node names, and time) up to where the run ended, with ended_early and
    cpu_seconds. A run that aborts, or halts short of a check, raises SimulationError."""
    folder = pathlib.Path(folder)
    (folder / f"{name}.sp").write_text(circuit)
    if re.search(r"(?im)^\s*\.control", circuit):
        raise SimulationError(f"{name}: the circuit holds a .control block; commands are sent by run_until")
    lines = [line for line in circuit.splitlines() if line.strip()]
    if not lines or not re.match(r"(?i)^\s*\.end\s*$", lines[-1]):
        raise SimulationError(f"{name}: the circuit does not end with .end")
    times = sorted(moment for moment in checks if 0 < moment < stop) + [stop]
    with _turn:
        library = _load()
        _lines.clear()
        begin = clock.thread_time()
        try:
            for line in _init_lines():
                _command(library, line)
            circuit_lines = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
            library.ngSpice_Circ(circuit_lines)
            _fail_on_output(name, folder)
            _command(library, "save " + " ".join(vectors))
            data, ended_early = None, False
            for index, moment in enumerate(times):
                _command(library, "delete all")
                if moment < stop:
                    _command(library, f"stop when time > {moment:.6e}")
                _command(library, analysis if index == 0 else "resume")
                _fail_on_output(name, folder)
                data = {"time": _vector(library, "time")}
                if data["time"][-1] < moment * (1 - 1e-9):
                    raise SimulationError(f"{name}: the transient halted at {data['time'][-1]:.4g} s, before {moment:.4g} s")
                for vector in vectors:
                    node = re.fullmatch(r"(?i)v\((.*)\)", vector)
                    key = (node.group(1) if node else vector).lower()
                    data[key] = _vector(library, key)
                if not all(np.all(np.isfinite(values)) for values in data.values()):
                    raise SimulationError(f"{name}: a value is not finite")
                if moment < stop and done(data):
                    ended_early = True
                    break
        finally:
            # a circuit left loaded would be the next run's
            with contextlib.suppress(SimulationError):
                _command(library, "delete all")
                _command(library, "remcirc")
            (folder / f"{name}.log").write_text("\n".join(_lines) + "\n")
        data["ended_early"] = ended_early
        data["cpu_seconds"] = clock.thread_time() - begin
        return data


def _fail_on_output(name, folder):
    if _exited:
        raise SimulationError(f"{name}: the ngspice library exited with status {_exited[0]} (see {folder / name}.log)")
    bad = ABORT.search("\n".join(_lines))
    if bad:
        raise SimulationError(f"{name}: {bad.group(0).strip()} (see {folder / name}.log)")

