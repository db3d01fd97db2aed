import concurrent.futures
import math
import os
import pathlib
import re
import sys

import numpy as np

from pllsim import measure, ngspice, oscillation
from pllsim import params as parameter_file

ROOT = pathlib.Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
REFERENCE = 250e6
BAND = (10e3, 125e6)
MULTIPLIERS = {26: (0, 0), 28: (1, 0), 30: (0, 1), 32: (1, 1)}
SOURCES = ("osc", "bias", "pump", "rp", "ref", "pfd_fb", "div_buf")
# sensitivity figure, not a row: the model cards carry no flicker parameters
FLICKER_SCALE = 10.0

# oscillator kicks
SETTLE = 1.5e-9
STEPS_PER_CYCLE = 200
SAMPLES = 16
KICK_WIDTH = 2e-12
KICK_CHARGE = 1e-15
CONTROL_CHARGE = 0.5e-15
RING = ("p0", "n0", "p1", "n1", "ck", "ckb")
STAGE_OUTPUT = {"vp0": "p0", "vn0": "p0", "vp1": "p1", "vn1": "p1", "vp2": "ck", "vn2": "ck"}
CONTROL = ("pc", "nc")
RING_KICKS = 12
RAIL_KICKS = 6
CONTROL_KICKS = 4
LINEARITY_GROUPS = 2
LINEARITY_NODES = ("ck", "p1")
RING_SPACING = 3
CONTROL_SPACING = 5
RING_SETTLE = 1.2
CONTROL_SETTLE = 2.1
# a kick on a crossing can push the node back over mid-level for about a picosecond, so crossings closer than
# this share of a period count as one edge
GLITCH_SHARE = 0.1

# device noise, one-sided PSD read at these frequencies
NOISE_SWEEP = "dec 1 1k 1g"
# ngspice refuses .noise under KLU, so the noise decks select Sparse whatever the corner header sets
NOISE_SOLVER = ".options sparse"
NOISE_POINTS = 7
CELLS_PER_DECK = 60

# bias noise on vbn, and the oscillator's gain from vbn by a current pushed into it
VBN_SWEEP = "dec 1 1k 100meg"
VBN_POINTS = 6
VBN_CURRENT = 3e-6
VBN_STOP = 1.1e-9
VBN_SETTLE = 0.5e-9
VBN_STEP = 1.5e-12

# edges outside the oscillator
RAMP = 1e-9
# the edges read follow the second reference edge, so the run ends 1.5 ns after it
SECOND_REFERENCE = 2 * RAMP + 1 / REFERENCE
PFD_STOP = SECOND_REFERENCE + 1.5e-9
# 2 ps moves jitter_pfd_fb_ps by 4% for half the CPU of 1 ps, the retry step
PFD_STEP = 2e-12
PFD_FALLBACK_STEP = 1e-12
REFERENCE_EDGE = 20e-12
SOURCE_OHMS = 50.0
EDGE_MARGIN = 10e-12
MINIMUM_SWING = 0.05
DETECTOR_WINDOW = 150e-12


class NoiseError(ValueError):
    pass


