import json
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
LOGIC = ROOT / "logic"
RESET_BENCH = LOGIC / "tb/reset_tb.sv"
TOP = "weiqpll_ctrl"

UNKNOWNS = re.compile(r"^reset_unknowns = (\d+)$", re.MULTILINE)


class LogicError(RuntimeError):
    pass


def rtl_sources():
    sources = sorted(LOGIC.glob("*.sv"))
    if not any(path.stem == TOP for path in sources):
        raise LogicError(f"{LOGIC / (TOP + '.sv')} is missing")
    return sources


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def run(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / log_name).write_text(" ".join(map(str, command)) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-10:])
        raise LogicError(f"{pathlib.Path(command[0]).name} exited with {result.returncode}, see "
                         f"{folder / log_name}\n{tail}")
    return result.stdout


def reset_test(folder, sources=None):
    """Number of output bits of the control logic that are X or Z in and after reset, from Icarus."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = rtl_sources() if sources is None else [pathlib.Path(path).resolve() for path in sources]
    image = folder / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    run([tool("iverilog"), "-g2012", "-o", str(image), *map(str, sources), str(RESET_BENCH)], folder,
        "reset_compile.log")
    output = run([tool("vvp"), "-n", str(image)], folder, "reset_run.log")
    found = UNKNOWNS.findall(output)
    if len(found) != 1:
        raise LogicError(f"the reset test printed {len(found)} reset_unknowns lines, see {folder / 'reset_run.log'}")
    return int(found[0])


def synth_check(folder, sources=None, top=TOP):
    """Generic yosys synthesis of the logic: cell, flop and latch counts of the flat netlist."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = rtl_sources() if sources is None else [pathlib.Path(path).resolve() for path in sources]
    report = folder / "synth_stat.json"
    report.unlink(missing_ok=True)
    script = (f"read_slang {' '.join(str(path) for path in sources)} --top {top}; "
              f"synth -flatten -top {top}; tee -q -o {report} stat -json")
    run([tool("yosys"), "-q", "-p", script], folder, "synth.log")
    try:
        modules = json.loads(report.read_text())["modules"]
        cells = modules[f"\\{top}"]["num_cells_by_type"]
    except (OSError, ValueError, KeyError) as error:
        raise LogicError(f"unreadable yosys statistics in {report}: {error}") from None
    latches = sum(count for kind, count in cells.items()
                  if "LATCH" in kind.upper() or kind.startswith(("$_SR_", "$sr")))
    flops = sum(count for kind, count in cells.items() if "DFF" in kind.upper())
    return {"cells": sum(cells.values()), "flops": flops, "latches": latches}
