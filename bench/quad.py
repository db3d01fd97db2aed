import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import threading

import numpy as np

from pllsim import division, fit, measure, ngspice, report

ROOT = pathlib.Path(__file__).resolve().parents[1]
FREQUENCIES_GHZ = (6.5, 7.25, 8.0)
FIN_PITCH_UM = 0.0705
VMID = 0.35
COARSE_POINTS = (0.25, 0.45)
COARSE_LIMITS = (0.2, 0.5)
SEARCH_TRIM = 8
WORKERS = 4

STEP = "2p"
FINE_STEP = "1p"
FINEST_STEP = "0.5p"

# recording from cold, settled within about 1.3 ns
# a probe that only steers the search reads the clock from 1.3 ns, about 0.1% high
RECORD_STOP = 3.0e-9
RECORD_FROM = 1.8e-9
PROBE_STOP = 2.2e-9
PROBE_FROM = 1.3e-9
RETUNE_RUNS = 6
BISECT_RUNS = 10
CLOCK_TOLERANCE = 0.005

# replay source, the recorded voltage plus SOURCE_OHMS times the recorded load current
SOURCE_OHMS = 200.0
SAMPLES = 48
HARMONICS = 16
KICK = 0.002

# the replay starts cold and is measured over the last 16 clock cycles, one prescaler count
SETTLE = 5.0e-9
MEASURED_CYCLES = 16

# a deck that finds no operating point from the settled bias cell either starts without one, this much early,
# so that the divider's tails (50 kohm and 30 fF) and the converters settle before the saved run
UIC_LEAD = 5e-9

# a deck whose operating point fails starts from its seed's bias cell, settled alone
# ipump is not held, as its servo takes tens of ns and only the pumps see it
BIAS_SETTLE = 40e-9
BIAS_STEP = "10p"
BIAS_CHECK = 5e-9
BIAS_DRIFT = 2e-4
BIAS_OUTPUTS = ("vbn", "vbp", "vmid", "vtail", "ipump")
BIAS_HELD = ("vbn", "vbp", "vtail", "xbias.cn", "xbias.cp")

# the whole path starts cold with the oscillator, which settles more slowly than the replay
CHECK_SEEDS = (0, 1)
CHECK_SETTLE = 12.0e-9

OUTPUTS = ("clk0", "clk90", "clk180", "clk270")
PAIRS = tuple(zip(OUTPUTS, OUTPUTS[1:] + OUTPUTS[:1]))
PHASE_NETS = ("ck", "ckb", *OUTPUTS)

# a division is accepted only within these bounds over the measured cycles
PERIOD_TOLERANCE = 0.02
PHASE_SPREAD_DEG = 5.0

# mismatch blocks, by the top cell that holds them
BLOCKS = ("bias", "vco", "div2", "c2c", "drv", "load")
BLOCK_OF = {"bias": "bias", "vco": "vco", "div2": "div2", "c2c": "c2c", "drv": "drv",
            "fbdiv": "load", "pre": "load", "phase_load": "load"}
# blocks of the loop that the phases do not pass through
DROPPED = {"pfd", "cp_prop", "cp_int", "lpf"}
SOURCES = ("fbdiv", "pre", "weiqpll")
# only the input devices of these see a phase, so the rest of them is left out
INPUT_ONLY = {"fbdiv", "pre"}

# the divider's tails return through a probe in the replay deck
TAIL_PORT = "tailreturn"
TAIL_NET = "divtail"
TAIL_PROBE = "i(vprobetail)"

UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def workers():
    """WORKERS, or fewer when the process may use fewer processors (taskset)."""
    return max(1, min(WORKERS, len(os.sched_getaffinity(0))))


def parse_seeds(text, seeds):
    """Seeds from a comma list of seeds and ranges such as QUAD_SEEDS=3,20-39; empty or None means seeds 0 to
    seeds - 1. A listed seed may lie beyond them, which a run for debugging only may use."""
    if not text or not text.strip():
        return list(range(seeds))
    chosen = set()
    for item in (item.strip() for item in text.split(",")):
        if not item:
            continue
        match = re.fullmatch(r"(\d+)(?:\s*-\s*(\d+))?", item)
        if not match:
            raise measure.MeasureError(f"QUAD_SEEDS {text!r} is not a comma list of seeds and ranges")
        first = int(match.group(1))
        last = int(match.group(2)) if match.group(2) is not None else first
        if last < first:
            raise measure.MeasureError(f"QUAD_SEEDS {text!r} holds the empty range {item}")
        chosen.update(range(first, last + 1))
    if not chosen:
        raise measure.MeasureError(f"QUAD_SEEDS {text!r} names no seed")
    return sorted(chosen)


def parse_frequencies(text):
    """Frequencies from a comma list such as QUAD_GHZ, each one of FREQUENCIES_GHZ; empty or None means all."""
    if not text or not text.strip():
        return list(FREQUENCIES_GHZ)
    chosen = []
    for item in text.split(","):
        try:
            ghz = float(item)
        except ValueError:
            raise measure.MeasureError(f"QUAD_GHZ {text!r} is not a comma list of frequencies") from None
        if ghz not in FREQUENCIES_GHZ:
            raise measure.MeasureError(f"QUAD_GHZ names {ghz} GHz; the bench runs {FREQUENCIES_GHZ}")
        chosen.append(ghz)
    return [ghz for ghz in FREQUENCIES_GHZ if ghz in chosen]


def log(text):
    print(text, file=sys.stderr, flush=True)


# netlist

def read_subckts(text):
    """Subcircuit bodies by lower-case name, with comments dropped and continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = line.split("$")[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise ngspice.SimulationError("a netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    cells, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            cells[current] = {"ports": words[2:], "body": []}
        elif head == ".ends":
            current = None
        elif current is not None:
            cells[current]["body"].append(line)
    return cells


def value(text):
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.lower())
    if not match:
        raise ngspice.SimulationError(f"cannot read the value {text!r}")
    return float(match.group(1)) * UNIT.get(match.group(2), 1.0)


def device_size(words):
    """Fins and gate length in um of a BSIM-CMG instance line."""
    settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
    if "nfin" not in settings or "l" not in settings:
        raise ngspice.SimulationError(f"{words[0]} states no nfin or l")
    return int(settings["nfin"]), value(settings["l"]) * 1e6


def sigma_volts(avt_mv_um, fins, length_um):
    return avt_mv_um / math.sqrt(fins * FIN_PITCH_UM * length_um) * 1e-3


def parse_blocks(text):
    """Block names from a comma list such as QUAD_BLOCKS; empty or None means every block."""
    if not text or not text.strip():
        return set(BLOCKS)
    names = {name.strip().lower() for name in text.split(",") if name.strip()}
    unknown = names - set(BLOCKS)
    if unknown:
        raise measure.MeasureError(f"unknown mismatch blocks {sorted(unknown)}; the blocks are {', '.join(BLOCKS)}")
    return names


class Mismatch:
    """Copies of every subcircuit under the top instances, one for each placed instance, each transistor
    with its own delvtrand. Draws are taken in a fixed order and a block left out keeps zero, so one block's
    draws do not depend on the others. A rng of None gives the copies without mismatch."""

    def __init__(self, cells, avt_mv_um, rng, blocks=BLOCKS):
        self.cells, self.avt, self.rng, self.blocks = cells, avt_mv_um, rng, set(blocks)
        self.copies = {}
        self.draws = []

    def place(self, cell, path, block=None):
        if cell not in self.cells:
            raise ngspice.SimulationError(f"no subcircuit {cell} for {path}")
        block = block or BLOCK_OF.get(cell)
        if block is None:
            raise ngspice.SimulationError(f"{cell} at {path} belongs to no mismatch block")
        name = f"{cell}_{path.replace('.', '_')}"
        body = []
        for line in self.cells[cell]["body"]:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "n":
                fins, length = device_size(words)
                sigma = sigma_volts(self.avt, fins, length)
                shift = float(self.rng.normal(0.0, sigma)) if self.rng is not None else 0.0
                if block not in self.blocks:
                    shift = 0.0
                self.draws.append({"path": f"{path}.{words[0].lower()}", "block": block, "sigma": sigma,
                                   "delvtrand": shift})
                line = f"{line} delvtrand={shift:.6e}"
            elif kind == "x":
                child = words[-1].lower()
                words[-1] = self.place(child, f"{path}.{words[0].lower()}", block)
                line = " ".join(words)
            body.append(line)
        self.copies[name] = {"ports": self.cells[cell]["ports"], "body": body}
        return name

    def input_stage(self, name, nets, driven):
        """A copy of only the transistors of copy name whose gates see a driven net, with the wire load
        of their outputs. nets maps the copy's ports to the nets of its instance."""
        ports = self.copies[name]["ports"]
        if len(ports) != len(nets):
            raise ngspice.SimulationError(f"{name} has {len(ports)} ports and its instance {len(nets)} nets")
        inputs = {port.lower() for port, net in zip(ports, nets) if net.lower() in driven}
        kept, outputs = [], set()
        for line in self.copies[name]["body"]:
            words = line.split()
            if words[0][0].lower() == "n" and words[2].lower() in inputs:
                kept.append(line)
                outputs.add(words[1].lower())
        if not kept:
            raise ngspice.SimulationError(f"{name} has no transistor on {sorted(driven)}")
        for line in self.copies[name]["body"]:
            words = line.split()
            if words[0][0].lower() == "c" and words[1].lower() in outputs and "cwire" in line.lower():
                kept.append(line)
        used = {word.lower() for line in kept for word in line.split()[1:5]}
        pairs = [(port, net) for port, net in zip(ports, nets) if port.lower() in used]
        stage = f"{name}_in_{'_'.join(sorted(net.lower() for net in driven & {net.lower() for net in nets}))}"
        self.copies[stage] = {"ports": [port for port, _ in pairs], "body": kept}
        return stage, [net for _, net in pairs]

    def tail_return(self, name):
        """A copy of copy name whose tail transistors return to vss through an extra last port, so that a probe
        in series with it reads the tail current. A tail transistor has its source on vss and its gate on the
        port vtail or on a net that a resistor joins to it."""
        ports = [port.lower() for port in self.copies[name]["ports"]]
        if "vtail" not in ports or "vss" not in ports:
            raise ngspice.SimulationError(f"{name} has no vtail and vss ports to find its tails by")
        gates = {"vtail"}
        for line in self.copies[name]["body"]:
            words = line.lower().split()
            if words[0][0] == "r" and "vtail" in words[1:3]:
                gates.update(words[1:3])
        body, found = [], 0
        for line in self.copies[name]["body"]:
            words = line.split()
            if words[0][0].lower() == "n" and words[2].lower() in gates and words[3].lower() == "vss":
                words[3] = TAIL_PORT
                line = " ".join(words)
                found += 1
            body.append(line)
        if not found:
            raise ngspice.SimulationError(f"{name} has no tail transistor on vtail")
        probed = f"{name}_tail"
        self.copies[probed] = {"ports": [*self.copies[name]["ports"], TAIL_PORT], "body": body}
        return probed

    def text(self, names):
        """The copies that the named subcircuits need, children first."""
        wanted, order = set(), []

        def visit(name):
            if name in wanted:
                return
            wanted.add(name)
            for line in self.copies[name]["body"]:
                words = line.split()
                if words[0][0].lower() == "x":
                    visit(words[-1])
            order.append(name)

        for name in names:
            visit(name)
        return "\n".join(f".subckt {name} {' '.join(self.copies[name]['ports'])}\n"
                         + "\n".join(self.copies[name]["body"]) + f"\n.ends {name}" for name in order)


