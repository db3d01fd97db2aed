import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

CONFIG = "signoff/weiqpll.toml"
BASE = "build/signoff/weiqpll/report.json"
DOUBLED = "build/signoff/weiqpll-wire2x/report.json"
REMARKS = "doc/wire_load_remarks.txt"
# the remark under this key names the runs behind the two reports, below their table
RUNS = "runs"
OUTPUT = "doc/wire_load.rst"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORST = re.compile(rf"^(?P<value>{NUMBER})(?: (?P<unit>[^\s(]+))? \([^)]*\) at (?P<corner>[\w.-]+)(?:;.*)?$")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\w+), not measured: (?P<reason>.*)$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# agreement asked of the worst in an item and the same corner's value in values.csv, both printed to six digits
SAME = 2e-5


class ReportError(RuntimeError):
    pass


def load_rows(config, root="."):
    """Every [[spec]] row of the configuration and its includes, in order, each marked spec or project.
    Includes are read from the project's root, as signoff reads them."""
    config, root = pathlib.Path(config), pathlib.Path(root)
    rows = []
    corners = []

    def read(path, origin):
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ReportError(f"{path}: {error}") from None
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            read(root / name, "spec")
        corners.extend(corner["name"] for corner in data.get("corner", []))
        for row in data.get("spec", []):
            if "min" not in row and "max" not in row:
                raise ReportError(f"{path}: row {row.get('name')} has no limit")
            rows.append({**row, "origin": origin})

    read(config, "project")
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise ReportError(f"{config}: a row name is repeated")
    return rows, corners


def read_report(path):
    """The spec check of one signoff report, with each corner's value from the spec/values.csv beside it."""
    path = pathlib.Path(path)
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = list(spec.get("notes", []))
        name, verdict = report["name"], report["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: not a signoff report with a spec check ({type(error).__name__}: {error})") from None
    for item in items.values():
        if not isinstance(item.get("status"), str) or not isinstance(item.get("text"), str):
            raise ReportError(f"{path}: item {item['name']} has no status or text")
    return {"path": str(path), "name": name, "verdict": verdict, "version": report.get("version", ""),
            "items": items, "notes": notes, "values": read_values(path.parent / "spec" / "values.csv")}


