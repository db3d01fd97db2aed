import argparse
import concurrent.futures
import csv
import os
import pathlib
import sys
import tomllib

import numpy as np

from pllsim import measure, oscillation, report

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/weiqpll.limits.toml"
CELLS = ("bias", "vco", "div2", "c2c", "tspc_dff")
PROCESSES = ("tt", "ss", "ff")
SUPPLIES = (0.665, 0.70, 0.735)
TEMPERATURES = (-40, 25, 125)
BANDS = (0, 8, 15)
COARSE = (0.2, 0.35, 0.5)
TARGETS = np.linspace(6.5e9, 8.0e9, 301)
COUNT_ERROR = 0.01
REACH = (0.2, 0.5)
COMPLIANCE = (0.15, 0.55)
COLUMNS = ("process", "vdd", "temperature", "band", "coarse", "frequency")


class TableError(ValueError):
    pass


def process_params(path=LIMITS):
    """Each process of the limits file with its corner's passive parameters."""
    corners = tomllib.loads(pathlib.Path(path).read_text())["corner"]
    return {corner["process"]: corner["params"] for corner in corners}


def includes(process, params, vdd, temperature, cells):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [
        f".include {pdk}/asap7/models/ngspice/7nm_{process.upper()}.pm",
        f".temp {temperature}",
        f".param vdd={vdd}",
        *(f".param {name}={params[name]}" for name in ("rscale", "cscale", "cwire")),
    ]
    lines += [f'.include "{pathlib.Path(cells) / cell}.sp"' for cell in CELLS]
    return "\n".join(lines)


def vmid(vdd):
    return vdd / 2


# measurement