def top_instances(cells):
    """The instances of weiqpll that carry or load the phases, as word lists."""
    return [line.split() for line in cells["weiqpll"]["body"]
            if line[0].lower() == "x" and line.split()[-1].lower() not in DROPPED]


class Path:
    """One seed's mismatched path (None for no mismatch): copies, and the instance lines of the recording
    and of the replay decks."""

    def __init__(self, cells, avt_mv_um, seed, blocks=BLOCKS):
        rng = np.random.default_rng(seed) if seed is not None else None
        self.seed = seed
        self.mismatch = Mismatch(cells, avt_mv_um, rng, blocks)
        self.placed = []
        for words in top_instances(cells):
            self.placed.append((words, self.mismatch.place(words[-1].lower(), words[0].lower())))

    def instances(self, wanted, driven, tail=False):
        """Instance lines of the wanted top cells, the input-only ones cut to the devices on driven nets. With
        tail set, the divider's tails return to vss through the net TAIL_NET."""
        lines, names = [], []
        for words, name in self.placed:
            cell = words[-1].lower()
            if cell not in wanted:
                continue
            nets = words[1:-1]
            if cell in INPUT_ONLY:
                if not driven & {net.lower() for net in nets}:
                    continue
                name, nets = self.mismatch.input_stage(name, nets, driven)
            if tail and cell == "div2":
                name, nets = self.mismatch.tail_return(name), [*nets, TAIL_NET]
            lines.append(" ".join([words[0], *nets, name]))
            names.append(name)
        return self.mismatch.text(names), lines

    def recording(self):
        return self.instances({"bias", "vco", "div2", "pre"}, {"ck", "ckb"})

    def replay(self):
        return self.instances({"bias", "div2", "c2c", "drv", "fbdiv", "pre", "phase_load"}, set(PHASE_NETS), True)

    def whole(self):
        return self.instances({"bias", "vco", "div2", "c2c", "drv", "fbdiv", "pre", "phase_load"}, set(PHASE_NETS))


def all_cells():
    cells = {}
    for name in SOURCES:
        cells.update(read_subckts((ROOT / "analog" / f"{name}.sp").read_text()))
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not pathlib.Path(netlist).is_file():
        raise ngspice.SimulationError("SIGNOFF_NETLIST is not set to a file; run the bench through signoff")
    cells.update(read_subckts(pathlib.Path(netlist).read_text()))
    return cells


# decks

def static_source(name, node, level):
    return [f"V{name} {node}src 0 {level}", f"R{name} {node}src {node} {{1k*rscale}}"]


def code_sources(prefix, code, vdd):
    lines = []
    for bit in range(4):
        lines += static_source(f"{prefix}{bit}", f"{prefix}{bit}", vdd if (code >> bit) & 1 else 0)
    return lines


def transient(name, stop, vectors):
    return ngspice.control_block(f"tran {STEP} {stop:g} 0 {STEP}", vectors, name)


RECORD_PROBES = ["v(ck)", "v(ckb)", "i(vprobeck)", "i(vprobeckb)"]


def controls(title, copies, vdd, band, coarse, trim):
    """Title, corner, cells, supplies and the oscillator's and divider's control sources of a deck."""
    return [
        title,
        ngspice.corner_includes(),
        copies,
        "Vground vss 0 0",
        f"Vsupply vdd 0 {vdd}",
        *static_source("en", "en", vdd),
        f"Vcoarse coarsesrc 0 {coarse:.6f}",
        "Rcoarse coarsesrc coarse {1k*rscale}",
        f"Vfine finesrc 0 {VMID}",
        "Rfine finesrc fine {1k*rscale}",
        *code_sources("band", band, vdd),
        *code_sources("trim", trim, vdd),
    ]


