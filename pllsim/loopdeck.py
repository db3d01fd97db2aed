import os
import pathlib

import numpy as np

from pllsim import fit, measure, ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]
REFERENCE = 250e6
PERIOD = 1 / REFERENCE
RATIO = 28
MULT = {26: (0, 0), 28: (1, 0), 30: (0, 1), 32: (1, 1)}
RELEASE = 40e-9
WINDOW = 40
LIMIT = 10e-12
VMID_PRESET = 0.35
TRANSISTOR_STEP = 1e-12


def logic_source(name, node, levels):
    """A control line from the logic: 20 ps edges behind 200 Ohm."""
    points = []
    level = levels[0][1]
    points.append(f"0 {level}")
    for moment, value in levels[1:]:
        points.append(f"{moment:.6e} {level}")
        points.append(f"{moment + 20e-12:.6e} {value}")
        level = value
    return f"V{name} {node}_src vss PWL({' '.join(points)})\nR{name} {node}_src {node} 200"


def static_line(name, node, high):
    level = "{vdd}" if high else "0"
    return f"V{name} {node}_src vss {level}\nR{name} {node}_src {node} 200"


def reference_source(first_edge):
    """250 MHz from a 50 Ohm source with 20 ps edges; the first rising edge crosses mid-supply at first_edge."""
    start = first_edge - 10e-12
    return (f"Vref ref_src vss PULSE(0 {{vdd}} {start:.6e} 20p 20p {PERIOD / 2 - 20e-12:.6e} {PERIOD:.6e})\n"
            "Rref ref_src ref 50")


def supply(ramp=None):
    """The supply behind 0.1 Ohm. Loop runs start from a 1 ns ramp, because the whole loop's operating point does
    not converge and the settling deck's transient fails at fast from its operating point."""
    level = f"PWL(0 0 {ramp:.3e} {{vdd}})" if ramp else "{vdd}"
    # on-chip decoupling
    return f"Vsupply vdd_src 0 {level}\nRsupply vdd_src vdd 0.1\nCdecouple vdd vss 20p\nVground vss 0 0"


def phase_errors(data, ref="ref", fb="fb", start=0.0):
    """fb's rising crossing against the nearest reference crossing, one value a reference edge, in seconds."""
    level = float(os.environ.get("SIGNOFF_VDD", "0.7")) / 2
    ref_edges = measure.crossings(data["time"], data[ref], level, "rise")
    fb_edges = measure.crossings(data["time"], data[fb], level, "rise")
    ref_edges = ref_edges[ref_edges >= start]
    if ref_edges.size < 2 or fb_edges.size < 2:
        raise measure.MeasureError("too few reference or feedback edges")
    nearest = np.searchsorted(fb_edges, ref_edges)
    errors, counts = [], []
    for index, edge in enumerate(ref_edges):
        options = [fb_edges[k] for k in (nearest[index] - 1, nearest[index]) if 0 <= k < fb_edges.size]
        closest = min(options, key=lambda moment: abs(moment - edge))
        errors.append(closest - edge)
        if index + 1 < ref_edges.size:
            counts.append(int(np.count_nonzero((fb_edges >= edge - PERIOD / 2) & (fb_edges < ref_edges[index + 1] - PERIOD / 2))))
    return ref_edges, np.array(errors), np.array(counts)