def measure_grid(processes, cells, top, params, workers=2):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    jobs = []
    for process in processes:
        for vdd in SUPPLIES:
            for temperature in TEMPERATURES:
                folder = top / f"{process}_v{round(vdd * 1000)}_t{temperature}"
                folder.mkdir(parents=True, exist_ok=True)
                (folder / ".spiceinit").write_text(
                    f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
                header = includes(process, params[process], vdd, temperature, cells)
                jobs += [(process, vdd, temperature, band, coarse, folder, header)
                         for band in BANDS for coarse in COARSE]

    def one(job):
        process, vdd, temperature, band, coarse, folder, header = job
        result = oscillation.run_points([(band, coarse, vmid(vdd))], folder, header, vdd, workers=1)[0]
        return {"process": process, "vdd": vdd, "temperature": temperature, "band": band, "coarse": coarse,
                "frequency": result["frequency"]}

    # one pool over every condition, so that both workers stay busy
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


def write_table(rows, path):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def read_table(path):
    """Frequency table keyed by (process, vdd, temperature, band, coarse)."""
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
            raise TableError(f"{path}: the header is not {','.join(COLUMNS)}")
        table = {}
        for number, row in enumerate(reader, start=2):
            try:
                key = (row["process"], float(row["vdd"]), int(row["temperature"]), int(row["band"]),
                       float(row["coarse"]))
                frequency = float(row["frequency"])
            except (TypeError, ValueError):
                raise TableError(f"{path}, line {number}: unparsed row") from None
            if not np.isfinite(frequency) or frequency <= 0:
                raise TableError(f"{path}, line {number}: frequency is not a positive number")
            if key in table:
                raise TableError(f"{path}, line {number}: repeated point")
            table[key] = frequency
    if not table:
        raise TableError(f"{path}: no rows")
    return table


# band and coarse models

def curve(table, process, vdd, temperature):
    """Frequency of every band against coarse, fine at vmid, from the measured bands and coarse points.

    The period is taken as quadratic in the band code, because the bank adds capacitance in equal
    steps, and the frequency as quadratic in coarse."""
    try:
        grid = np.array([[table[(process, vdd, temperature, band, coarse)] for coarse in COARSE] for band in BANDS])
    except KeyError as missing:
        raise TableError(f"no frequency for {missing.args[0]}") from None
    codes = np.arange(16)
    periods = np.array([np.polyval(np.polyfit(BANDS, 1 / grid[:, column], 2), codes) for column in range(len(COARSE))])
    frequencies = 1 / periods.T
    coefficients = [np.polyfit(COARSE, row, 2) for row in frequencies]
    return [np.poly1d(row) for row in coefficients]


def coarse_for(band_curve, target, low=COMPLIANCE[0], high=COMPLIANCE[1]):
    """Coarse voltage at which the band reaches the target, within the pumps' compliance.

    Returns -inf or +inf when the band cannot reach the target there."""
    voltages = np.linspace(low, high, 401)
    frequencies = band_curve(voltages)
    measured = (voltages[1:] > REACH[0]) & (voltages[:-1] < REACH[1])
    if np.any(np.diff(frequencies)[measured] <= 0):
        raise measure.MeasureError("a band does not rise with coarse over the measured points")

    # the fit can turn over past the measured points, where the band only flattens, so it is held at its peak
    frequencies = np.maximum.accumulate(frequencies)
    if target < frequencies[0]:
        return -np.inf
    if target > frequencies[-1]:
        return np.inf
    return float(np.interp(target, frequencies, voltages))


def search(curves, target, level, error=COUNT_ERROR):
    """Every band that the search can end on at the target, each band's count being off by up to the error."""
    at_vmid = np.array([band_curve(level) for band_curve in curves])
    nearest = np.maximum(np.abs(at_vmid - target) - error * at_vmid, 0)
    farthest = np.abs(at_vmid - target) + error * at_vmid
    return [band for band in range(len(curves))
            if nearest[band] <= min(farthest[other] for other in range(len(curves)) if other != band)]


def hold_case(table, process, vdd, calibrate, operate, targets=TARGETS):
    """Coarse needed to lock at the calibration temperature and to hold lock at the operating one.

    Returns two (lowest, highest) pairs of coarse voltage, at calibration and in operation, over
    every target and every band that the search can choose."""
    start = curve(table, process, vdd, calibrate)
    end = curve(table, process, vdd, operate)
    locking, holding = [], []
    for target in targets:
        for band in search(start, target, vmid(vdd)):
            locking.append(coarse_for(start[band], target))
            holding.append(coarse_for(end[band], target))
    return (min(locking), max(locking)), (min(holding), max(holding))


def drift(table, process, vdd, band, reference=25):
    """Change of a band at vmid against the reference temperature, for each temperature."""
    level = vmid(vdd)
    centre = curve(table, process, vdd, reference)[band](level)
    return {temperature: curve(table, process, vdd, temperature)[band](level) / centre - 1
            for temperature in TEMPERATURES}


# report

def volts(value):
    if value == -np.inf:
        return f"below {COMPLIANCE[0]}"
    if value == np.inf:
        return f"above {COMPLIANCE[1]}"
    return f"{value:.3f}"


def analyse(table):
    processes = [process for process in PROCESSES if any(key[0] == process for key in table)]
    supplies = {process: sorted({key[1] for key in table if key[0] == process}) for process in processes}
    cold, hot = TEMPERATURES[0], TEMPERATURES[-1]
    figures = {}

    print("| process | supply (V) | band | at 25 C (GHz) | -40 C | 25 C | 125 C |")
    print("|---|---|---|---|---|---|---|")
    for process in processes:
        for vdd in supplies[process]:
            spans = []
            for band in BANDS:
                change = drift(table, process, vdd, band)
                centre = curve(table, process, vdd, 25)[band](vmid(vdd))
                spans.append((1 + change[hot]) / (1 + change[cold]) - 1)
                print(f"| {process} | {vdd:.3f} | {band} | {centre / 1e9:.3f} | "
                      + " | ".join(f"{100 * change[temperature]:+.1f}%" for temperature in TEMPERATURES) + " |")
            figures[f"span_{process}_{round(vdd * 1000)}_pct"] = 100 * max(spans, key=abs)
    print()

    # the pairs with 25 C catch a drift that does not grow steadily from one end to the other
    pairs = [(cold, hot), (hot, cold), (cold, 25), (25, cold), (hot, 25), (25, hot)]
    print("| process | supply (V) | at calibration | -40 to 125 C | 125 to -40 C | any pair with 25 C | "
          "within 0.2 to 0.5 V | within 0.15 to 0.55 V |")
    print("|---|---|---|---|---|---|---|---|")
    worst_low, worst_high = np.inf, -np.inf
    for process in processes:
        for vdd in supplies[process]:
            cases = [hold_case(table, process, vdd, calibrate, operate) for calibrate, operate in pairs]
            ranges = [case[0] for case in cases] + [case[1] for case in cases]
            low, high = min(span[0] for span in ranges), max(span[1] for span in ranges)
            worst_low, worst_high = min(worst_low, low), max(worst_high, high)
            locking = (min(case[0][0] for case in cases), max(case[0][1] for case in cases))
            middle = (min(case[1][0] for case in cases[2:]), max(case[1][1] for case in cases[2:]))
            columns = [f"{volts(span[0])} to {volts(span[1])}" for span in (locking, cases[0][1], cases[1][1], middle)]
            columns += ["yes" if REACH[0] <= low and high <= REACH[1] else "no",
                        "yes" if COMPLIANCE[0] <= low and high <= COMPLIANCE[1] else "no"]
            print(f"| {process} | {vdd:.3f} | " + " | ".join(columns) + " |")
    print()

    figures["coarse_low_v"] = worst_low
    figures["coarse_high_v"] = worst_high
    figures["holds_reach"] = int(REACH[0] <= worst_low and worst_high <= REACH[1])
    figures["holds_compliance"] = int(COMPLIANCE[0] <= worst_low and worst_high <= COMPLIANCE[1])
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--process", nargs="+", choices=PROCESSES, default=list(PROCESSES))
    parser.add_argument("--cells", type=pathlib.Path, default=ROOT / "analog",
                        help="folder holding the cells to simulate")
    parser.add_argument("--folder", type=pathlib.Path, default=ROOT / "build/vco_drift")
    parser.add_argument("--table", type=pathlib.Path, nargs="+",
                        help="analyse earlier frequency tables instead of simulating")
    arguments = parser.parse_args()

    if arguments.table:
        table = {}
        for path in arguments.table:
            part = read_table(path)
            if table.keys() & part.keys():
                raise TableError(f"{path} repeats points of an earlier table")
            table.update(part)
    else:
        arguments.folder.mkdir(parents=True, exist_ok=True)
        rows = measure_grid(arguments.process, arguments.cells.resolve(), arguments.folder.resolve(),
                            process_params())
        path = arguments.folder / "frequencies.csv"
        write_table(rows, path)
        print(f"frequency table: {path}", file=sys.stderr)
        table = read_table(path)

    figures = analyse(table)
    figures["cpu_seconds"] = report.cpu_seconds()
    report.emit(figures)


if __name__ == "__main__":
    try:
        report.run(main, "vco drift")
    except (TableError, OSError) as error:
        print(f"vco drift failed: {error}", file=sys.stderr)
        sys.exit(1)