def recording_deck(name, vdd, path, band, coarse, trim, stop=RECORD_STOP):
    """The oscillator with the bias cell and its real loads on ck and ckb: the divider at the trim and the
    prescaler's input stage. Zero-volt probes between the ring and its loads read the load current."""
    copies, instances = path.recording()
    lines = controls(f"* quadrature recording, seed {path.seed}, band {band} coarse {coarse:.4f} trim {trim}",
                     copies, vdd, band, coarse, trim)
    for words in (line.split() for line in instances):
        if words[-1].startswith("vco_"):
            words = [("ckring" if net == "ck" else "ckbring" if net == "ckb" else net) for net in words]
        lines.append(" ".join(words))
    lines += [
        "Vprobeck ckring ck 0",
        "Vprobeckb ckbring ckb 0",
        "Cw_ckload ck vss {cwire}",
        "Cw_ckbload ckb vss {cwire}",
        f".ic v(xosc.p0)=0 v(xosc.n0)={vdd} v(i)={vdd - 0.1} v(ib)={vdd - 0.25}",
        ".options method=trap",
        transient(name, stop, RECORD_PROBES),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def whole_deck(name, vdd, path, band, coarse, trim, stop, hint=True, level=None):
    """The transistor oscillator straight into the same path as the replay, from a cold start."""
    copies, instances = path.whole()
    lines = controls(f"* quadrature whole path, seed {path.seed}, band {band} coarse {coarse:.4f} trim {trim}",
                     copies, vdd, band, coarse, trim) + [
        *instances,
        *[f"Clane{output[3:]} {output} vss 20f" for output in OUTPUTS],
        kick(level) if level is not None else "",
        converter_nodeset(vdd) if hint else "",
        ".options method=trap",
    ]
    if level is None:
        lines.append(operating_point(name))
    else:
        lines += [f".ic v(xosc.p0)=0 v(xosc.n0)={vdd}", transient(name, stop, PATH_PROBES)]
    return "\n".join(lines + [".end"]) + "\n"


def harmonic_sources(wave, frequency, rscale):
    """The recorded period as its first HARMONICS harmonics, sine sources in series from NET src to ground.
    Sine sources set no breakpoints, which a PWL source sets at every sample."""
    ohms = SOURCE_OHMS * rscale
    lines = []
    for net in ("ck", "ckb"):
        levels = wave[net] + ohms * wave[f"i_{net}"]
        spectrum = np.fft.rfft(levels) / levels.size
        top = f"{net}src"
        for order in range(1, HARMONICS + 1):
            bottom = f"{net}h{order}" if order < HARMONICS else "0"
            offset = spectrum[0].real if order == 1 else 0.0
            amplitude = 2 * abs(spectrum[order])
            phase = np.degrees(np.angle(spectrum[order])) + 90
            lines.append(f"V{net}{order} {top} {bottom} sin({offset:.6f} {amplitude:.6f} {order * frequency:.9e} "
                         f"0 0 {phase:.5f})")
            top = bottom
    return lines


PATH_PROBES = ["v(ck)", "v(ckb)", *[f"v({output})" for output in OUTPUTS]]
REPLAY_PROBES = [*PATH_PROBES, TAIL_PROBE]


def replay_deck(name, vdd, path, wave, ghz, trim, stop, rscale, hint=True, level=None):
    """The recorded clock behind the ring's output resistance into the divider, its converters, drivers,
    lane loads and the input stages of the feedback divider and prescaler, with the bias cell."""
    copies, instances = path.replay()
    lines = [
        f"* quadrature replay, seed {path.seed}, {ghz} GHz, trim {trim}",
        ngspice.corner_includes(),
        copies,
        "Vground vss 0 0",
        f"Vsupply vdd 0 {vdd}",
        *static_source("en", "en", vdd),
        *code_sources("trim", trim, vdd),
        *harmonic_sources(wave, ghz * 1e9, rscale),
        f"Rck cksrc ck {{{SOURCE_OHMS:g}*rscale}}",
        f"Rckb ckbsrc ckb {{{SOURCE_OHMS:g}*rscale}}",
        "Cw_ckload ck vss {cwire}",
        "Cw_ckbload ckb vss {cwire}",
        *instances,
        f"Vprobetail {TAIL_NET} vss 0",
        *[f"Clane{output[3:]} {output} vss 20f" for output in OUTPUTS],
        kick(level) if level is not None else "",
        converter_nodeset(vdd) if hint else "",
        ".options method=trap",
        transient(name, stop, REPLAY_PROBES) if level is not None else operating_point(name),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def kick(levels):
    """Start a balanced divider ring a few millivolts off its operating point; mismatch already starts it
    off balance. The converters' coupling capacitors charge to the operating point, so a larger kick leaves
    them tens of millivolts off, which takes nanoseconds to decay through the self-bias resistors."""
    if abs(levels[0] - levels[1]) >= KICK:
        return ""
    middle = sum(levels) / 2
    return f".ic v(i)={middle + KICK:.6f} v(ib)={middle - KICK:.6f}"


def operating_point(name):
    return "\n".join([".control", "op", f"print v(i) v(ib) > {name}.op", ".endc"])


def bias_deck(name, vdd, path, levels=None):
    """The bias cell alone: its operating point printed in full, or with levels a transient of BIAS_SETTLE
    from those node voltages."""
    copies, instances = path.instances({"bias"}, set())
    lines = controls(f"* bias cell, seed {path.seed}", copies, vdd, 0, VMID, 0) + instances
    if levels is None:
        lines += [".control", "op", f"print all > {name}.txt", ".endc"]
    else:
        lines += [bias_start(levels), ".options method=trap",
                  ngspice.control_block(f"tran {BIAS_STEP} {BIAS_SETTLE:g} 0 {BIAS_STEP}",
                                        [f"v({node})" for node in sorted(levels)], name)]
    return "\n".join(lines + [".end"]) + "\n"


def read_bias_levels(text):
    """Node voltages of the bias cell from a full operating point printout."""
    found = {node: float(level) for node, level in
             re.findall(r"(?im)^\s*((?:xbias\.[a-z0-9_]+)|vbn|vbp|vmid|vtail|ipump)\s*=\s*([-+0-9.e]+)\s*$", text)}
    missing = [node for node in BIAS_OUTPUTS if node not in found]
    if missing or not any(node.startswith("xbias.") for node in found):
        raise ngspice.SimulationError(f"the bias operating point gives no level of {', '.join(missing) or 'its own nodes'}")
    if not all(math.isfinite(level) for level in found.values()):
        raise ngspice.SimulationError("the bias operating point gives a level that is not finite")
    return found


def settled_levels(data, levels):
    """The last levels of a bias transient, whose BIAS_HELD nodes must have moved by at most BIAS_DRIFT over
    BIAS_CHECK."""
    time = data["time"]
    before = int(np.searchsorted(time, time[-1] - BIAS_CHECK))
    found = {}
    for node in levels:
        trace = data.get(node)
        if trace is None:
            raise ngspice.SimulationError(f"the bias transient holds no {node}")
        drift = float(np.max(np.abs(trace[before:] - trace[-1])))
        if node in BIAS_HELD and drift > BIAS_DRIFT:
            raise ngspice.SimulationError(f"the bias cell has not settled, {node} moves by {1e3 * drift:.2f} mV in its "
                                          f"last {BIAS_CHECK * 1e9:g} ns")
        found[node] = float(trace[-1])
    return found


def bias_start(levels):
    return ".ic " + " ".join(f"v({node})={level:.6f}" for node, level in sorted(levels.items()))


def from_bias(text, start):
    """A deck with the bias cell's nodes held at start for its operating point, and an op analysis made a
    transient of one step, whose first point is that operating point."""
    if "\n.options method=trap" not in text:
        raise ngspice.SimulationError("the deck has no .options line to put the bias start before")
    text = text.replace("\n.options method=trap", f"\n{start}\n.options method=trap", 1)
    return re.sub(r"(?m)^op\nprint v\(i\) v\(ib\)", "tran 1p 1p\nprint v(i)[0] v(ib)[0]", text)


def read_level(path):
    """Balanced level of the divider's first stage from an operating point printout."""
    text = pathlib.Path(path).read_text() if pathlib.Path(path).is_file() else ""
    found = dict(re.findall(r"(?im)^\s*v\((i|ib)\)(?:\[0\])?\s*=\s*([-+0-9.e]+)\s*$", text))
    if set(found) != {"i", "ib"}:
        raise ngspice.SimulationError(f"{path} gives no level of i and ib")
    levels = (float(found["i"]), float(found["ib"]))
    if not all(math.isfinite(level) for level in levels):
        raise ngspice.SimulationError(f"{path} gives a level that is not finite")
    return levels


def converter_nodeset(vdd):
    """Every converter node at half the supply. The operating point then takes the balanced solution of
    each converter's cross-coupled pair, not a latched one that takes nanoseconds to decay."""
    nodes = [f"p{phase}" for phase in (0, 90, 180, 270)]
    nodes += [f"xc2c{phase}.{node}" for phase in (0, 90, 180, 270) for node in ("ap", "an", "bp", "bn")]
    return ".nodeset " + " ".join(f"v({node})={vdd / 2}" for node in nodes)


def run_stepped(make_deck, folder, name, stop, retries, recoveries=None):
    """A run at the 2 ps step limit, rerun at 1 ps and then at 0.5 ps while it stops on "timestep too small",
    and once without the converter nodeset if that finds no operating point. The 0.5 ps rerun counts in
    recoveries; without that list it is not tried."""
    def attempt(step, hint):
        text = make_deck(hint)
        if step != STEP:
            text = re.sub(r"(?m)^tran \S+ (\S+) (\S+) \S+( uic)?$", rf"tran {step} \1 \2 {step}\3", text)
        return ngspice.run(text, folder, name, stop=stop)

    def with_hint(step):
        try:
            return attempt(step, True)
        except ngspice.SimulationError as error:
            # the recording deck carries no converter nodeset, so the same deck is not run twice
            if not division.no_operating_point(error) or make_deck(True) == make_deck(False):
                raise
        retries.append(f"{name} without nodeset")
        log(f"{name}: no operating point with the converter nodeset, run again without it")
        return attempt(step, False)

    # an operating point that fails is not rerun at a finer step, which does not enter it
    steps = [STEP, FINE_STEP] + ([FINEST_STEP] if recoveries is not None else [])
    for count, step in enumerate(steps):
        if count == 2:
            recoveries.append(f"{name} at {step}")
        elif count == 1:
            retries.append(f"{name} at {step}")
        try:
            return with_hint(step)
        except ngspice.SimulationError as error:
            if ("timestep too small" not in str(error).lower() or division.no_operating_point(error)
                    or count == len(steps) - 1):
                raise
        log(f"{name}: timestep too small at {step}, rerun at {steps[count + 1]}")


def without_operating_point(text, lead):
    """A transient deck started from its initial conditions alone (uic), every node not named by .ic at zero,
    that runs lead seconds longer and saves from lead on."""
    match = re.search(r"(?m)^tran (\S+) (\S+) (\S+) (\S+)$", text)
    if match is None or len(re.findall(r"(?m)^tran ", text)) != 1:
        raise ngspice.SimulationError("the deck has no single tran line to start without an operating point")
    step, stop, start, largest = match.groups()
    if float(start) != 0.0:
        raise ngspice.SimulationError("the deck saves from a later start already")
    line = f"tran {step} {float(stop) + lead:.6e} {lead:.6e} {largest} uic"
    return text[:match.start()] + line + text[match.end():]


def shifted(data, lead):
    """The data of a run started lead seconds early, with its time moved back by lead and earlier points dropped."""
    if "time" not in data:
        raise measure.MeasureError("the run holds no time to move back")
    keep = data["time"] >= lead * (1 - 1e-9)
    found = {key: item[keep] if isinstance(item, np.ndarray) else item for key, item in data.items()}
    found["time"] = np.clip(found["time"] - lead, 0.0, None)
    return found


# measurement

def window(data, start, stop=math.inf):
    keep = (data["time"] >= start) & (data["time"] < stop)
    return {key: item[keep] for key, item in data.items() if isinstance(item, np.ndarray)}


def clock_edges(data, start):
    for key in ("time", "ck", "ckb"):
        if key not in data:
            raise measure.MeasureError(f"the run holds no {key} waveform")
    part = window(data, start)
    edges = measure.crossings(part["time"], part["ck"] - part["ckb"], 0.0, "rise")
    if edges.size < 3:
        raise measure.MeasureError(f"the clock has {edges.size} rising edges after {start * 1e9:.2f} ns")
    return edges


def record_wave(data, start=RECORD_FROM):
    """The clock frequency after start and the last whole period of ck, ckb and their load currents,
    resampled on SAMPLES points from a rising crossing of ck - ckb."""
    for key in ("i(vprobeck)", "i(vprobeckb)"):
        if key not in data:
            raise measure.MeasureError(f"the recording holds no {key}")
    edges = clock_edges(data, start)
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    first, last = edges[-2], edges[-1]
    grid = first + (last - first) * np.arange(SAMPLES) / SAMPLES
    wave = {"frequency": frequency, "period": last - first, "start": first}
    inside = (data["time"] >= first) & (data["time"] <= last)
    wave["share"] = np.concatenate([[0.0], (data["time"][inside] - first) / (last - first), [1.0]])
    for net in ("ck", "ckb"):
        wave[net] = np.interp(grid, data["time"], data[net])
        ends = np.interp([first, last], data["time"], data[net])
        wave[f"raw_{net}"] = np.concatenate([[ends[0]], data[net][inside], [ends[1]]])
        wave[f"i_{net}"] = np.interp(grid, data["time"], data[f"i(vprobe{net})"])
    return wave


def replay_error(data, wave, ghz):
    """Largest difference in volts between the replayed ck and ckb and the recording over the last period,
    the recording's time scaled to the replay's period."""
    period = 1 / (ghz * 1e9)
    part = window(data, data["time"][-1] - period)
    share = np.mod(part["time"], period) / period
    worst = 0.0
    for net in ("ck", "ckb"):
        recorded = np.interp(share, wave["share"], wave[f"raw_{net}"])
        worst = max(worst, float(np.max(np.abs(part[net] - recorded))))
    return worst


def recorded_crossings(wave, net, level, edge, period):
    """Crossings of level in the recorded period of net, taken round the period as the replay repeats it.
    The period starts where ck and ckb cross, so a ckb edge through half the supply can fall just outside
    either end of the recorded samples, and only the wrap finds it."""
    share, levels = wave["share"], wave[f"raw_{net}"]
    time = np.concatenate([share, share[1:] + 1.0]) * period
    found = measure.crossings(time, np.concatenate([levels, levels[1:]]), level, edge)
    found = found[(found >= period / 2) & (found < 1.5 * period)]
    return np.sort(np.mod(found, period))


def replay_skew(data, wave, ghz, level):
    """Largest shift in seconds of a ck or ckb crossing of level in the replay's last period against the
    recording, after the mean shift of all of them, which moves no phase between outputs. A level of None
    takes each net at the middle of its recorded swing."""
    period = 1 / (ghz * 1e9)
    part = window(data, data["time"][-1] - 2 * period)
    shifts = []
    for net in ("ck", "ckb"):
        recorded_levels = wave[f"raw_{net}"]
        at = level if level is not None else (float(np.max(recorded_levels)) + float(np.min(recorded_levels))) / 2
        for edge in ("rise", "fall"):
            recorded = recorded_crossings(wave, net, at, edge, period)
            replayed = measure.crossings(part["time"], part[net], at, edge)
            if recorded.size < 1 or replayed.size < 1:
                raise measure.MeasureError(f"{net} has {replayed.size} {edge} crossings of {at:.4f} V in the replay's "
                                           f"last two periods and {recorded.size} in the recording's period")
            # a slow edge at fast can cross twice, so each recorded crossing takes its nearest replayed one
            for crossing in recorded:
                wrapped = np.mod(replayed - crossing + period / 2, period) - period / 2
                shifts.append(float(wrapped[np.argmin(np.abs(wrapped))]))
    shifts = np.array(shifts)
    return float(np.max(np.abs(shifts - np.mean(shifts))))


def spacing_error(phase_deg):
    """Signed distance of a phase from 90 degrees, within (-180, 180]."""
    error = (phase_deg - 90.0 + 180.0) % 360.0 - 180.0
    return 180.0 if error == -180.0 else error


def measure_run(data, vdd, start):
    """Clock frequency, spacing error of each adjacent pair and duty of each output after start.

    The run must divide by two: every output period within PERIOD_TOLERANCE of two clock periods and
    clk0 steady against the clock within PHASE_SPREAD_DEG."""
    for key in ("time", "ck", "ckb", *OUTPUTS):
        if key not in data:
            raise measure.MeasureError(f"the run holds no {key} waveform")
    part = window(data, start)
    time, clock = part["time"], part["ck"] - part["ckb"]
    level = vdd / 2
    frequency = measure.frequency(time, clock, 0.0)

    for output in OUTPUTS:
        edges = measure.crossings(time, part[output], level, "rise")
        if edges.size < 4:
            raise measure.MeasureError(f"{output} has {edges.size} rising edges after {start * 1e9:.1f} ns")
        periods = np.diff(edges) * frequency / 2
        if np.max(np.abs(periods - 1)) > PERIOD_TOLERANCE:
            raise measure.MeasureError(f"{output} periods span {periods.min():.4f} to {periods.max():.4f} of two "
                                       "clock periods, so the divider does not divide")
    # the clock repeats twice in an output period, so the phase is taken modulo 180 degrees
    against = measure.phases(time, part["clk0"] - level, clock, 0.0)
    unwrapped = np.degrees(np.unwrap(np.radians(2 * against))) / 2
    spread = float(unwrapped.max() - unwrapped.min())
    if spread > PHASE_SPREAD_DEG:
        raise measure.MeasureError(f"clk0 moves by {spread:.1f} degrees against the clock, so the divider is not locked")

    spacing = {first: spacing_error(measure.phase(time, part[first], part[second], level)) for first, second in PAIRS}
    duty = {output: 100 * measure.duty(time, part[output], level) for output in OUTPUTS}
    return {"frequency": frequency, "spacing": spacing, "duty": duty, "spread": spread}


def worst_cases(results):
    """Worst spacing error and duty extremes over every seed, pair or output, and frequency.
    Ties keep the first."""
    spacing, low, high = [], [], []
    for result in results:
        for output, error in result["spacing"].items():
            spacing.append((abs(error), result["seed"], output, result["ghz"]))
        for output, pct in result["duty"].items():
            low.append((pct, result["seed"], output, result["ghz"]))
            high.append((pct, result["seed"], output, result["ghz"]))
    values = [entry[0] for entry in spacing + low]
    if not values or not all(math.isfinite(item) for item in values):
        raise measure.MeasureError("no finite spacing or duty to choose the worst from")
    worst = max(spacing, key=lambda entry: entry[0])
    low = min(low, key=lambda entry: entry[0])
    high = max(high, key=lambda entry: entry[0])
    return {
        "spacing_err_deg": worst[0],
        "spacing_worst_seed": worst[1],
        "spacing_worst_pair": int(worst[2][3:]),
        "spacing_worst_ghz": worst[3],
        "duty_min_pct": low[0],
        "duty_min_seed": low[1],
        "duty_min_output": int(low[2][3:]),
        "duty_min_ghz": low[3],
        "duty_max_pct": high[0],
        "duty_max_seed": high[1],
        "duty_max_output": int(high[2][3:]),
        "duty_max_ghz": high[3],
    }


def mean_current(data, key, start, stop):
    """Mean of the current key from start to stop, by the trapezoid rule with both ends interpolated. The
    current must be positive, as a tail current into vss is."""
    if "time" not in data or key not in data:
        raise measure.MeasureError(f"the run holds no {key}")
    time, current = data["time"], data[key]
    if time.size < 2 or time.size != current.size or not stop > start:
        raise measure.MeasureError(f"{key} has no samples from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise measure.MeasureError(f"{key} covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, not "
                                   f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    levels = np.interp(grid, time, current)
    if not np.all(np.isfinite(levels)):
        raise measure.MeasureError(f"{key} is not finite")
    mean = float(np.sum((levels[1:] + levels[:-1]) * np.diff(grid)) / 2 / (stop - start))
    if not mean > 0:
        raise measure.MeasureError(f"{key} averages {mean:.4g} A, so no tail current returns through its probe")
    return mean


def tail_spread(outcomes, nominal):
    """Departure in percent of each run's mean tail current from the run without mismatch at its frequency.
    Gives the largest departure in size with its sign, seed and frequency (ties keep the first), and the
    largest over the frequencies of the sample standard deviation over the seeds. nominal maps each
    frequency to its current."""
    departures = []
    for outcome in outcomes:
        reference = nominal.get(outcome["ghz"])
        current = outcome.get("tail_a")
        if reference is None or current is None or not reference > 0 or not math.isfinite(current):
            raise measure.MeasureError(f"seed {outcome['seed']} at {outcome['ghz']} GHz has no tail current to "
                                       "compare with the run without mismatch")
        departures.append((100 * (current / reference - 1), outcome["seed"], outcome["ghz"]))
    if not departures:
        raise measure.MeasureError("no run gives a tail current")
    worst = max(departures, key=lambda entry: abs(entry[0]))
    sigma = {}
    for ghz in sorted({entry[2] for entry in departures}):
        values = [entry[0] for entry in departures if entry[2] == ghz]
        if len(values) > 1:
            sigma[ghz] = float(np.std(values, ddof=1))
    return {"spread_pct": worst[0], "seed": worst[1], "ghz": worst[2], "sigma_by_ghz": sigma,
            "sigma_pct": max(sigma.values()) if sigma else None}


def spacing_rms(results):
    """Root mean square of the spacing error over every pair of every run, in degrees."""
    errors = [error for result in results for error in result["spacing"].values()]
    if not errors or not all(math.isfinite(error) for error in errors):
        raise measure.MeasureError("no finite spacing error to take the rms of")
    return float(np.sqrt(np.mean(np.square(errors))))


# operating points

def solve(curve, frequency):
    """Coarse at which the fitted curve gives frequency, or None outside the coarse range."""
    fitted = np.array(curve, dtype=float)
    fitted[-1] -= frequency
    roots = [float(root.real) + VMID for root in np.roots(fitted) if abs(root.imag) < 1e-12]
    inside = [root for root in roots if COARSE_LIMITS[0] <= root <= COARSE_LIMITS[1]]
    return min(inside, key=lambda root: abs(root - VMID)) if inside else None


def on_target(frequency, target):
    return abs(frequency / target - 1) <= CLOCK_TOLERANCE


class OutOfReach(measure.MeasureError):
    """The oscillator misses the target at the end of the band range with coarse at its limit, a miss of
    the design rather than of the search."""


def retune(point, target, probe, runs=RETUNE_RUNS, first_full=True, scale=None):
    """Band and coarse that bring an oscillator with mismatch within CLOCK_TOLERANCE of the target, as the
    loop would, and the last run's result. probe(band, coarse, full) runs a recording, or a short frequency
    probe when full is false, which never ends the search. A scale already measured on the same oscillator
    replaces the first probe.

    Coarse follows the nominal curve scaled to the first run in a band, then the slope of the last two runs.
    Where coarse would leave its range the band moves and the next run is at vmid. In band 0 or 15 a miss with
    coarse at its limit raises OutOfReach. Fails after runs runs."""
    band, coarse = point["band"], point["coarse"]
    if scale is not None:
        band, coarse = rescaled(point, target, band, scale)
    history = []
    for count in range(runs):
        full = first_full or scale is not None or count > 0
        result = probe(band, coarse, full)
        measured = result["frequency"]
        if on_target(measured, target):
            if full:
                return band, coarse, result
            continue
        same = [(level, frequency) for code, level, frequency in history if code == band]
        history.append((band, coarse, measured))
        limit = COARSE_LIMITS[1] if measured < target else COARSE_LIMITS[0]
        if coarse == limit and band == (15 if measured < target else 0):
            raise OutOfReach(f"the clock reads {measured / 1e9:.4f} GHz in band {band} at coarse {coarse:g} V, the "
                             f"end of its range, against {target / 1e9} GHz")
        found = None
        if same and abs(coarse - same[-1][0]) > 1e-4 and (measured > same[-1][1]) == (coarse > same[-1][0]):
            found = coarse + (target - measured) * (coarse - same[-1][0]) / (measured - same[-1][1])
            low, high = bracket(history, band, target)
            if low is not None and high is not None and not min(low, high) < found < max(low, high):
                found = (low + high) / 2
            if COARSE_LIMITS[0] <= found <= COARSE_LIMITS[1]:
                coarse = found
            else:
                band, coarse = band_step(point, target, band, measured / np.polyval(point["curve"], coarse - VMID),
                                         limit)
            continue
        band, coarse = rescaled(point, target, band, measured / np.polyval(point["curve"], coarse - VMID), limit)
    raise NotSettled(f"the clock is not within {100 * CLOCK_TOLERANCE:g}% of {target / 1e9} GHz after {runs} runs",
                     band, history)


class NotSettled(measure.MeasureError):
    """A retune that ran out of runs, with the band it would try next and its runs as (band, coarse, frequency)."""

    def __init__(self, message, band, history):
        super().__init__(message)
        self.band, self.history = band, list(history)


def bisect_retune(target, probe, band, history=(), runs=BISECT_RUNS):
    """Band and coarse within CLOCK_TOLERANCE of the target by bisecting coarse, and the last run's result,
    for a seed that the retune did not bring there. probe(band, coarse, full) runs a recording.

    A band without runs is tried at vmid, a band whose runs lie on one side of the target is tried at the
    coarse limit on the other side, and a band whose runs bracket the target is bisected. A band whose
    limit misses the target is left for the next band that way. In band 0 or 15, or where the target falls
    between the limits of two adjacent bands, this raises OutOfReach. Fails after runs runs."""
    history = [tuple(entry) for entry in history]

    def at(code, level):
        return [frequency for known, coarse, frequency in history if known == code and abs(coarse - level) < 1e-6]

    for count in range(runs):
        while True:
            low, high = bracket(history, band, target)
            if low is not None and high is not None:
                coarse = (low + high) / 2
                break
            if low is None and high is None:
                coarse = VMID
                break
            # every run of the band lies on one side, so its limit on the other side decides
            upward = high is None
            limit = COARSE_LIMITS[1] if upward else COARSE_LIMITS[0]
            if not at(band, limit):
                coarse = limit
                break
            moved = band + (1 if upward else -1)
            if not 0 <= moved <= 15:
                raise OutOfReach(f"the clock reads {at(band, limit)[-1] / 1e9:.4f} GHz in band {band} at coarse "
                                 f"{limit:g} V, the end of its range, against {target / 1e9} GHz")
            other = COARSE_LIMITS[0] if upward else COARSE_LIMITS[1]
            beyond = at(moved, other)
            if beyond and (beyond[-1] > target) == upward:
                ends = sorted([(band, limit, at(band, limit)[-1]), (moved, other, beyond[-1])])
                raise OutOfReach(f"{target / 1e9} GHz falls between band {ends[0][0]} at coarse {ends[0][1]:g} V "
                                 f"({ends[0][2] / 1e9:.4f} GHz) and band {ends[1][0]} at {ends[1][1]:g} V "
                                 f"({ends[1][2] / 1e9:.4f} GHz)")
            band = moved
        result = probe(band, coarse, True)
        if on_target(result["frequency"], target):
            return band, coarse, result
        history.append((band, coarse, result["frequency"]))
    raise measure.MeasureError(f"the clock is not within {100 * CLOCK_TOLERANCE:g}% of {target / 1e9} GHz after "
                               f"{runs} runs of bisection")


def bracket(history, band, target):
    """The coarse levels of the band's nearest runs below and above the target, None where there is none."""
    below = [(target - frequency, level) for code, level, frequency in history if code == band and frequency < target]
    above = [(frequency - target, level) for code, level, frequency in history if code == band and frequency > target]
    return (min(below)[1] if below else None), (min(above)[1] if above else None)


def rescaled(point, target, band, scale, limit=None):
    """Band and coarse from the nominal coarse curve scaled by scale, the band moved when coarse leaves its range."""
    found = solve(point["curve"], target / scale)
    if found is not None:
        return band, found
    return band_step(point, target, band, scale, limit)


def band_step(point, target, band, scale, limit=None):
    """The band as many steps away as the remaining ratio asks for, at vmid. At the end of the band range
    the band stays, and coarse goes to limit, or to the limit on the side of the target when limit is None."""
    ratio = target / (scale * np.polyval(point["curve"], 0.0))
    move = int(round(math.log(ratio) / math.log(point["step"]))) or (1 if ratio > 1 else -1)
    moved = min(15, max(0, band + move))
    if moved != band:
        return moved, VMID
    if limit is None:
        limit = COARSE_LIMITS[1] if ratio > 1 else COARSE_LIMITS[0]
    return band, limit


def full_width(windows, ghz):
    """Width of the window with both edges inside the range whose frequency is nearest ghz, the lower
    frequency on a tie, or None. windows maps each frequency to its window."""
    closed = [(abs(known - ghz), known, found["high"] - found["low"]) for known, found in windows.items()
              if found is not None and not found["low_open"] and not found["high_open"]]
    return min(closed)[2] if closed else None


class NoOperatingPoint(ngspice.SimulationError):
    """Every start of an operating point deck failed to converge."""


class Runs:
    """Every ngspice run of the bench, with its CPU seconds; aborted runs count through the process total."""

    def __init__(self, folder, vdd, rscale):
        self.folder, self.vdd, self.rscale = folder, vdd, rscale
        self.lock = threading.Lock()
        self.cpu = {}
        self.retries = []
        self.recoveries = []
        self.levels = {}
        self.shared = {}

    def once(self, key, make):
        """make() run once for each key within one invocation; a second caller waits for the first."""
        with self.lock:
            future = self.shared.get(key)
            first = future is None
            if first:
                future = self.shared[key] = concurrent.futures.Future()
        if first:
            try:
                future.set_result(make())
            except BaseException as error:
                future.set_exception(error)
        return future.result()

    def run(self, make_deck, name, stop, path=None, period=None):
        """A transient, started from the settled bias cell of path when its operating point fails, and from
        that cell without an operating point when it fails again. That start comes UIC_LEAD early, rounded
        up to whole periods of a replayed clock, so that the replay's sources keep their phase."""
        try:
            data = run_stepped(make_deck, self.folder, name, stop, self.retries, self.recoveries)
        except ngspice.SimulationError as error:
            if path is None or not division.no_operating_point(error):
                raise
            start = bias_start(self.bias_levels(path))
            with self.lock:
                self.retries.append(f"{name} from the settled bias cell")
            log(f"{name}: no operating point, run again from the bias cell settled alone")
            try:
                data = run_stepped(lambda hint: from_bias(make_deck(hint), start), self.folder, name, stop,
                                   self.retries, self.recoveries)
            except ngspice.SimulationError as again:
                if not division.no_operating_point(again):
                    raise
                lead = UIC_LEAD if period is None else math.ceil(UIC_LEAD / period) * period
                self.recover(name, f"no operating point from the settled bias cell either, so the transient starts "
                                   f"from it without one, {lead * 1e9:.3g} ns early")
                data = shifted(run_stepped(lambda hint: without_operating_point(from_bias(make_deck(hint), start), lead),
                                           self.folder, name, stop + lead, self.retries, self.recoveries), lead)
        with self.lock:
            self.cpu[name] = data["cpu_seconds"]
        return data

    def recover(self, name, text):
        with self.lock:
            self.recoveries.append(f"{name} {text}")
        log(f"{name}: {text}")

    def level(self, make_deck, name, path=None):
        """The divider's balanced level from the replay deck's operating point, with the bias cell of path
        held at its settled levels when the operating point fails without."""
        decks = [lambda: make_deck(True), lambda: make_deck(False)]
        if path is not None:
            decks.append(lambda: from_bias(make_deck(True), bias_start(self.bias_levels(path))))
        for attempt, deck in enumerate(decks):
            if attempt == 2:
                log(f"{name}: no operating point, read it again with the bias cell settled alone")
                with self.lock:
                    self.retries.append(f"{name} from the settled bias cell")
            (self.folder / f"{name}.sp").write_text(deck().replace(f"> {name[:-3]}.op", f"> {name}.txt"))
            (self.folder / f"{name}.txt").unlink(missing_ok=True)
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True,
                                  stdin=subprocess.DEVNULL)
            (self.folder / f"{name}.log").write_text(done.stdout + done.stderr)
            if done.returncode == 0 and not ngspice.ABORT.search(done.stdout + done.stderr):
                return read_level(self.folder / f"{name}.txt")
            if not division.no_operating_point(done.stdout + done.stderr):
                break
        raise NoOperatingPoint(f"{name}: no operating point (see {self.folder / name}.log)")

    def bias_levels(self, path):
        """The node voltages of the bias cell of path, settled alone from those of the cell without mismatch."""
        def nominal():
            name = "quad_bias_op"
            (self.folder / f"{name}.sp").write_text(bias_deck(name, self.vdd, Path(path.mismatch.cells, 0.0, None)))
            (self.folder / f"{name}.txt").unlink(missing_ok=True)
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True,
                                  stdin=subprocess.DEVNULL)
            (self.folder / f"{name}.log").write_text(done.stdout + done.stderr)
            if done.returncode != 0 or ngspice.ABORT.search(done.stdout + done.stderr):
                raise ngspice.SimulationError(f"{name}: no operating point of the bias cell without mismatch "
                                              f"(see {self.folder / name}.log)")
            text = (self.folder / f"{name}.txt").read_text() if (self.folder / f"{name}.txt").is_file() else ""
            return read_bias_levels(text)

        def settle():
            levels = self.once(("bias", None), nominal)
            name = f"quad_bias_s{path.seed:02d}" if path.seed is not None else "quad_bias_nominal"
            data = ngspice.run(bias_deck(name, self.vdd, path, levels), self.folder, name, stop=BIAS_SETTLE)
            with self.lock:
                self.cpu[name] = data["cpu_seconds"]
            found = settled_levels(data, levels)
            log(f"{name}: bias settled alone, vbn {found['vbn']:.4f} V, vtail {found['vtail']:.4f} V")
            return found

        return self.once(("bias", path.seed, tuple(sorted(path.mismatch.blocks))), settle)

    def record(self, path, band, coarse, trim, tag, full=True):
        """A recording, or with full false a shorter run that only reads the clock frequency."""
        name = f"{tag}_b{band:02d}_c{round(coarse * 10000):04d}{'' if full else '_p'}"
        stop, start = (RECORD_STOP, RECORD_FROM) if full else (PROBE_STOP, PROBE_FROM)
        data = self.run(lambda hint: recording_deck(name, self.vdd, path, band, coarse, trim, stop), name, stop, path)
        wave = record_wave(data, start)
        log(f"{name}: {wave['frequency'] / 1e9:.4f} GHz")
        return wave

    def replay(self, path, wave, ghz, trim, tag, settle=SETTLE):
        name = f"{tag}_t{trim:02d}"
        period = 1 / (ghz * 1e9)
        stop = round(settle + MEASURED_CYCLES * period, 13)
        try:
            level = self.level(lambda hint: replay_deck(name, self.vdd, path, wave, ghz, trim, stop, self.rscale,
                                                        hint), f"{name}_op", path)
        except NoOperatingPoint:
            # the level only places the kick, so the level without mismatch serves
            level = self.levels.get((ghz, trim))
            if path.seed is None or level is None:
                raise
            self.recover(name, "no operating point from any start, so the divider is kicked from the level without "
                               "mismatch")
        if path.seed is None:
            with self.lock:
                self.levels[(ghz, trim)] = level
        data = self.run(lambda hint: replay_deck(name, self.vdd, path, wave, ghz, trim, stop, self.rscale, hint,
                                                 level), name, stop, path, period)
        start = stop - MEASURED_CYCLES * period - 0.25 * period
        outcome = {"name": name, "trim": trim, "ghz": ghz, "seed": path.seed,
                   "replay_error_v": replay_error(data, wave, ghz),
                   "replay_skew_s": self.checked_skew(name, data, wave, ghz),
                   "tail_a": mean_current(data, TAIL_PROBE, stop - MEASURED_CYCLES * period, stop)}
        try:
            outcome.update(measure_run(data, self.vdd, start), divides=True)
        except measure.MeasureError as error:
            edges = measure.crossings(window(data, start)["time"], window(data, start)["clk0"], self.vdd / 2, "rise")
            # a stalled output counts as slow, which steers the search to lower codes
            fout = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size > 1 else 0.0
            outcome.update(divides=False, reason=str(error), fout=fout)
            log(f"{name}: {error}")
            return outcome
        outcome["data"] = data
        outcome["fout"] = outcome["frequency"] / 2
        log(f"{name}: spacing " + " ".join(f"{error:+.3f}" for error in outcome["spacing"].values())
            + ", duty " + " ".join(f"{pct:.2f}" for pct in outcome["duty"].values())
            + f", replay within {1e3 * outcome['replay_error_v']:.2f} mV and {1e15 * outcome['replay_skew_s']:.0f} fs")
        return outcome


    def checked_skew(self, name, data, wave, ghz):
        """The replay's skew at half the supply, or at the middle of each net's recorded swing where the
        recording only grazes half the supply."""
        try:
            return replay_skew(data, wave, ghz, self.vdd / 2)
        except measure.MeasureError as error:
            self.recover(name, f"{error}, so the replay is checked at the middle of each net's swing")
        return replay_skew(data, wave, ghz, None)


class NominalDivider:
    """Trim trials on the replay deck without mismatch, each code run once, in the form that
    division.find_dividing and division.edge call."""

    def __init__(self, runs, path, wave, ghz):
        self.runs, self.path, self.wave, self.ghz = runs, path, wave, ghz
        self.results = {}

    def run(self, ghz, trim, swing):
        if trim not in self.results:
            tag = f"quad_{round(self.ghz * 1000)}mhz_nominal"
            self.results[trim] = self.runs.replay(self.path, self.wave, self.ghz, trim, tag)
        return self.results[trim]

    def divides(self, ghz, trim, swing):
        return self.run(ghz, trim, swing)["divides"]


def search_window(divider, ghz):
    """Dividing window on one path by the calibration's search: a binary search steered by the output
    frequency, then the last dividing code on each side, each side trying the end of the range first."""
    inside = division.find_dividing(divider, ghz, None, 7)
    if inside is None:
        return None
    high, high_open = division.edge(divider, ghz, None, inside, 15, +1)
    low, low_open = division.edge(divider, ghz, None, inside, 0, -1)
    return {"low": low, "high": high, "low_open": low_open, "high_open": high_open}


def control_point(runs, path, ghz):
    """Nominal band by the calibration's band search at vmid, its coarse curve, the coarse at the target
    and the band step ratio, on the recording deck without mismatch."""
    target = ghz * 1e9
    tag = f"quad_{round(ghz * 1000)}mhz_band"
    seen = {}

    # every frequency's search starts from the same bands, so each probe at vmid runs once
    def at(band):
        if band not in seen:
            seen[band] = runs.once(("band", band), lambda: runs.record(path, band, VMID, SEARCH_TRIM, "quad_band",
                                                                        False))["frequency"]
        return seen[band]

    band = fit.nearest_band(at, target)
    curve_points = [runs.record(path, band, coarse, SEARCH_TRIM, tag, False)["frequency"] for coarse in COARSE_POINTS]
    coarse = np.array([COARSE_POINTS[0], VMID, COARSE_POINTS[1]])
    frequency = np.array([curve_points[0], seen[band], curve_points[1]])
    curve = np.polyfit(coarse - VMID, frequency, 2)
    result = solve(curve, target)
    if result is None:
        raise measure.MeasureError(f"band {band} does not reach {ghz} GHz with coarse inside {COARSE_LIMITS} V")
    codes = sorted(seen)
    step = float(np.exp(np.polyfit(codes, np.log([seen[code] for code in codes]), 1)[0])) if len(codes) > 1 else 1.07
    log(f"{ghz} GHz: band {band}, coarse {result:.4f} V, band step ratio {step:.4f}")
    return {"band": band, "coarse": result, "curve": curve, "step": step}


def nominal(runs, cells, avt, ghz):
    """Band, coarse and trim that calibration picks without mismatch, and the nominal replay's figures."""
    path = Path(cells, avt, None)
    point = control_point(runs, path, ghz)
    tag = f"quad_{round(ghz * 1000)}mhz_nominal"
    band, coarse, wave = tune(runs, tag, point, ghz * 1e9,
                              lambda band, coarse, full: runs.record(path, band, coarse, SEARCH_TRIM, tag, full))
    point.update(band=band, coarse=coarse)
    divider = NominalDivider(runs, path, wave, ghz)
    found = search_window(divider, ghz)
    return point, found, divider


def tune(tracker, tag, point, target, probe, **options):
    """The retune, and where it does not land within CLOCK_TOLERANCE, the bisection from its runs, counted
    by tracker.recover."""
    try:
        return retune(point, target, probe, **options)
    except NotSettled as error:
        tracker.recover(tag, f"{error}, so coarse is bisected from band {error.band}")
        return bisect_retune(target, probe, error.band, error.history)


def simulate(runs, cells, avt, blocks, ghz, points, trims, seed):
    """One seed at one frequency: retune on the recording deck, then replay at the nominal trim."""
    tag = f"quad_{round(ghz * 1000)}mhz_s{seed:02d}"
    point, trim = points[ghz], trims[ghz]
    path = Path(cells, avt, seed, blocks)

    # one probe a seed steers every frequency, because mismatch scales every band alike
    first = FREQUENCIES_GHZ[0]
    probed = runs.once(("probe", seed), lambda: runs.record(path, points[first]["band"], points[first]["coarse"],
                                                            trims[first], f"quad_{round(first * 1000)}mhz_s{seed:02d}",
                                                            False))
    scale = probed["frequency"] / np.polyval(points[first]["curve"], points[first]["coarse"] - VMID)
    band, coarse, wave = tune(runs, tag, point, ghz * 1e9,
                              lambda band, coarse, full: runs.record(path, band, coarse, trim, tag, full), scale=scale)
    outcome = runs.replay(path, wave, ghz, trim, tag)
    outcome.update(band=band, coarse=coarse, clock=wave["frequency"])
    outcome.pop("data", None)
    return outcome


def compare(runs, cells, avt, ghz, point, trim, seed):
    """One seed through the replay as the bench runs it and through the whole path with the transistor
    oscillator, both at the same band, coarse and trim and both measured over the last 16 clock cycles."""
    tag = f"quad_{round(ghz * 1000)}mhz_s{seed:02d}"
    path = Path(cells, avt, seed)
    band, coarse, wave = tune(runs, tag, point, ghz * 1e9,
                              lambda band, coarse, full: runs.record(path, band, coarse, trim, tag, full), first_full=False)
    replayed = runs.replay(path, wave, ghz, trim, tag)
    replayed.pop("data", None)

    name = f"{tag}_whole_t{trim:02d}"
    period = 1 / (ghz * 1e9)
    stop = round(CHECK_SETTLE + MEASURED_CYCLES * period, 13)
    level = runs.level(lambda hint: whole_deck(name, runs.vdd, path, band, coarse, trim, stop, hint), f"{name}_op")
    data = runs.run(lambda hint: whole_deck(name, runs.vdd, path, band, coarse, trim, stop, hint, level), name, stop)
    whole = {"seed": seed, "ghz": ghz}
    for label, end in (("", stop), ("_short", SETTLE + MEASURED_CYCLES * period)):
        try:
            whole[f"result{label}"] = measure_run(window(data, 0.0, end), runs.vdd,
                                                  end - (MEASURED_CYCLES + 0.25) * period)
        except measure.MeasureError as error:
            whole[f"result{label}"] = None
            log(f"{name}: to {end * 1e9:.2f} ns, {error}")
    for end in np.arange(SETTLE + MEASURED_CYCLES * period, stop + 1e-12, 1e-9):
        try:
            part = window(data, 0.0, end)
            result = measure_run(part, runs.vdd, end - (MEASURED_CYCLES + 0.25) * period)
            log(f"{name}: to {end * 1e9:.2f} ns, spacing " + " ".join(f"{error:+.3f}" for error in result["spacing"].values())
                + ", duty " + " ".join(f"{pct:.2f}" for pct in result["duty"].values()))
        except measure.MeasureError as error:
            log(f"{name}: to {end * 1e9:.2f} ns, {error}")
    return {"seed": seed, "ghz": ghz, "band": band, "coarse": coarse, "replay": replayed, "whole": whole}


def check(runs, cells, avt, points, trims):
    """Figures of the replay against the whole path for CHECK_SEEDS at every frequency."""
    cases = [(ghz, seed) for seed in CHECK_SEEDS for ghz in FREQUENCIES_GHZ]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers()) as pool:
        found = list(pool.map(lambda case: compare(runs, cells, avt, case[0], points[case[0]], trims[case[0]], case[1]),
                              cases))
    figures = {}
    for case in found:
        tag = f"check_s{case['seed']:02d}_{round(case['ghz'] * 1000)}mhz"
        forms = {"replay": case["replay"] if case["replay"]["divides"] else None,
                 "whole": case["whole"]["result"], "whole_short": case["whole"]["result_short"]}
        for label, result in forms.items():
            figures[f"{tag}_{label}_divides"] = int(result is not None)
            if result is None:
                continue
            figures[f"{tag}_{label}_spacing_deg"] = max(abs(error) for error in result["spacing"].values())
            figures[f"{tag}_{label}_duty_min_pct"] = min(result["duty"].values())
            figures[f"{tag}_{label}_duty_max_pct"] = max(result["duty"].values())
            log(f"{tag} {label}: spacing " + " ".join(f"{error:+.3f}" for error in result["spacing"].values())
                + ", duty " + " ".join(f"{pct:.2f}" for pct in result["duty"].values()))
        if forms["replay"] is not None and forms["whole"] is not None:
            figures[f"{tag}_pair_diff_deg"] = max(abs(forms["replay"]["spacing"][output] - forms["whole"]["spacing"][output])
                                                  for output in OUTPUTS)
            figures[f"{tag}_duty_diff_pct"] = max(abs(forms["replay"]["duty"][output] - forms["whole"]["duty"][output])
                                                  for output in OUTPUTS)
        if forms["whole"] is not None:
            figures[f"{tag}_whole_clock_ghz"] = forms["whole"]["frequency"] / 1e9
    return figures