def settle_figures(data, first_ref, fb="fb", prefix="settle"):
    """Lock is the last 40 reference cycles within 10 ps, one feedback edge each, coarse inside 0.2 to 0.5 V."""
    edges, errors, counts = phase_errors({"time": data["time"], "ref": data["ref"], "fb": data[fb]},
                                         start=first_ref - PERIOD / 2)
    coarse_key = "coarse" if "coarse" in data else "xpll.coarse"
    fine_key = "fine" if "fine" in data else "xpll.fine"
    last, last_counts = errors[-WINDOW:], counts[-(WINDOW - 1):]
    outside = np.nonzero(np.abs(errors) > LIMIT)[0]
    # a loop still outside at its last edge has not settled within the run: report the run plus a cycle
    if not outside.size:
        settled_at = 0.0
    elif outside[-1] + 1 < edges.size:
        settled_at = edges[outside[-1] + 1] - first_ref
    else:
        settled_at = edges[-1] - first_ref + PERIOD
    coarse = float(np.interp(edges[-1], data["time"], data[coarse_key]))
    fine = float(np.interp(edges[-1], data["time"], data[fine_key]))
    locked = bool(errors.size > WINDOW and np.all(np.abs(last) <= LIMIT) and np.all(last_counts == 1)
                  and 0.2 <= coarse <= 0.5)
    return edges, errors, {
        f"{prefix}_locked": int(locked),
        f"{prefix}_time_us": settled_at * 1e6,
        f"{prefix}_error_ps": float(np.max(np.abs(last))) * 1e12,
        f"{prefix}_first_error_ps": float(errors[0]) * 1e12,
        f"{prefix}_coarse_v": coarse,
        f"{prefix}_fine_v": fine,
    }


def transistor_tran(stop):
    # 1.5 ps lengthened the free-running feedback period by 0.8 ps and moved model_err_pct by up to a point
    return f"tran 2p {stop:.6e} 0 {TRANSISTOR_STEP * 1e12:g}p uic"


def pll_deck(title, band, trim, mult, coarse, reference_edge, pump_on, stop, vectors, name, hold_until=None,
             preset=None, checks=(), watched=()):
    """The whole loop on transistors, every analog block as drawn in weiqpll.sp. preset gives the bias cell's
    node voltages at the start, and fine then starts at vmid."""
    bits = [(band >> k) & 1 for k in range(4)]
    trims = [(trim >> k) & 1 for k in range(4)]
    m0, m1 = MULT[mult]
    vdd = float(ngspice.corner_param("vdd"))
    lines = [
        title,
        ngspice.corner_includes(),
        f'.include "{ROOT}/analog/pfd.sp"',
        f'.include "{ROOT}/analog/fbdiv.sp"',
        f'.include "{ROOT}/analog/pre.sp"',
        f'.include "{ROOT}/analog/weiqpll.sp"',
        ".option method=trap klu",
        supply(ramp=None if preset else 1e-9),
        reference_source(reference_edge) if reference_edge else "Vref ref_src vss 0\nRref ref_src ref 50",
        logic_source("en", "en", [(0, "{vdd}")]),
        logic_source("hold", "hold", [(0, "{vdd}"), (hold_until, "0")]) if hold_until else static_line("hold", "hold", False),
        logic_source("pump", "pump", [(0, "0"), (pump_on, "{vdd}")]) if pump_on else static_line("pump", "pump", False),
    ]
    lines += [static_line(f"band{k}", f"band{k}", bits[k]) for k in range(4)]
    lines += [static_line(f"trim{k}", f"trim{k}", trims[k]) for k in range(4)]
    lines += [static_line("m0", "m0", m0), static_line("m1", "m1", m1)]
    lines += [
        "Xpll vdd vss ref en pump hold band0 band1 band2 band3 trim0 trim1 trim2 trim3 m0 m1"
        " clk0 clk90 clk180 clk270 vdiv odiv weiqpll",
        "* lane loads",
        "Clane0 clk0 vss 20f",
        "Clane90 clk90 vss 20f",
        "Clane180 clk180 vss 20f",
        "Clane270 clk270 vss 20f",
        "* counter inputs of the logic",
        "Cvdiv vdiv vss 1f",
        "Codiv odiv vss 1f",
        f".ic v(xpll.coarse)={coarse:.6f} v(xpll.fine)={preset['vmid'] if preset else VMID_PRESET:.6f}",
        *([" ".join([".ic", f"v(vdd)={vdd:.6f}", f"v(en)={vdd:.6f}"]
                    + [f"v(xpll.{node})={level:.6f}" for node, level in preset.items()])] if preset else []),
        fit.ring_kick("xpll.xosc"),
        ngspice.checkpoint_block(transistor_tran(stop), vectors, name, checks, watched) if checks
        else ngspice.control_block(transistor_tran(stop), vectors, name),
        ".end",
    ]
    return "\n".join(lines)