def read_values(path):
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise ReportError(f"{path}: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise ReportError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise ReportError(f"{path}, line {number}: {len(line)} fields")
        row, corner, value = line[:3]
        try:
            value = float(value)
        except ValueError:
            raise ReportError(f"{path}, line {number}: {value!r} is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}, line {number}: {value} is not finite")
        if corner in values.setdefault(row, {}):
            raise ReportError(f"{path}, line {number}: {row} at {corner} is given twice")
        values[row][corner] = value
    return values


def margin(row, value):
    """Distance inside the limit, negative outside; the nearer limit for a row with both."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def outcome(row, report):
    """The row's standing in one report: its worst figure and corner, or why it has none."""
    name = row["name"]
    item = report["items"].get(name)
    if item is None:
        for note in report["notes"]:
            match = STRETCH_NOTE.match(note)
            if match and match.group("name") == name:
                return {"state": "not measured", "text": match.group("reason")}
        return {"state": "missing", "text": f"not in {report['path']}"}

    match = WORST.match(item["text"])
    if match is None:
        if item["status"] == "pass":
            raise ReportError(f"{report['path']}: {name} passed with no figure in {item['text']!r}")
        text = item["text"] + (f" (open: {item['pending']})" if item.get("pending") else "")
        return {"state": "not run", "text": text}

    value, corner = float(match.group("value")), match.group("corner")
    measured = report["values"].get(name, {})
    if corner not in measured:
        raise ReportError(f"{report['path']}: {name} is worst at {corner}, which values.csv does not give")
    if abs(measured[corner] - value) > SAME * max(abs(value), 1e-12):
        raise ReportError(f"{report['path']}: {name} is {value} at {corner} in the report "
                          f"and {measured[corner]} in values.csv")
    if item["status"] not in ("pass", "fail"):
        raise ReportError(f"{report['path']}: {name} has the unknown status {item['status']!r}")
    state = "met" if item["status"] == "pass" else "fails"
    if (margin(row, value) >= 0) != (state == "met"):
        raise ReportError(f"{report['path']}: {name} is {state} at {value}, against its limit")
    return {"state": state, "value": value, "corner": corner, "margin": margin(row, value),
            "corners": measured, "pending": item.get("pending")}


def read_remarks(path, names):
    remarks = {}
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(maxsplit=1)
        if len(words) < 2:
            raise ReportError(f"{path}, line {number}: a row name and a sentence are needed")
        if words[0] not in names and words[0] != RUNS:
            raise ReportError(f"{path}, line {number}: {words[0]} is not a row")
        if words[0] in remarks:
            raise ReportError(f"{path}, line {number}: {words[0]} has a remark already")
        remarks[words[0]] = words[1].strip()
    return remarks


def figure(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{figure(row['min'])} to {figure(row['max'])}{unit}"
    return f"≥ {figure(row['min'])}{unit}" if "min" in row else f"≤ {figure(row['max'])}{unit}"


def worst_text(result):
    if "value" in result:
        text = f"{figure(result['value'])} at {result['corner']}"
        return text if result["state"] == "met" else f"{text}, fails"
    return f"{result['state']}: {result['text']}"


def table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell if cell != '' else '–'}")
    return lines


def render(rows, corners, base, doubled, remarks, sources):
    results = [(row, outcome(row, base), outcome(row, doubled)) for row in rows]
    lines = [
        f".. generated by doc/wire_load.py from {sources}; edit the remarks file and rerun it",
        "",
        "Doubled wire load",
        "=================",
        "",
        "Every local net of the schematic carries the corner parameter ``cwire`` to ground. Here each row of the "
        "specification and of the project is judged twice, once with ``cwire`` as the limits file states it and once "
        "with it doubled at every corner, to show how much margin each row keeps for the wiring of a layout. "
        "The doubled run uses the configuration that ``signoff/wire2x.py`` writes under ``build/wire2x`` "
        "(``make wire-load``), with the same benches, rows and limits. The ``model`` and ``logic`` benches refit "
        "and run the model at the same wire load, and the other benches simulate the schematic.",
        "",
        f"This page is generated by ``doc/wire_load.py`` from {sources}.",
        "",
        "Runs",
        "----",
        "",
    ]
    lines += table(["Wire load", "Report", "Configuration", "Verdict"],
                   [[label, f"``{report['path']}``", f"``{report['name']}``", report["verdict"]]
                    for label, report in (("1×", base), ("2×", doubled))], [15, 45, 20, 20])
    if RUNS in remarks:
        lines += ["", remarks[RUNS]]
    lines += [
        "",
        "Margins",
        "-------",
        "",
        "The margin is the distance of the worst corner's figure inside the limit, in the row's unit, and is "
        "negative outside it. The last column is the 2× margin less the 1× one. Rows marked (project) are the "
        "project's own. A row with no figure gives the reason instead.",
        "",
    ]
    body = []
    for row, one, two in results:
        moved = figure(two["margin"] - one["margin"]) if "margin" in one and "margin" in two else ""
        label = f"``{row['name']}``" + (" (project)" if row["origin"] == "project" else "")
        if row.get("stretch"):
            label += " (stretch)"
        body.append([label, limit_text(row), f"``{row['figure']}``", worst_text(one), worst_text(two),
                     figure(one["margin"]) if "margin" in one else "",
                     figure(two["margin"]) if "margin" in two else "", moved])
    lines += table(["Row", "Limit", "Figure", "1×", "2×", "Margin 1×", "Margin 2×", "Moved"], body,
                   [16, 10, 16, 14, 14, 10, 10, 10])

    lines += ["", "Each corner", "-----------", "",
              "The figure of each row at each corner where it ran, at 1× and 2× wire load.", ""]
    body = []
    for row, one, two in results:
        if "corners" not in one and "corners" not in two:
            continue
        cells = [f"``{row['name']}``", row.get("unit", "")]
        for corner in corners:
            for result in (one, two):
                value = result.get("corners", {}).get(corner)
                cells.append(figure(value) if value is not None else "")
        body.append(cells)
    header = ["Row", "Unit"] + [f"{corner} {label}" for corner in corners for label in ("1×", "2×")]
    lines += table(header, body, [16, 6] + [78 // (2 * len(corners))] * (2 * len(corners)))

    if remarks:
        lines += ["", "Remarks", "-------", ""]
        for row, _, _ in results:
            if row["name"] in remarks:
                lines += [f"``{row['name']}``", f"   {remarks[row['name']]}", ""]
        lines.pop()
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="margins at 1x and 2x wire load, written as reStructuredText")
    parser.add_argument("base", nargs="?", default=BASE, help=f"the 1x report (default {BASE})")
    parser.add_argument("doubled", nargs="?", default=DOUBLED, help=f"the 2x report (default {DOUBLED})")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--remarks", default=REMARKS)
    parser.add_argument("--output", default=OUTPUT)
    arguments = parser.parse_args(argv)
    try:
        if pathlib.Path(arguments.base).resolve() == pathlib.Path(arguments.doubled).resolve():
            raise ReportError("the 1x and 2x reports are the same file")
        rows, corners = load_rows(arguments.config)
        base, doubled = read_report(arguments.base), read_report(arguments.doubled)
        remarks = read_remarks(arguments.remarks, {row["name"] for row in rows})
        sources = (f"``{arguments.base}``, ``{arguments.doubled}``, ``{arguments.config}`` "
                   f"and ``{arguments.remarks}``")
        text = render(rows, corners, base, doubled, remarks, sources)
    except ReportError as error:
        print(f"wire_load: {error}", file=sys.stderr)
        return 1
    pathlib.Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