def recovered(entries):
    """The (frequency in MHz, seed) of every seeded run named in a list of retries or recoveries."""
    return sorted({(int(mhz), int(seed)) for entry in entries
                   for mhz, seed in re.findall(r"\bquad_(\d+)mhz_s(\d+)(?!\d)", entry)})


def main():
    folder = ngspice.work_folder()
    vdd = float(ngspice.corner_param("vdd"))
    avt = float(ngspice.corner_param("avt_mv_um"))
    rscale = float(ngspice.corner_param("rscale"))
    seeds = int(ngspice.corner_param("mismatch_seeds"))
    blocks = parse_blocks(os.environ.get("QUAD_BLOCKS"))
    if seeds < 1:
        raise measure.MeasureError(f"mismatch_seeds is {seeds}")
    log(f"mismatch on {', '.join(block for block in BLOCKS if block in blocks)}")
    cells = all_cells()
    runs = Runs(folder, vdd, rscale)

    # band, coarse and the calibrated trim without mismatch
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(FREQUENCIES_GHZ), workers())) as pool:
        found = dict(zip(FREQUENCIES_GHZ, pool.map(lambda ghz: nominal(runs, cells, avt, ghz), FREQUENCIES_GHZ)))
    figures, points, trims, nominal_runs = {}, {}, {}, []
    for ghz in FREQUENCIES_GHZ:
        point, window_found, divider = found[ghz]
        trim = division.pick(window_found, full_width({known: found[known][1] for known in FREQUENCIES_GHZ}, ghz))
        if trim is None:
            raise measure.MeasureError(f"no trim code divides {ghz} GHz without mismatch")
        tag = f"{round(ghz * 1000)}mhz"
        log(f"{ghz} GHz without mismatch: window {window_found}, trim {trim}")
        points[ghz], trims[ghz] = point, trim
        figures[f"band_{tag}"] = point["band"]
        figures[f"coarse_{tag}_v"] = point["coarse"]
        figures[f"trim_{tag}"] = trim
        figures[f"window_low_{tag}"] = window_found["low"]
        figures[f"window_high_{tag}"] = window_found["high"]
        result = divider.run(ghz, trim, None)
        if not result["divides"]:
            raise measure.MeasureError(f"the picked trim {trim} does not divide {ghz} GHz without mismatch")
        nominal_runs.append(dict(result, seed=-1))

    if os.environ.get("QUAD_CHECK"):
        figures |= check(runs, cells, avt, points, trims)
        figures["cpu_seconds"] = report.cpu_seconds()
        report.emit(figures)
        return

    # QUAD_SEEDS and QUAD_GHZ narrow a run to some seeds or one frequency, for debugging only
    chosen = parse_seeds(os.environ.get("QUAD_SEEDS"), seeds)
    frequencies = parse_frequencies(os.environ.get("QUAD_GHZ"))
    if chosen != list(range(seeds)) or len(frequencies) < len(FREQUENCIES_GHZ):
        log(f"partial run: seeds {chosen} at {frequencies} GHz")
    cases = [(ghz, seed) for seed in chosen for ghz in frequencies]
    # every run finishes, so that one failed seed does not hide the others
    outcomes, failures, unreached = [], [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = [pool.submit(simulate, runs, cells, avt, blocks, ghz, points, trims, seed) for ghz, seed in cases]
        for (ghz, seed), future in zip(cases, futures):
            try:
                outcomes.append(future.result())
            except OutOfReach as error:
                unreached.append(f"seed {seed} at {ghz} GHz: {error}")
            except (ngspice.SimulationError, measure.MeasureError) as error:
                failures.append(f"seed {seed} at {ghz} GHz: {error}")
    if failures:
        raise measure.MeasureError(f"{len(failures)} of {len(cases)} seeded runs failed: " + "; ".join(failures))

    undivided = [outcome for outcome in outcomes if not outcome["divides"]]
    divided = [outcome for outcome in outcomes if outcome["divides"]]
    for outcome in undivided:
        log(f"undivided: seed {outcome['seed']} at {outcome['ghz']} GHz, trim {outcome['trim']}, {outcome['reason']}")
    for text in unreached:
        log(f"frequency not reached: {text}")
    if not divided:
        raise measure.MeasureError(f"none of the {len(outcomes)} seeded runs divides")

    nominal_worst = worst_cases(nominal_runs)
    figures["nominal_spacing_err_deg"] = nominal_worst["spacing_err_deg"]
    figures["nominal_duty_min_pct"] = nominal_worst["duty_min_pct"]
    figures["nominal_duty_max_pct"] = nominal_worst["duty_max_pct"]
    figures["undivided_runs"] = len(undivided)
    figures["unreached_runs"] = len(unreached)
    figures |= worst_cases(divided)
    figures["spacing_rms_deg"] = spacing_rms(divided)
    for ghz in frequencies:
        tag = f"{round(ghz * 1000)}mhz"
        here = [outcome for outcome in divided if outcome["ghz"] == ghz]
        if not here:
            log(f"no seeded run divides at {ghz} GHz, so it has no spacing figures")
            continue
        figures[f"spacing_err_{tag}_deg"] = worst_cases(here)["spacing_err_deg"]
        figures[f"spacing_rms_{tag}_deg"] = spacing_rms(here)

    # every replayed run has a tail current, divided or not
    tails = {outcome["ghz"]: outcome["tail_a"] for outcome in nominal_runs}
    spread = tail_spread(outcomes, tails)
    for ghz in frequencies:
        figures[f"tail_{round(ghz * 1000)}mhz_ua"] = 1e6 * tails[ghz]
    figures["tail_spread_pct"] = abs(spread["spread_pct"])
    figures["tail_spread_seed"] = spread["seed"]
    figures["tail_spread_ghz"] = spread["ghz"]
    log(f"largest tail departure {spread['spread_pct']:+.3f}% (seed {spread['seed']}, {spread['ghz']} GHz)")
    if spread["sigma_pct"] is not None:
        figures["tail_sigma_pct"] = spread["sigma_pct"]
    for ghz, sigma in spread["sigma_by_ghz"].items():
        figures[f"tail_sigma_{round(ghz * 1000)}mhz_pct"] = sigma
    offsets = [outcome["clock"] / (outcome["ghz"] * 1e9) - 1 for outcome in outcomes]
    figures["clock_offset_max_pct"] = 100 * max(abs(offset) for offset in offsets)
    figures["band_min"] = min(outcome["band"] for outcome in outcomes)
    figures["band_max"] = max(outcome["band"] for outcome in outcomes)
    figures["coarse_min_v"] = min(outcome["coarse"] for outcome in outcomes)
    figures["coarse_max_v"] = max(outcome["coarse"] for outcome in outcomes)
    figures["replay_error_mv"] = 1e3 * max(outcome["replay_error_v"] for outcome in outcomes + nominal_runs)
    figures["replay_skew_fs"] = 1e15 * max(outcome["replay_skew_s"] for outcome in outcomes + nominal_runs)
    figures["step_retries"] = len(runs.retries)
    figures["recoveries"] = len(runs.recoveries)
    figures["recovered_runs"] = len(recovered(runs.retries + runs.recoveries))
    for text in runs.recoveries:
        log(f"recovery: {text}")
    figures["runs"] = len(runs.cpu)
    figures["cpu_seconds"] = report.cpu_seconds()
    report.emit(figures)


if __name__ == "__main__":
    report.run(main, "quad bench")