def frequency_grid(band=BAND, per_decade=200):
    low, high = band
    if not 0 < low < high:
        raise NoiseError(f"the band {band} is not an increasing pair of positive frequencies")
    count = int(math.ceil(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def rms(frequency, psd, band=BAND):
    """Root of a one-sided PSD integrated over band, interpolated linearly against log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
        raise NoiseError("frequency and PSD must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise NoiseError("a frequency or PSD value is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("frequency must be positive and increase")
    if np.any(psd < 0):
        raise NoiseError("a PSD value is negative")
    if band[0] < frequency[0] * (1 - 1e-9) or band[1] > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"the spectrum covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not the band {band}")
    grid = frequency_grid(band)
    values = np.interp(np.log(grid), np.log(frequency), psd)
    return float(math.sqrt(np.trapezoid(values, grid)))


def jitter_from_phase_noise(frequency, ssb_dbc, carrier, band=BAND):
    """RMS timing jitter in seconds of a carrier with single-sideband phase noise L(f) in dBc/Hz."""
    timing = 2 * 10 ** (np.asarray(ssb_dbc, dtype=float) / 10) / (2 * math.pi * carrier) ** 2
    return rms(frequency, timing, band)


def phase_noise_dbc(timing_psd, carrier):
    """L(f) in dBc/Hz of a carrier whose edges move with the one-sided timing PSD (s^2/Hz)."""
    return 10 * np.log10((2 * math.pi * carrier) ** 2 * np.asarray(timing_psd, dtype=float) / 2)


class Loop:
    """The linear charge-pump loop with the parameter file's values; gains in Hz/V, currents in A."""

    def __init__(self, kf, kc, ip, ii, rp, crip, cint, n, reference=REFERENCE, sampled=True):
        values = dict(kf=kf, kc=kc, ip=ip, ii=ii, rp=rp, crip=crip, cint=cint, n=n, reference=reference)
        for name, value in values.items():
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise NoiseError(f"loop value {name} = {value!r} must be a positive number")
        self.__dict__.update(values)
        self.sampled = sampled

    @classmethod
    def from_params(cls, params, band, n, coarse=None, **options):
        """The loop at a band; with coarse, Kf and the local Kc at that coarse voltage, else at vmid."""
        key = f"{band:02d}"
        names = [f"osc_kf_{key}", f"osc_kc_{key}", "ip_up", "ip_dn", "ii_up", "ii_dn", "rp", "crip", "cint"]
        names += ["vmid"] if coarse is not None else []
        missing = [name for name in names if name not in params]
        if missing:
            raise NoiseError(f"the parameter file lacks {', '.join(missing)}")
        kf, kc = params[f"osc_kf_{key}"], params[f"osc_kc_{key}"]
        if coarse is not None:
            try:
                kf = parameter_file.fine_gain(params, band, coarse)
            except parameter_file.ParamsError as error:
                raise NoiseError(str(error)) from None
            kc += 2 * params.get(f"osc_kc2_{key}", 0.0) * (coarse - params["vmid"])
        return cls(kf=kf, kc=kc,
                   ip=(params["ip_up"] + params["ip_dn"]) / 2, ii=(params["ii_up"] + params["ii_dn"]) / 2,
                   rp=params["rp"], crip=params["crip"], cint=params["cint"], n=n, **options)

    def fine_impedance(self, s):
        return self.rp / (1 + s * self.rp * self.crip)

    def gain(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        gain = (self.kf * self.ip * self.fine_impedance(s) + self.kc * self.ii / (s * self.cint)) / (self.n * s)
        if self.sampled:
            # the detector acts once a reference period, taken as a zero-order hold
            period = 1 / self.reference
            gain = gain * (1 - np.exp(-s * period)) / (s * period)
        return gain

    def shaping(self, frequency):
        """Squared magnitude from each kind of source to the output's timing.

        osc and input are timing to timing, fine and coarse are current into
        that node (A) to timing (s)."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        gain = self.gain(frequency)
        closed = 1 / (1 + gain)
        oscillator = self.n * self.reference
        return {
            "osc": np.abs(closed) ** 2,
            "input": np.abs(gain * closed) ** 2,
            "fine": np.abs(self.kf * self.fine_impedance(s) / (s * oscillator) * closed) ** 2,
            "coarse": np.abs(self.kc / (s * s * self.cint * oscillator) * closed) ** 2,
        }


def kick_steps(edges, series, kicks, settle):
    """Timing steps (s, later edges positive) that each kick leaves on an oscillator's edges.

    edges are crossing times of one or more edge series (series labels each edge),
    kicks the kick times and settle the time after each kick (one value, or one a
    kick) before its edges count. Each step comes from the settled edges between
    the kick and its neighbours, fitted by one period, one offset a series and one
    offset a side, so a slow drift of the period over the run does not enter.
    Returns the steps in kick order and the rms residual over all fits."""
    edges = np.asarray(edges, dtype=float)
    series = np.asarray(series)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or edges.shape != series.shape or kicks.ndim != 1:
        raise NoiseError("edges and series must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(kicks))):
        raise NoiseError("an edge or kick time is not finite")
    if kicks.size == 0:
        raise NoiseError("no kicks")
    settle = np.broadcast_to(np.asarray(settle, dtype=float), kicks.shape)
    order = np.argsort(kicks)
    sorted_kicks, sorted_settle = kicks[order], settle[order]

    labels = sorted(set(series.tolist()))
    counts = np.zeros(edges.size)
    for label in labels:
        chosen = np.nonzero(series == label)[0]
        chosen = chosen[np.argsort(edges[chosen])]
        counts[chosen] = np.arange(chosen.size)

    steps = np.empty(kicks.size)
    squares, total = 0.0, 0
    for index, kick in enumerate(sorted_kicks):
        if index > 0:
            start = sorted_kicks[index - 1] + sorted_settle[index - 1]
        else:
            start = kick - (sorted_kicks[1] - kick if kicks.size > 1 else 4 * sorted_settle[0])
        if index + 1 < kicks.size:
            stop = sorted_kicks[index + 1]
        else:
            stop = kick + (kick - sorted_kicks[index - 1] if kicks.size > 1 else 4 * sorted_settle[0])
        before = (edges > start) & (edges < kick)
        after = (edges > kick + sorted_settle[index]) & (edges < stop)
        chosen = before | after
        if np.count_nonzero(before) < 1 or np.count_nonzero(after) < 1 or np.count_nonzero(chosen) < 2 + len(labels):
            raise NoiseError(f"kick {index} has too few settled edges on one side")
        columns = [counts[chosen] - counts[chosen].mean(), after[chosen].astype(float)]
        columns += [(series[chosen] == label).astype(float) for label in labels]
        matrix = np.column_stack(columns)
        target = edges[chosen] - edges[chosen].mean()
        solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
        if rank < matrix.shape[1]:
            raise NoiseError(f"kick {index}: the edges on its two sides do not define a step")
        steps[order[index]] = solution[1]
        squares += float(np.sum((matrix @ solution - target) ** 2))
        total += target.size
    return steps, math.sqrt(squares / total)


def periodic(phases, values, at):
    """Periodic linear interpolation of values known at phases (cycles, any range) at the phases at."""
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    values = np.asarray(values, dtype=float)
    if phases.size == 0 or phases.shape != values.shape:
        raise NoiseError("phases and values must be of equal, nonzero length")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    wrapped_phases = np.concatenate([[phases[-1] - 1], phases, [phases[0] + 1]])
    wrapped_values = np.concatenate([[values[-1]], values, [values[0]]])
    return np.interp(np.mod(np.asarray(at, dtype=float), 1.0), wrapped_phases, wrapped_values)


def oscillator_psd(frequency, sensitivity, white, flicker):
    """One-sided timing PSD (s^2/Hz) of a free-running oscillator.

    sensitivity[j, k] is the timing shift per injected charge (s/C) of device j's
    noise current at sample k of the cycle, white[j, k] and flicker[j, k] the
    white PSD (A^2/Hz) and flicker coefficient (A^2, PSD = flicker / f) of that
    current at the bias of sample k. The samples are equally spaced in time."""
    sensitivity, white, flicker = (np.asarray(value, dtype=float) for value in (sensitivity, white, flicker))
    if not sensitivity.shape == white.shape == flicker.shape or sensitivity.ndim != 2:
        raise NoiseError("sensitivity, white and flicker must be arrays of one shape, devices by samples")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("a noise PSD is negative")
    white_rate = float(np.sum(np.mean(sensitivity ** 2 * white, axis=1)))
    flicker_rate = float(np.sum(np.mean(sensitivity * np.sqrt(flicker), axis=1) ** 2))
    frequency = np.asarray(frequency, dtype=float)
    return (white_rate + flicker_rate / frequency) / (2 * math.pi * frequency) ** 2


def edge_variance(white, capacitance, swing, slope, conductance=0.0):
    """Variance (s^2) of one edge's crossing time from white noise current on its node.

    The node's noise (white, A^2/Hz one-sided) is integrated on its capacitance from
    the start of the edge to its crossing, half the swing over the slope. A node with
    conductance to the held terminals around it stops integrating after a few of its
    own time constants, and its variance settles at white / (4 G C)."""
    if not capacitance > 0 or slope == 0:
        raise NoiseError("an edge needs a positive capacitance and a slope")
    window = abs(swing) / 2 / abs(slope)
    rate = 2 * max(conductance, 0.0) / capacitance
    if rate * window < 1e-6:
        voltage = white / 2 * window / capacitance ** 2
    else:
        voltage = white / 2 / capacitance ** 2 * (1 - math.exp(-rate * window)) / rate
    return voltage / slope ** 2


def averaged_variance(psd, window):
    """Variance of white noise (one-sided PSD) averaged over a window of time."""
    if not window > 0:
        raise NoiseError("the averaging window must be positive")
    return psd / 2 / window


def sampled_psd(frequency, variance, rate):
    """One-sided PSD (s^2/Hz) of independent timing errors of the given variance, one every 1/rate."""
    return np.full(np.shape(frequency), 2 * variance / rate)


def fit_spectrum(frequency, density):
    """White PSD and flicker coefficient from an .noise sweep of a noise density (A/sqrt(Hz))."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(density, dtype=float) ** 2
    white = float(psd[-1])
    low = frequency <= 1e6
    flicker = float(np.median(np.clip(psd[low] - white, 0, None) * frequency[low]))
    return white, flicker


# netlists

DEVICE = re.compile(r"^(n\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(nmos_lvt|pmos_lvt)\b(.*)$", re.I)
RESISTOR = re.compile(r"^(r\S*)\s+(\S+)\s+(\S+)\s+(\S+)", re.I)
CAPACITOR = re.compile(r"^(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)", re.I)
INSTANCE = re.compile(r"^(x\S*)\s+(.*)$", re.I)
RAILS = {"0", "vss"}


def read_library(texts):
    """Subcircuits by name: ports, devices, resistors and instances, from netlist texts."""
    library = {}
    current = None
    for text in texts:
        for raw in text.splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                current = {"ports": [word.lower() for word in words[2:]], "devices": [], "resistors": [],
                           "capacitors": [], "instances": []}
                library[words[1].lower()] = current
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                device, instance = DEVICE.match(line), INSTANCE.match(line)
                resistor, capacitor = RESISTOR.match(line), CAPACITOR.match(line)
                if device:
                    name, d, g, s, b, model, rest = device.groups()
                    current["devices"].append({"name": name.lower(), "d": d.lower(), "g": g.lower(), "s": s.lower(),
                                               "b": b.lower(), "model": model.lower(), "size": rest.strip()})
                elif resistor:
                    name, a, b, value = resistor.groups()
                    current["resistors"].append({"name": name.lower(), "a": a.lower(), "b": b.lower(), "value": value})
                elif capacitor:
                    name, a, b, value = capacitor.groups()
                    current["capacitors"].append({"name": name.lower(), "a": a.lower(), "b": b.lower(), "value": value})
                elif instance:
                    parts = instance.group(2).split()
                    current["instances"].append({"name": instance.group(1).lower(), "nodes": [p.lower() for p in parts[:-1]],
                                                 "cell": parts[-1].lower()})
    return library


def flatten(library, cell, instance, connections):
    """Devices, resistors and capacitors of one instance with ngspice's flat node names (xa.xb.node)."""
    if cell not in library:
        raise NoiseError(f"subcircuit {cell} is not in the netlist")
    body = library[cell]
    if len(connections) != len(body["ports"]):
        raise NoiseError(f"{instance}: {len(connections)} nodes for the {len(body['ports'])} ports of {cell}")
    names = dict(zip(body["ports"], connections))

    def node(local):
        if local in names:
            return names[local]
        return "0" if local in RAILS else f"{instance}.{local}"

    devices = [dict(item, name=f"{instance}.{item['name']}", **{role: node(item[role]) for role in "dgsb"})
               for item in body["devices"]]
    resistors, capacitors = ([dict(item, name=f"{instance}.{item['name']}", a=node(item["a"]), b=node(item["b"]))
                              for item in body[kind]] for kind in ("resistors", "capacitors"))
    for inner in body["instances"]:
        more = flatten(library, inner["cell"], f"{instance}.{inner['name']}", [node(n) for n in inner["nodes"]])
        devices += more[0]
        resistors += more[1]
        capacitors += more[2]
    return devices, resistors, capacitors


def component_value(value, corner):
    """A resistor's or capacitor's value from a netlist expression such as {8.2k*rscale} or {cwire}."""
    text = value.strip("{}' ").lower()
    suffix = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    total = 1.0
    for factor in text.split("*"):
        factor = factor.strip()
        if factor in corner:
            total *= corner[factor]
            continue
        match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?:ohm)?", factor)
        if not match:
            raise NoiseError(f"cannot read the component value {value!r}")
        total *= float(match.group(1)) * suffix.get(match.group(2) or "", 1.0)
    return total


# device noise

def noise_deck(cells, name, includes):
    """Each cell is one device with every terminal on a source, or with its source
    node left to a degeneration resistor; the drain current is sensed by a zero-volt
    source and turned to a voltage by a unit transresistance for .noise."""
    lines = [f"* device noise {name}", includes, NOISE_SOLVER, "Vin in 0 dc 0 ac 1", "Rin in 0 1k"]
    senses = []
    for index, cell in enumerate(cells):
        device, voltages = cell["device"], cell["voltages"]
        prefix = f"c{index}"
        terminal = {}
        for role in "dgsb":
            if role == "s" and cell.get("degeneration"):
                continue
            lines.append(f"V{prefix}{role} {prefix}{role}x 0 {voltages[device[role]]:.6f}")
            terminal[role] = f"{prefix}{role}x"
        terminal["s"] = terminal.get("s", f"{prefix}s")
        lines.append(f"V{prefix}sense {prefix}dx {prefix}d 0")
        lines.append(f"N{prefix} {prefix}d {terminal['g']} {terminal['s']} {terminal['b']} {device['model']} {device['size']}")
        lines.append(f"H{prefix} {prefix}o 0 V{prefix}sense 1")
        if cell.get("degeneration"):
            resistor, rail_voltage = cell["degeneration"]
            lines.append(f"V{prefix}r {prefix}r 0 {rail_voltage:.6f}")
            lines.append(f"R{prefix} {prefix}s {prefix}r {resistor}")
        senses.append(f"i(v{prefix}sense)")
    control = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10", "dc vin 0 1m 1m",
               f"wrdata {name}.dat {' '.join(senses)}", "unset wr_vecnames", "set appendwrite"]
    for index in range(len(cells)):
        control += [f"noise v(c{index}o) vin {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                    f"wrdata {name}_spectra.dat onoise_spectrum"]
    control.append(".endc")
    return "\n".join(lines + control + [".end"]) + "\n"


def device_noise(cells, folder, name, includes, workers=2):
    """White PSD and flicker coefficient of each cell's drain current, in order."""
    chunks = [cells[start:start + CELLS_PER_DECK] for start in range(0, len(cells), CELLS_PER_DECK)]

    def one(index):
        chunk = chunks[index]
        deck_name = f"{name}_{index:02d}"
        spectra_path = pathlib.Path(folder) / f"{deck_name}_spectra.dat"
        spectra_path.unlink(missing_ok=True)
        data = ngspice.run(noise_deck(chunk, deck_name, includes), folder, deck_name)
        rows = read_spectra(spectra_path, len(chunk))
        results = []
        for position in range(len(chunk)):
            frequency, density = rows[position]
            white, flicker = fit_spectrum(frequency, density)
            results.append({"white": white, "flicker": flicker})
        return results, data["cpu_seconds"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(one, range(len(chunks))))
    results = [item for chunk, _ in outcomes for item in chunk]
    return results, sum(seconds for _, seconds in outcomes)


def read_spectra(path, count):
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise NoiseError(f"{path.name}, line {number}: unparsed {line.strip()!r}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise NoiseError(f"{path.name}, line {number}: expected a frequency and a finite density")
        rows.append(values)
    if len(rows) != count * NOISE_POINTS:
        raise NoiseError(f"{path.name} holds {len(rows)} rows, not {count * NOISE_POINTS}")
    table = np.array(rows).reshape(count, NOISE_POINTS, 2)
    if not np.allclose(table[:, :, 0], table[0, :, 0]):
        raise NoiseError(f"{path.name}: the sweeps do not share their frequencies")
    return [(table[index, :, 0], table[index, :, 1]) for index in range(count)]


def cell_for(device, voltages, resistors, corner, keep_nodes):
    """An isolated device at sampled voltages; a source node that only a resistor to a
    rail holds keeps that resistor, so its noise and the degeneration are included."""
    cell = {"device": device, "voltages": voltages}
    source = device["s"]
    if source not in keep_nodes and source not in RAILS:
        tied = [r for r in resistors if source in (r["a"], r["b"])]
        if len(tied) == 1:
            other = tied[0]["b"] if tied[0]["a"] == source else tied[0]["a"]
            cell["degeneration"] = (f"{component_value(tied[0]['value'], corner):.6g}", voltages[other])
    return cell


# oscillator operating point

def lock_point(params, mult):
    """Band nearest the target at vmid, and the coarse voltage that puts that band on target."""
    target = mult * REFERENCE
    bands = {int(name[6:]): value for name, value in params.items() if re.fullmatch(r"osc_f_\d\d", name)}
    if not bands:
        raise NoiseError("the parameter file has no osc_f_NN entry")
    band = min(bands, key=lambda key: abs(bands[key] - target))
    key = f"{band:02d}"
    for name in (f"osc_kc_{key}", f"osc_kf_{key}", "vmid"):
        if name not in params:
            raise NoiseError(f"the parameter file lacks {name}")
    kc, kc2 = params[f"osc_kc_{key}"], params.get(f"osc_kc2_{key}", 0.0)
    error = target - bands[band]
    if kc2 and kc * kc + 4 * kc2 * error >= 0:
        shift = (-kc + math.sqrt(kc * kc + 4 * kc2 * error)) / (2 * kc2)
    else:
        shift = error / kc
    return band, params["vmid"] + shift, params["vmid"]


def kick_plan(period, linearity_groups=LINEARITY_GROUPS, ring_kicks=RING_KICKS):
    """Kick times, nodes and charges. Fractions of a period follow the golden ratio so
    that each node's kicks fall at spread phases. The linearity kicks come in threes
    at one fraction (q, -q, 2q) so that they meet nearly the same phase."""
    ring = [(RING[index % len(RING)], KICK_CHARGE) for index in range(ring_kicks)]
    rails = [(("vp0", "vn0", "vp1", "vn1", "vp2", "vn2")[index % 6], KICK_CHARGE) for index in range(RAIL_KICKS)]
    golden = (math.sqrt(5) - 1) / 2
    plan = []
    time = SETTLE + period
    slot = 0
    for node, charge in ring + rails:
        plan.append({"node": node, "charge": charge, "time": time + (slot * golden % 1.0) * period, "role": "isf"})
        time += RING_SPACING * period
        slot += 1
    for index in range(linearity_groups):
        node = LINEARITY_NODES[index % len(LINEARITY_NODES)]
        fraction = slot * golden % 1.0
        slot += 1
        for charge in (KICK_CHARGE, -KICK_CHARGE, 2 * KICK_CHARGE):
            plan.append({"node": node, "charge": charge, "time": time + fraction * period, "role": f"linearity{index}"})
            time += RING_SPACING * period
    for index in range(CONTROL_KICKS):
        plan.append({"node": CONTROL[index % 2], "charge": CONTROL_CHARGE, "time": time + (slot * golden % 1.0) * period,
                     "role": "isf"})
        time += CONTROL_SPACING * period
        slot += 1
    return plan, time + period


def kick_sources(plan):
    lines = []
    for node in sorted({kick["node"] for kick in plan}):
        points = ["0 0"]
        for kick in (k for k in plan if k["node"] == node):
            peak = 2 * kick["charge"] / KICK_WIDTH
            start = kick["time"] - KICK_WIDTH / 2
            points += [f"{start:.6e} 0", f"{kick['time']:.6e} {peak:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
        lines.append(f"Ikick_{node} 0 {global_node(node)} pwl({' '.join(points)})")
    return lines


def oscillator_deck(band, coarse, fine, vdd, includes, plan, stop, step, vectors, name):
    """The vco bench's deck with its loads, and the kicks."""
    base = oscillation.deck(band, coarse, fine, vdd, includes, name)
    head, marker, _ = base.partition(".options method=trap")
    if not marker:
        raise NoiseError("the vco bench's deck no longer has the expected analysis line")
    lines = [head.rstrip(),
             f'.include "{ROOT}/analog/pre.sp"' if "pre.sp" not in head else "",
             *kick_sources(plan),
             ".options method=trap",
             ngspice.control_block(f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", vectors, name),
             ".end"]
    return "\n".join(line for line in lines if line) + "\n"


def increasing(data):
    """A run without the repeated time point that ngspice can write at the end of a transient."""
    keep = np.concatenate([[True], np.diff(data["time"]) > 0])
    return {key: values[keep] if isinstance(values, np.ndarray) and values.shape == keep.shape else values
            for key, values in data.items()}


def without_glitches(times, rising, gap):
    """Crossing times and directions (in time order) without the glitches: each pair of neighbouring
    crossings closer than gap is dropped, taken from the earliest on, so that of a run of close crossings
    the last one stays when their count is odd. Returns the kept times and directions and the dropped times.
    Crossings gap or more apart are all kept and none is moved."""
    times, rising = np.asarray(times, dtype=float), np.asarray(rising, dtype=bool)
    if times.ndim != 1 or times.shape != rising.shape:
        raise NoiseError("crossing times and directions must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(times)) and np.all(np.diff(times) >= 0)):
        raise NoiseError("crossing times must be finite and in order")
    if not (np.isfinite(gap) and gap > 0):
        raise NoiseError(f"a glitch gap of {gap!r} s is not positive")
    keep = np.ones(times.size, dtype=bool)
    index = 0
    while index + 1 < times.size:
        if times[index + 1] - times[index] < gap:
            keep[index:index + 2] = False
            index += 2
        else:
            index += 1
    return times[keep], rising[keep], times[~keep]


def crossing_times(data, node, edge="rise", start=0.0, gap=None):
    """Crossings of node through its mid-level from start on; with gap, those of a kick's glitch (see
    without_glitches) are left out."""
    time, signal = np.asarray(data["time"], dtype=float), np.asarray(data[node], dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise measure.MeasureError(f"{node} is not sampled with the run's time")
    keep = time >= start
    if np.count_nonzero(keep) < 2 or not np.all(np.isfinite(signal[keep])):
        raise measure.MeasureError(f"{node} has no finite record from {start * 1e9:.3f} ns")
    level = (signal[keep].max() + signal[keep].min()) / 2
    if gap is None:
        return measure.crossings(time[keep], signal[keep], level, edge)
    if edge not in ("rise", "fall", "both"):
        raise NoiseError(f"edge must be rise, fall or both, not {edge!r}")
    rises = measure.crossings(time[keep], signal[keep], level, "rise")
    falls = measure.crossings(time[keep], signal[keep], level, "fall")
    times = np.concatenate([rises, falls])
    order = np.argsort(times, kind="stable")
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])[order]
    times, rising, dropped = without_glitches(times[order], rising, gap)
    if dropped.size:
        print(f"{node}: {dropped.size} crossings within {gap * 1e12:.3g} ps of a neighbour dropped as a kick's "
              f"glitch, near {', '.join(f'{moment * 1e9:.3f}' for moment in dropped[::2])} ns", file=sys.stderr)
    if edge == "rise":
        return times[rising]
    if edge == "fall":
        return times[~rising]
    return times


def oscillator(folder, params, mult, includes, corner, library, linearity_groups=LINEARITY_GROUPS,
               ring_kicks=RING_KICKS):
    """The kicked run's deck at the multiplier's lock point, with the devices whose noise it weighs."""
    vdd = corner["vdd"]
    band, coarse, fine = lock_point(params, mult)
    period = 1 / (mult * REFERENCE)
    plan, stop = kick_plan(period, linearity_groups, ring_kicks)
    step = period / STEPS_PER_CYCLE

    ports = ["vddvco", "0", "coarse", "fine", "vbn", "band0", "band1", "band2", "band3", "ck", "ckb"]
    devices, resistors, _ = flatten(library, "vco", "xvco", ports)
    kicked = {global_node(node) for node in RING + tuple(STAGE_OUTPUT) + CONTROL}
    noisy = [d for d in devices if (d["d"] in kicked or d["s"] in kicked) and d["d"] != d["s"]]
    missing = kicked - {d[role] for d in devices for role in "ds"}
    if missing:
        raise NoiseError(f"the oscillator has no device on {', '.join(sorted(missing))}")
    chain = buffer_chain(library)
    nodes = sorted({d[role] for d in noisy + chain[0] for role in "dgsb"}
                   | {r[end] for r in resistors + chain[1] + chain[2] for end in "ab"})
    nodes = [node for node in nodes if node != "0"]
    vectors = [f"v({node})" for node in nodes]
    name = f"osc_kicks_m{mult}"
    deck = oscillator_deck(band, coarse, fine, vdd, includes, plan, stop, step, vectors, name)
    return {"band": band, "coarse": coarse, "fine": fine, "plan": plan, "period": period, "stop": stop,
            "deck": deck, "name": name, "noisy": noisy, "resistors": resistors, "chain": chain}


def global_node(node):
    return node if node in ("ck", "ckb") else f"xvco.{node}"


def node_name(node):
    return node[len("xvco."):] if node.startswith("xvco.") else node


def analyse_kicks(data, setup):
    """Timing step per charge for every kick, and each kicked node's phase reference."""
    plan = setup["plan"]
    first_kick = plan[0]["time"]
    gap = GLITCH_SHARE * setup["period"]
    ck_rises = crossing_times(data, "ck", "rise", start=SETTLE / 2, gap=gap)
    ckb_rises = crossing_times(data, "ckb", "rise", start=SETTLE / 2, gap=gap)
    edges = np.concatenate([ck_rises, ckb_rises])
    series = np.concatenate([np.zeros(ck_rises.size, int), np.ones(ckb_rises.size, int)])
    period = float(np.median(np.diff(ck_rises[ck_rises < first_kick])))
    kicks = np.array([kick["time"] for kick in plan])
    settle = np.array([(CONTROL_SETTLE if kick["node"] in CONTROL else RING_SETTLE) * period for kick in plan])
    steps, residual = kick_steps(edges, series, kicks, settle)

    # each node's rising crossing against ck's, before the first kick
    before = ck_rises[ck_rises < first_kick - period]
    anchor = float(before[-1])
    offsets = {}
    for node in RING:
        rises = crossing_times(data, global_node(node), "rise", start=SETTLE / 2)
        rises = rises[rises <= anchor + period]
        offsets[node] = float(((rises[-1] - anchor) / period) % 1.0)
    for rail, output in STAGE_OUTPUT.items():
        offsets[rail] = offsets[output]

    kick_results = []
    for kick, shift in zip(plan, steps):
        previous = ck_rises[np.searchsorted(ck_rises, kick["time"]) - 1]
        phase = ((kick["time"] - previous) / period - offsets.get(kick["node"], 0.0)) % 1.0
        kick_results.append({**kick, "phase": phase, "step": float(shift), "sensitivity": float(shift / kick["charge"])})
    return kick_results, offsets, anchor, period, residual


def sensitivity_functions(kicks):
    """The node families' timing shift per charge against phase (cycles after the node's own rise)."""
    families = {"ring": RING, "vp": ("vp0", "vp1", "vp2"), "vn": ("vn0", "vn1", "vn2")}
    functions = {}
    for family, members in families.items():
        chosen = [k for k in kicks if k["node"] in members and abs(k["charge"]) == KICK_CHARGE]
        if len(chosen) < 2:
            raise NoiseError(f"fewer than two kicks on the {family} nodes")
        functions[family] = (np.array([k["phase"] for k in chosen]), np.array([k["sensitivity"] for k in chosen]))
    for node in CONTROL:
        chosen = [k["sensitivity"] for k in kicks if k["node"] == node]
        if not chosen:
            raise NoiseError(f"no kick on {node}")
        functions[node] = float(np.mean(chosen))
    return functions


def node_sensitivity(functions, offsets, node, phases):
    """Timing shift per charge into a node at cycle phases measured from ck's rise."""
    local = node_name(node)
    if local in RING or local in ("ck", "ckb"):
        return periodic(*functions["ring"], np.asarray(phases) - offsets[local])
    if local in STAGE_OUTPUT:
        family = "vp" if local.startswith("vp") else "vn"
        return periodic(*functions[family], np.asarray(phases) - offsets[local])
    if local in CONTROL:
        return np.full(np.shape(phases), functions[local])
    return np.zeros(np.shape(phases))


def linearity(kicks, scale):
    """Second-order part of the ring's response, from each linearity group of q, -q and 2q
    kicks, as a share of scale (the ring's rms sensitivity).

    With step = a q + b q^2, the q and -q kicks give b q, and the 2q kick is checked
    against the a + 2 b q that they predict. Returns the largest b q and the largest
    miss of the 2q kick, both over scale, and the widest spread of phase within a
    group (cycles), past a few hundredths of which the groups mean little."""
    if not scale > 0:
        raise NoiseError("the ring has no sensitivity to compare with")
    second, miss, spread = 0.0, 0.0, 0.0
    groups = sorted({k["role"] for k in kicks if k["role"].startswith("linearity")})
    if not groups:
        raise NoiseError("no kick to check linearity against")
    for group in groups:
        members = {k["charge"]: k for k in kicks if k["role"] == group}
        if sorted(members) != sorted([KICK_CHARGE, -KICK_CHARGE, 2 * KICK_CHARGE]):
            raise NoiseError(f"{group} lacks one of its q, -q and 2q kicks")
        plus, minus, double = (members[charge]["sensitivity"] for charge in (KICK_CHARGE, -KICK_CHARGE, 2 * KICK_CHARGE))
        second = max(second, abs(plus - minus) / 2 / scale)
        miss = max(miss, abs(double - (3 * plus - minus) / 2) / scale)
        phases = np.array([k["phase"] for k in members.values()])
        offsets = (phases - phases[0] + 0.5) % 1.0 - 0.5
        spread = max(spread, float(offsets.max() - offsets.min()))
    return second, miss, spread


# edges of the buffers, detector and feedback divider

def buffer_chain(library):
    parts = [flatten(library, cell, instance, nodes) for cell, instance, nodes in (
        ("div2", "xdiv", ["vddload", "0", "ck", "ckb", "vtail", "trim0", "trim1", "trim2", "trim3", "i", "ib", "q", "qb"]),
        ("c2c", "xc2c0", ["vddload", "0", "i", "ib", "p0"]),
        ("c2c", "xc2c180", ["vddload", "0", "ib", "i", "p180"]),
        ("drv", "xdrv0", ["vddload", "0", "p0", "clk0"]))]
    devices, resistors, capacitors = (sum((part[index] for part in parts), []) for index in range(3))
    return devices, resistors, capacitors + [{"name": "clane0", "a": "clk0", "b": "0", "value": "20f"}]


def edge_cells(data, nodes, anchor, window, netlist, corner):
    """For each node that crosses its mid-level within window before anchor, the cells of
    the devices that drive it at that instant, with its slope, swing and the elements on it."""
    devices, resistors, capacitors = netlist
    edges = []
    time = data["time"]
    for node in nodes:
        inside = (time >= anchor - 2 * window) & (time <= anchor + EDGE_MARGIN)
        signal = data[node][inside]
        swing = float(signal.max() - signal.min())
        if swing < MINIMUM_SWING:
            continue
        level = (signal.max() + signal.min()) / 2
        crossings = measure.crossings(time[inside], signal, level, "both")
        crossings = crossings[crossings >= anchor - window]
        if crossings.size == 0:
            continue
        instant = float(crossings[-1])
        slope = float(np.interp(instant, time[1:-1], (data[node][2:] - data[node][:-2]) / (time[2:] - time[:-2])))
        voltages = {key: float(np.interp(instant, time, values)) for key, values in data.items() if key != "time"
                    and isinstance(values, np.ndarray)}
        voltages["0"] = 0.0
        drivers = [d for d in devices if node in (d["d"], d["s"]) and d["d"] != d["s"]]
        edges.append({"node": node, "instant": instant, "slope": slope, "swing": swing, "voltages": voltages,
                      "cells": [cell_for(d, voltages, resistors, corner, {node}) for d in drivers],
                      "loads": [d for d in devices if node in (d["d"], d["g"], d["s"], d["b"])],
                      "resistors": [(r, component_value(r["value"], corner)) for r in resistors if node in (r["a"], r["b"])],
                      "capacitors": [(c, component_value(c["value"], corner)) for c in capacitors
                                     if node in (c["a"], c["b"]) and c["a"] != c["b"]]})
    return edges


def path_edges(data, nodes, anchor_node, anchor, window, netlist, corner):
    """The edges of one path, which must include the edge that the path ends in."""
    edges = edge_cells(data, nodes, anchor, window, netlist, corner)
    if anchor_node not in [edge["node"] for edge in edges]:
        raise NoiseError(f"no {anchor_node} edge was found on its own path")
    return edges


def capacitance_deck(edges, name, includes):
    """Each edge's node alone on an ac source at its sampled voltage, with every element
    that touches it and their other terminals held, so the source sees the node's capacitance."""
    lines = [f"* node capacitance {name}", includes]
    results = []
    for index, edge in enumerate(edges):
        node, voltages = edge["node"], edge["voltages"]
        local = f"e{index}"
        lines.append(f"V{local} {local} 0 dc {voltages[node]:.6f} ac 1")
        held = {}

        def terminal(other):
            if other == node:
                return local
            if other == "0":
                return "0"
            if other not in held:
                held[other] = f"{local}h{len(held)}"
                lines.append(f"V{held[other]} {held[other]} 0 {voltages[other]:.6f}")
            return held[other]

        for count, device in enumerate(edge["loads"]):
            lines.append(f"N{local}d{count} " + " ".join(terminal(device[role]) for role in "dgsb")
                         + f" {device['model']} {device['size']}")
        for count, (resistor, ohms) in enumerate(edge["resistors"]):
            lines.append(f"R{local}r{count} {terminal(resistor['a'])} {terminal(resistor['b'])} {ohms:.6g}")
        for count, (capacitor, farads) in enumerate(edge["capacitors"]):
            lines.append(f"C{local}c{count} {terminal(capacitor['a'])} {terminal(capacitor['b'])} {farads:.6g}")
        results.append(f"c{index}")
    control = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10", "ac lin 3 1g 1.2g"]
    # only the first point is read, because the division takes the scale's first value for every point
    control += [f"let c{index} = -imag(i(ve{index})) / (2 * pi * real(frequency))" for index in range(len(edges))]
    control += [f"let g{index} = -real(i(ve{index}))" for index in range(len(edges))]
    results += [f"g{index}" for index in range(len(edges))]
    control += [f"wrdata {name}.dat {' '.join(results)}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def edge_admittances(edges, folder, name, includes):
    """Capacitance and conductance of each edge's node at its crossing."""
    data = ngspice.run(capacitance_deck(edges, name, includes), folder, name)
    values = [(float(data[f"c{index}"][0]), float(data[f"g{index}"][0])) for index in range(len(edges))]
    if any(not capacitance > 0 for capacitance, _ in values):
        raise NoiseError(f"{name}: a node has no positive capacitance")
    return values, data["cpu_seconds"]


def edge_variances(edges, results, admittances, corner):
    """Variance of each edge's crossing time, using the device results in cell order."""
    position = 0
    figures = []
    temperature = corner["temperature"] + 273.15
    for edge, (capacitance, conductance) in zip(edges, admittances):
        white = sum(result["white"] for result in results[position:position + len(edge["cells"])])
        position += len(edge["cells"])
        white += sum(4 * BOLTZMANN * temperature / ohms for _, ohms in edge["resistors"])
        variance = edge_variance(white, capacitance, edge["swing"], edge["slope"], conductance)
        figures.append({"node": edge["node"], "capacitance": capacitance, "variance": variance})
    return figures


def detector_deck(includes, vdd, mult, stop, vectors, name, step=PFD_STEP):
    m0, m1 = MULTIPLIERS[mult]
    output = 1 / (mult * REFERENCE / 2)
    lines = [
        f"* detector and feedback divider edges, multiplier {mult}",
        includes,
        f'.include "{ROOT}/analog/pfd.sp"',
        f'.include "{ROOT}/analog/fbdiv.sp"',
        # the flops have no clean operating point, so the supply ramps from zero
        f"Vdd vddsrc 0 pwl(0 0 {RAMP:g} {vdd})",
        "Rdd vddsrc vdd 0.1",
        "Cdd vdd 0 20p",
        "Xbias vdd 0 vdd vbn vbp vmid vtail ipump bias",
        f"Vref refsrc 0 pulse(0 {vdd} {2 * RAMP:g} {REFERENCE_EDGE:g} {REFERENCE_EDGE:g} {1 / REFERENCE / 2 - REFERENCE_EDGE:.6e} {1 / REFERENCE:.6e})",
        "Rref refsrc ref 50",
        # phase 0 comes from the driver, fed by a source of the converter's edge rate
        f"Vclk clksrc 0 pulse(0 {vdd} {RAMP:g} 15p 15p {output / 2 - 15e-12:.6e} {output:.6e})",
        "Rclk clksrc clkin 1k",
        "Xdrv vdd 0 clkin clk0 drv",
        "Clane clk0 0 20f",
        f"Vm0 m0 0 {vdd * m0}",
        f"Vm1 m1 0 {vdd * m1}",
        "Xfbdiv vdd 0 clk0 m0 m1 fb fbdiv",
        "Xpfd vdd 0 ref fb up upb dn dnb pfd",
        "Xprop vdd 0 vdd up upb dn dnb ipump fine cp_prop",
        "Xint vdd 0 vdd up upb dn dnb ipump coarse cp_int",
        f"Vfine fine 0 {vdd / 2}",
        f"Vcoarse coarse 0 {vdd / 2}",
        ".options method=trap",
        ngspice.control_block(f"tran {step:g} {stop:.6e} 0 {step:g} uic", vectors, name),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def detector(library, mult, includes, corner, step=PFD_STEP):
    parts = [flatten(library, cell, instance, nodes) for cell, instance, nodes in (
        ("pfd", "xpfd", ["vdd", "0", "ref", "fb", "up", "upb", "dn", "dnb"]),
        ("fbdiv", "xfbdiv", ["vdd", "0", "clk0", "m0", "m1", "fb"]),
        ("cp_prop", "xprop", ["vdd", "0", "vdd", "up", "upb", "dn", "dnb", "ipump", "fine"]),
        ("cp_int", "xint", ["vdd", "0", "vdd", "up", "upb", "dn", "dnb", "ipump", "coarse"]))]
    netlist = tuple(sum((part[index] for part in parts), []) for index in range(3))
    nodes = sorted(({d[role] for d in netlist[0] for role in "dgsb"} | {"ref", "refsrc"}) - {"0"})
    name = f"detector_m{mult}"
    deck = detector_deck(includes, corner["vdd"], mult, PFD_STOP, [f"v({node})" for node in nodes], name, step)
    return {"deck": deck, "name": name, "netlist": netlist}


def detector_run(folder, library, mult, includes, corner, steps=(PFD_STEP, PFD_FALLBACK_STEP)):
    """The detector run under each step limit of steps in turn until one runs through; returns its setup and
    data, whose cpu_seconds count the stopped runs too."""
    stopped = 0.0
    for number, step in enumerate(steps):
        setup = detector(library, mult, includes, corner, step)
        try:
            data = ngspice.run(setup["deck"], folder, setup["name"], PFD_STOP)
        except ngspice.SimulationError as error:
            if number + 1 == len(steps) or "timestep too small" not in str(error).lower():
                raise
            stopped += error.cpu_seconds
            print(f"{setup['name']}: step too small under a {step * 1e12:g} ps limit, run again at "
                  f"{steps[number + 1] * 1e12:g} ps", file=sys.stderr)
            continue
        data["cpu_seconds"] += stopped
        return setup, data
    raise NoiseError("the detector run has no step limit to run at")


REFERENCE_PATH = ("xpfd.xref.qn", "xpfd.qu", "xpfd.u1", "up")
FEEDBACK_PATH = ("xpfd.xfb.qn", "xpfd.qd", "xpfd.d1", "dn")
DIVIDER_PATH = ("xfbdiv.clkb", "xfbdiv.xr.qn", "xfbdiv.r", "xfbdiv.rb", "fb")
BUFFER_PATH = ("i", "ib", "xc2c0.ap", "xc2c0.an", "xc2c0.bp", "xc2c0.bn", "p0", "xdrv0.mid", "clk0")


def reference_variance(data, corner):
    """The 50 Ohm source's thermal noise averaged over the reference edge up to its
    crossing, over the edge's slope at the detector's input."""
    time, ref = data["time"], data["ref"]
    vdd = corner["vdd"]
    rises = measure.crossings(time, ref, vdd / 2, "rise")
    if rises.size == 0:
        raise NoiseError("the reference never rises in the detector run")
    slope = float(np.interp(rises[0], time[1:-1], (ref[2:] - ref[:-2]) / (time[2:] - time[:-2])))
    window = vdd / 2 / slope
    temperature = corner["temperature"] + 273.15
    return averaged_variance(4 * BOLTZMANN * temperature * SOURCE_OHMS, window) / slope ** 2


def last_rise(data, node, before=None, after=None):
    """The last rise of node before a time, which must come after another where one is given."""
    rises = crossing_times(data, node, "rise", start=0.0)
    if before is not None:
        rises = rises[rises < before]
    if rises.size == 0:
        raise NoiseError(f"{node} never rises")
    if after is not None and rises[-1] <= after:
        raise NoiseError(f"the last rise of {node} at {rises[-1] * 1e9:.3f} ns is not after {after * 1e9:.3f} ns")
    return float(rises[-1])


# pumps

def pump_deck(cell, output, includes, vdd, name):
    """One pump with its real bias, both switches on as during the reset overlap, and its
    output held at the lock voltage through a sense source."""
    lines = [
        f"* {cell} output noise during the reset overlap",
        includes,
        NOISE_SOLVER,
        f"Vdd vdd 0 {vdd}",
        "Xbias vdd 0 vdd vbn vbp vmid vtail ipump bias",
        f"Vup upsrc 0 {vdd}", "Rup upsrc up 1k", "Vupb upbsrc 0 0", "Rupb upbsrc upb 1k",
        f"Vdn dnsrc 0 {vdd}", "Rdn dnsrc dn 1k", "Vdnb dnbsrc 0 0", "Rdnb dnbsrc dnb 1k",
        f"Xpump vdd 0 vdd up upb dn dnb ipump out {cell}",
        "Vsense out held 0",
        f"Vhold held 0 dc {output:.6f} ac 1",
        "Hout sensed 0 Vsense 1",
        ".control",
        "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
        f"noise v(sensed) Vhold {NOISE_SWEEP}",
        "setplot noise1",
        f"wrdata {name}.dat onoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pumps(folder, params, coarse_points, includes, corner):
    """White PSD and flicker coefficient of each pump's output while it conducts; the proportional pump at
    vmid under "cp_prop", the integral pump at each coarse point under ("cp_int", coarse)."""
    results = {}
    seconds = 0.0
    runs = [("cp_prop", params["vmid"], "cp_prop")]
    runs += [(("cp_int", coarse), coarse, "cp_int") for coarse in sorted(set(coarse_points))]
    for index, (key, output, cell) in enumerate(runs):
        name = f"{cell}_noise" if cell == "cp_prop" else f"cp_int_noise_{index}"
        data = ngspice.run(pump_deck(cell, output, includes, corner["vdd"], name), folder, name)
        results[key] = fit_spectrum(data["frequency"], data["onoise_spectrum"])
        seconds += data["cpu_seconds"]
    return results, seconds


# bias noise into the oscillator

def bias_noise_deck(floor, pc, includes, vdd, name):
    """The bias cell with both pumps idle on ipump, and vbn loaded by a copy of the oscillator's floor
    device with its drain held at pc."""
    lines = [
        "* vbn noise of the bias cell",
        includes,
        NOISE_SOLVER,
        f"Vdd vdd 0 {vdd}",
        "Xbias vdd 0 vdd vbn vbp vmid vtail ipump bias",
        "Vup up 0 0", f"Vupb upb 0 {vdd}", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd}",
        "Xprop vdd 0 vdd up upb dn dnb ipump fine cp_prop",
        "Xint vdd 0 vdd up upb dn dnb ipump coarse cp_int",
        f"Vfine fine 0 {vdd / 2}",
        f"Vcoarse coarse 0 {vdd / 2}",
        f"Vpc pc 0 {pc:.6f}",
        f"Nfloor pc vbn 0 0 {floor['model']} {floor['size']}",
        "Vin in 0 dc 0 ac 1",
        "Rin in 0 1k",
        ".control",
        "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
        f"noise v(vbn) vin {VBN_SWEEP}",
        "setplot noise1",
        f"wrdata {name}.dat onoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bias_noise(folder, floor, pc, includes, corner):
    """White PSD (V^2/Hz) and flicker coefficient (V^2) of vbn."""
    if floor["g"] != "vbn" or floor["s"] not in RAILS:
        raise NoiseError(f"{floor['name']} does not take its gate from vbn with its source on ground")
    name = "vbn_noise"
    data = ngspice.run(bias_noise_deck(floor, pc, includes, corner["vdd"], name), folder, name)
    if data["frequency"].size != VBN_POINTS:
        raise NoiseError(f"{name}: {data['frequency'].size} points, not {VBN_POINTS}")
    return fit_spectrum(data["frequency"], data["onoise_spectrum"]), data["cpu_seconds"]


def vbn_deck(setup, current, vdd, includes, name, step=VBN_STEP):
    """The kicked run's oscillator at its lock point, without kicks, with current pushed into vbn."""
    base = oscillation.deck(setup["band"], setup["coarse"], setup["fine"], vdd, includes, name)
    head, marker, _ = base.partition(".options method=trap")
    if not marker or "Xvco vddvco 0 coarse fine vbn " not in head:
        raise NoiseError("the vco bench's deck no longer has the expected oscillator and analysis lines")
    lines = [head.rstrip(),
             f"Ivbn 0 vbn dc {current:.6e}",
             ".options method=trap",
             ngspice.control_block(f"tran 1p {VBN_STOP:g} 0 {step:.3g}", "v(ck) v(vbn)", name),
             ".end"]
    return "\n".join(lines) + "\n"


def vbn_point(folder, setup, current, includes, corner):
    """Oscillator frequency and mean vbn with current pushed into vbn."""
    name = f"vbn_{setup['name']}_{'up' if current > 0 else 'down'}"
    try:
        data = ngspice.run(vbn_deck(setup, current, corner["vdd"], includes, name), folder, name, VBN_STOP)
    except ngspice.SimulationError as error:
        # at fast the pull out of vbn stopped a 1.5 ps step, so it runs once at half
        if "timestep too small" not in str(error).lower():
            raise
        data = ngspice.run(vbn_deck(setup, current, corner["vdd"], includes, name, VBN_STEP / 2), folder, name, VBN_STOP)
    data = increasing(data)
    keep = data["time"] >= VBN_SETTLE
    try:
        frequency = measure.frequency(data["time"][keep], data["ck"][keep], corner["vdd"] / 2)
    except measure.MeasureError as error:
        raise NoiseError(f"{name}: {error}") from None
    level = float(np.trapezoid(data["vbn"][keep], data["time"][keep]) / (data["time"][keep][-1] - data["time"][keep][0]))
    return {"frequency": frequency, "vbn": level, "cpu_seconds": data["cpu_seconds"]}


def vbn_gain(low, high):
    """Oscillator gain from vbn (Hz/V) between two points of frequency and vbn."""
    for point in (low, high):
        if not all(key in point and math.isfinite(point[key]) for key in ("frequency", "vbn")):
            raise NoiseError(f"a vbn point lacks a finite frequency or vbn: {point}")
    step = high["vbn"] - low["vbn"]
    if abs(step) < 1e-4:
        raise NoiseError(f"vbn moved by {step * 1e3:.3g} mV between the two points, too little for a gain")
    gain = (high["frequency"] - low["frequency"]) / step
    if not gain > 0:
        raise NoiseError(f"the oscillator's gain from vbn is not positive ({gain:.4g} Hz/V)")
    return gain


# the budget

def corner_values():
    """Supply, temperature and passive scales of the corner signoff handed over."""
    values = {key: float(ngspice.corner_param(key)) for key in ("vdd", "temp", "rscale", "cscale")}
    values["cwire"] = component_value(ngspice.corner_param("cwire"), {})
    values["temperature"] = values.pop("temp")
    return values


def library_texts():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not pathlib.Path(netlist).is_file():
        raise ngspice.SimulationError("SIGNOFF_NETLIST is not set to a file; run through signoff")
    texts = [pathlib.Path(netlist).read_text()]
    texts += [(ROOT / "analog" / f"{cell}.sp").read_text() for cell in ("pfd", "fbdiv", "pre")]
    return texts


def load_params(params):
    if isinstance(params, (str, os.PathLike)):
        return parameter_file.read(params)
    return dict(params)


def budget(folder, params, mults=None, band=None):
    """Integrated jitter estimate of the output clock over band (10 kHz to 125 MHz by default), at
    each multiplier of mults (all four by default), with the worst of them as jitter_ps.

    Runs its simulations at the corner signoff hands over and writes the spectra to
    noise_spectra_mNN.txt in folder. Figures are estimates from simulated sensitivities and
    device noise, never a noise simulation of the closed loop."""
    mults = tuple(MULTIPLIERS) if mults is None else tuple(mults)
    if not mults or any(mult not in MULTIPLIERS for mult in mults) or len(set(mults)) != len(mults):
        raise NoiseError(f"multipliers {mults} are not distinct members of {sorted(MULTIPLIERS)}")
    band = tuple(band) if band is not None else BAND
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = load_params(params)
    if "pfd_reset" not in params:
        raise NoiseError("the parameter file lacks pfd_reset")
    loops = {}
    for mult in mults:
        lock_band, lock_coarse, _ = lock_point(params, mult)
        loops[mult] = Loop.from_params(params, lock_band, mult, coarse=lock_coarse)
    includes = ngspice.corner_includes()
    corner = corner_values()
    library = read_library(library_texts())
    # the detector and the buffer chain take their edges at one multiplier, since the divide ratio and the
    # oscillator's band move them little
    edge_mult = 28 if 28 in mults else mults[0]

    # kicked oscillator and vbn offsets at each lock point
    # the other multipliers take one kick a ring node and no linearity kicks, to fit the bench's time
    setups = {mult: oscillator(folder, params, mult, includes, corner, library, *((LINEARITY_GROUPS, RING_KICKS)
                               if mult == edge_mult else (0, len(RING)))) for mult in mults}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        kicked_jobs = {mult: pool.submit(ngspice.run, setup["deck"], folder, setup["name"], setup["stop"])
                       for mult, setup in setups.items()}
        detector_job = pool.submit(detector_run, folder, library, edge_mult, includes, corner)
        offset_jobs = {(mult, current): pool.submit(vbn_point, folder, setup, current, includes, corner)
                       for mult, setup in setups.items() for current in (-VBN_CURRENT, VBN_CURRENT)}
        kicked = {mult: increasing(job.result()) for mult, job in kicked_jobs.items()}
        detector_setup, detector_data = detector_job.result()
        detector_data = increasing(detector_data)
        offsets_run = {key: job.result() for key, job in offset_jobs.items()}
    seconds = sum(data["cpu_seconds"] for data in kicked.values()) + detector_data["cpu_seconds"]
    seconds += sum(point["cpu_seconds"] for point in offsets_run.values())

    per_mult = {}
    cells = []
    for mult in mults:
        setup, data = setups[mult], kicked[mult]
        try:
            kicks, offsets, anchor, period, residual = analyse_kicks(data, setup)
        except measure.MeasureError as error:
            raise NoiseError(f"kicked oscillator, multiplier {mult}: {error}") from None
        phases = (np.arange(SAMPLES) + 0.5) / SAMPLES
        instants = anchor - period + phases * period
        voltages = [{key: float(np.interp(t, data["time"], values)) for key, values in data.items()
                     if isinstance(values, np.ndarray) and key != "time"} | {"0": 0.0} for t in instants]
        kicked_nodes = {global_node(node) for node in RING + tuple(STAGE_OUTPUT) + CONTROL}
        first = len(cells)
        cells += [cell_for(device, voltages[k], setup["resistors"], corner, kicked_nodes)
                  for device in setup["noisy"] for k in range(SAMPLES)]
        low, high = offsets_run[(mult, -VBN_CURRENT)], offsets_run[(mult, VBN_CURRENT)]
        per_mult[mult] = {"kicks": kicks, "offsets": offsets, "anchor": anchor, "period": period, "residual": residual,
                          "functions": sensitivity_functions(kicks), "phases": phases, "cells": (first, len(cells)),
                          "kvbn": vbn_gain(low, high),
                          "pc": float(np.mean([sample[global_node("pc")] for sample in voltages]))}

    # edges of the buffers, detector and feedback divider
    reference_setup, reference_run = setups[edge_mult], kicked[edge_mult]
    clk_rise = last_rise(reference_run, "clk0", before=reference_setup["plan"][0]["time"])
    output_period = 2 * per_mult[edge_mult]["period"]
    buffer_edges = path_edges(reference_run, BUFFER_PATH, "clk0", clk_rise, output_period / 2,
                              reference_setup["chain"], corner)
    detector_edges = []
    for path, anchor_node in ((REFERENCE_PATH, "up"), (FEEDBACK_PATH, "dn"), (DIVIDER_PATH, "fb")):
        instant = last_rise(detector_data, anchor_node, after=SECOND_REFERENCE)
        detector_edges += path_edges(detector_data, path, anchor_node, instant, DETECTOR_WINDOW,
                                     detector_setup["netlist"], corner)
    edge_list = buffer_edges + detector_edges
    edge_cell_list = [cell for edge in edge_list for cell in edge["cells"]]

    results, noise_seconds = device_noise(cells + edge_cell_list, folder, "devices", includes)
    seconds += noise_seconds
    oscillator_results, edge_results = results[:len(cells)], results[len(cells):]

    admittances, admittance_seconds = edge_admittances(edge_list, folder, "edges", includes)
    seconds += admittance_seconds
    figures_of_edges = edge_variances(edge_list, edge_results, admittances, corner)
    buffer_figures, detector_figures = figures_of_edges[:len(buffer_edges)], figures_of_edges[len(buffer_edges):]
    buffer_variance = sum(f["variance"] for f in buffer_figures)
    detector_variance = sum(f["variance"] for f in detector_figures)
    reference_var = reference_variance(detector_data, corner)

    # the bias cell's noise on vbn, with the floor device at the oscillator's pc as its load
    floor = next((d for d in setups[edge_mult]["noisy"] if d["name"] == "xvco.nfloor"), None)
    if floor is None:
        raise NoiseError("the oscillator has no floor device xvco.nfloor on vbn")
    vbn_noise, vbn_seconds = bias_noise(folder, floor, per_mult[edge_mult]["pc"], includes, corner)
    seconds += vbn_seconds

    # pumps: the proportional pump holds vmid at every multiplier, the integral pump its lock point's coarse
    pump_noise, pump_seconds = pumps(folder, params, [setups[mult]["coarse"] for mult in mults], includes, corner)
    seconds += pump_seconds
    duty = params["pfd_reset"] * REFERENCE

    grid = frequency_grid(band)
    temperature = corner["temperature"] + 273.15
    by_mult = {}
    for mult in mults:
        part, setup = per_mult[mult], setups[mult]
        first, last = part["cells"]
        count = len(setup["noisy"])
        white = np.array([r["white"] for r in oscillator_results[first:last]]).reshape(count, SAMPLES)
        flicker = np.array([r["flicker"] for r in oscillator_results[first:last]]).reshape(count, SAMPLES)
        sensitivity = np.array([node_sensitivity(part["functions"], part["offsets"], d["d"], part["phases"])
                                - node_sensitivity(part["functions"], part["offsets"], d["s"], part["phases"])
                                for d in setup["noisy"]])
        noise_sources = {"white": white, "flicker": flicker, "sensitivity": sensitivity,
                         "prop": pump_noise["cp_prop"], "int": pump_noise[("cp_int", setup["coarse"])],
                         "vbn": vbn_noise, "kvbn": part["kvbn"], "carrier": 1 / part["period"],
                         "reference": reference_var, "detector": detector_variance, "buffer": buffer_variance,
                         "output_period": 2 * part["period"]}
        spectra, free_running = source_spectra(grid, loops[mult], noise_sources, duty, params["rp"], temperature)
        louder, _ = source_spectra(grid, loops[mult], noise_sources, duty, params["rp"], temperature, FLICKER_SCALE)
        total = sum(spectra.values())
        write_spectra(folder / f"noise_spectra_m{mult}.txt", grid, spectra, total, 1 / (2 * part["period"]), mult, setup,
                      free_running)
        write_kicks(folder / f"noise_kicks_m{mult}.txt", part["kicks"])
        write_details(folder / f"noise_details_m{mult}.txt", setup["noisy"], sensitivity, white, flicker,
                      buffer_figures + detector_figures, reference_var)
        ring_rms = float(np.sqrt(np.mean(part["functions"]["ring"][1] ** 2)))
        figures = {"jitter": rms(grid, total, band) * 1e12, "flicker10": rms(grid, sum(louder.values()), band) * 1e12}
        for source in SOURCES:
            figures[source] = rms(grid, spectra[source], band) * 1e12
        figures.update({
            "band": setup["band"],
            "coarse": setup["coarse"],
            "kf": loops[mult].kf,
            "kvbn": part["kvbn"],
            "free_dbc": float(phase_noise_dbc(oscillator_psd([1e6], sensitivity, white, flicker), 1 / part["period"])[0]),
            "corner": flicker_corner(sensitivity, white, flicker),
            "kicks": len(part["kicks"]),
            "residual": part["residual"] * 1e15,
            "ring_rms": ring_rms * 1e12 * 1e-15,
        })
        if mult == edge_mult:
            second, miss, spread = linearity(part["kicks"], ring_rms)
        by_mult[mult] = figures

    worst = worst_multiplier({mult: figures["jitter"] for mult, figures in by_mult.items()})
    chosen = by_mult[worst]
    result = {"jitter_ps": chosen["jitter"], "jitter_mult": worst}
    result |= {f"jitter_m{mult}_ps": by_mult[mult]["jitter"] for mult in mults}
    result |= {f"jitter_{source}_ps": chosen[source] for source in SOURCES}
    result["jitter_flicker10_ps"] = chosen["flicker10"]
    result |= {
        "noise_osc_band": chosen["band"],
        "noise_coarse_v": chosen["coarse"],
        "noise_kf_ghz_v": chosen["kf"] / 1e9,
        "vco_vbn_gain_ghz_v": chosen["kvbn"] / 1e9,
        "vbn_noise_nv_rthz_1mhz": math.sqrt(vbn_noise[0] + vbn_noise[1] / 1e6) * 1e9,
        "vco_free_dbc_1mhz": chosen["free_dbc"],
        "osc_flicker_corner_hz": chosen["corner"],
        "isf_kicks": chosen["kicks"],
        "isf_residual_fs": max(by_mult[mult]["residual"] for mult in mults),
        "isf_ring_rms_ps_per_fc": chosen["ring_rms"],
        "isf_linearity_mult": edge_mult,
        "isf_second_order": second,
        "isf_double_miss": miss,
        "isf_group_spread": spread,
        "noise_cpu_seconds": seconds,
    }
    return result


def worst_multiplier(jitters):
    """The multiplier of the largest jitter, the higher multiplier on a tie."""
    if not jitters or not all(math.isfinite(value) and value >= 0 for value in jitters.values()):
        raise NoiseError(f"no jitter to choose the worst multiplier from, or one not finite: {jitters}")
    return max(jitters, key=lambda mult: (jitters[mult], mult))


def source_spectra(grid, loop, sources, duty, rp, temperature, flicker_scale=1.0):
    """Timing PSD of the output clock from each source, and the free-running oscillator's; flicker_scale
    multiplies the flicker of every device (oscillator, vbn and pumps)."""
    shaping = loop.shaping(grid)
    free_running = oscillator_psd(grid, sources["sensitivity"], sources["white"], flicker_scale * sources["flicker"])
    vbn_white, vbn_flicker = sources["vbn"]
    vbn_psd = vbn_white + flicker_scale * vbn_flicker / grid
    bias = (sources["kvbn"] / sources["carrier"]) ** 2 * vbn_psd / (2 * math.pi * grid) ** 2
    prop_white, prop_flicker = sources["prop"]
    int_white, int_flicker = sources["int"]
    spectra = {
        "osc": free_running * shaping["osc"],
        "bias": bias * shaping["osc"],
        "pump": ((prop_white * duty + flicker_scale * prop_flicker * duty ** 2 / grid) * shaping["fine"]
                 + (int_white * duty + flicker_scale * int_flicker * duty ** 2 / grid) * shaping["coarse"]),
        "rp": 4 * BOLTZMANN * temperature / rp * shaping["fine"],
        "ref": sampled_psd(grid, sources["reference"], REFERENCE) * shaping["input"],
        "pfd_fb": sampled_psd(grid, sources["detector"], REFERENCE) * shaping["input"],
        "div_buf": sampled_psd(grid, sources["buffer"], 1 / sources["output_period"]),
    }
    return spectra, free_running


def flicker_corner(sensitivity, white, flicker):
    white_rate = float(np.sum(np.mean(np.asarray(sensitivity) ** 2 * white, axis=1)))
    flicker_rate = float(np.sum(np.mean(np.asarray(sensitivity) * np.sqrt(flicker), axis=1) ** 2))
    return flicker_rate / white_rate if white_rate > 0 else float("inf")


def write_spectra(path, grid, spectra, total, carrier, mult, setup, free_running):
    columns = [grid, phase_noise_dbc(free_running, carrier)] + [phase_noise_dbc(spectra[s], carrier) for s in SOURCES]
    columns.append(phase_noise_dbc(total, carrier))
    header = [f"estimate: output clock phase noise L(f) in dBc/Hz, multiplier {mult}, band {setup['band']},"
              f" coarse {setup['coarse']:.4f} V, written by pllsim/noise.py budget()",
              "frequency_hz osc_free " + " ".join(SOURCES) + " total"]
    np.savetxt(path, np.column_stack(columns), header="\n".join(header), fmt="%.6e")


def write_details(path, devices, sensitivity, white, flicker, edges, reference_var):
    """Each oscillator device's share of the free-running timing noise, and each edge's rms."""
    white_rates = np.mean(sensitivity ** 2 * white, axis=1)
    flicker_rates = np.mean(sensitivity * np.sqrt(flicker), axis=1) ** 2
    total_white, total_flicker = white_rates.sum(), flicker_rates.sum()
    lines = ["# estimate: shares of the oscillator's free-running timing noise, written by pllsim/noise.py budget()",
             "# device white_share flicker_share white_rate_s flicker_rate_s2"]
    for index in np.argsort(-(white_rates / total_white + flicker_rates / total_flicker)):
        lines.append(f"{devices[index]['name']} {white_rates[index] / total_white:.4f} "
                     f"{flicker_rates[index] / total_flicker:.4f} {white_rates[index]:.4e} {flicker_rates[index]:.4e}")
    lines.append("# edge rms_fs capacitance_ff (one edge, white device and resistor noise)")
    lines += [f"{edge['node']} {math.sqrt(edge['variance']) * 1e15:.2f} {edge['capacitance'] * 1e15:.3f}" for edge in edges]
    lines.append(f"reference_50ohm {math.sqrt(reference_var) * 1e15:.2f}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def write_kicks(path, kicks):
    lines = ["# estimate: timing step of each kick of the oscillator, written by pllsim/noise.py budget()",
             "# node time_s charge_c phase_cycles step_s"]
    lines += [f"{k['node']} {k['time']:.6e} {k['charge']:.3e} {k['phase']:.4f} {k['step']:.6e}" for k in kicks]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_spectra_file(path):
    """The spectra written by budget: frequency and L(f) columns by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    names = None
    rows = []
    for number, line in enumerate(lines, start=1):
        if line.startswith("#"):
            words = line[1:].split()
            if words and words[0] == "frequency_hz":
                names = words
            continue
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise NoiseError(f"{path}, line {number}: unparsed {line.strip()!r}") from None
    if names is None:
        raise NoiseError(f"{path} has no column names")
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise NoiseError(f"{path}: rows do not match the {len(names)} column names")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}
