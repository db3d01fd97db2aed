import concurrent.futures
import pathlib
import sys

import numpy as np

from pllsim import measure, ngspice

# a single run from a cold start, as the fit, model, drift and noise benches call it
STOP = 3.0e-9
SETTLE = 1.3e-9
TRIM = 8
PHASES = (0, 90, 180, 270)
VECTORS = "v(ck) v(ckb) v(xdiv.tail1) i(vvco)"
ROOT = pathlib.Path(__file__).resolve().parents[1]


def deck(band, coarse, fine, vdd, includes, name, step=1e-12, stop=STOP):
    """One point from a cold start: the deck of run_points and of the other benches that call it."""
    return ring_deck(band, f"{coarse}", f"{fine}", vdd, includes, name, step, stop,
                 f"* vco point band {band} coarse {coarse} fine {fine}", f".ic v(xvco.p0)=0 v(xvco.n0)={vdd}")


def ring_deck(band, coarse, fine, vdd, includes, name, step, stop, title, start, bits_held=False, check=None):
    bits = []
    for bit in range(4):
        level = vdd if (band >> bit) & 1 else 0.0
        source = f"{level}" if bits_held else f"pwl(0 0 10p 0 30p {level})"
        bits += [f"Vband{bit} bandsrc{bit} 0 {source}",
                 f"Rband{bit} bandsrc{bit} band{bit} {{1k*rscale}}"]

    # next stages on their own ramped supply, as the prescaler's flops have no clean operating point
    # a converter output left without its driver runs away at a 2 ps step
    trims = [f"Vtrim{bit} trim{bit} 0 {vdd if (TRIM >> bit) & 1 else 0.0}" for bit in range(4)]
    loads = [
        f"Vload vddload 0 pwl(0 0 100p {vdd})",
        *trims,
        "Xdiv vddload 0 ck ckb vtail trim0 trim1 trim2 trim3 i ib q qb div2",
        "Xc2c0 vddload 0 i ib p0 c2c",
        "Xc2c90 vddload 0 q qb p90 c2c",
        "Xc2c180 vddload 0 ib i p180 c2c",
        "Xc2c270 vddload 0 qb q p270 c2c",
        *[f"Xdrv{phase} vddload 0 p{phase} clk{phase} drv\nClane{phase} clk{phase} 0 20f" for phase in PHASES],
        "Xpre vddload 0 ck ckb clk180 vdiv odiv pre",
        "Cvdiv vdiv 0 1f",
        "Codiv odiv 0 1f",
    ]

    analysis = f"tran {step:g} {stop:g} 0 {step:g}"
    body = [
        title,
        includes,
        f'.include "{ROOT}/analog/pre.sp"',
        f"Vbias vddbias 0 {vdd}",
        f"Vvco vddvco 0 {vdd}",
        "Xbias vddbias 0 vddbias vbn vbp vmid vtail ipump bias",
        f"Vcoarse coarsesrc 0 {coarse}",
        "Rcoarse coarsesrc coarse {1k*rscale}",
        f"Vfine finesrc 0 {fine}",
        "Rfine finesrc fine {1k*rscale}",
        *bits,
        "Xvco vddvco 0 coarse fine vbn band0 band1 band2 band3 ck ckb vco",
        *loads,
        # kick the ring so that every run starts the same way
        start,
        ".options method=trap",
        ngspice.checkpoint_block(analysis, VECTORS, name, [check], "v(ck)") if check is not None
        else ngspice.control_block(analysis, VECTORS, name),
        ".end",
    ]
    return "\n".join(body) + "\n"


def peak_to_peak(time, signal, edges):
    """Mean of the swing within each whole period, so the tail node's slow settling is left out."""
    spans = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = signal[(time >= start) & (time < stop)]
        if inside.size:
            spans.append(inside.max() - inside.min())
    if not spans:
        raise measure.MeasureError("no whole period to take a swing from")
    return float(np.mean(spans))


def fewest_steps(time, edges):
    """Fewest time points in any whole period, the step count that sets the frequency's error."""
    counts = [np.count_nonzero((time >= start) & (time < stop)) for start, stop in zip(edges[:-1], edges[1:])]
    if not counts:
        raise measure.MeasureError("no whole period to count the steps of")
    return min(counts)


def measure_point(data, vdd, start=SETTLE, stop=None):
    """Figures of the run's ck, ckb, divider tail and supply current from start to stop (or the end)."""
    time = data["time"]
    keep = time >= start
    if stop is not None:
        keep &= time <= stop
    time = time[keep]
    ck, ckb, tail = data["ck"][keep], data["ckb"][keep], data["xdiv.tail1"][keep]
    level = vdd / 2
    rises = measure.crossings(time, ck, level, "rise")
    falls = measure.crossings(time, ckb, level, "fall")
    if rises.size < 3 or falls.size < 2:
        raise measure.MeasureError("ck or ckb has too few crossings after settling")
    frequency = measure.frequency(time, ck, level)

    # pair each ck rise with the ckb fall beside it, and drop a rise whose partner fell before the window
    skews = []
    for edge in rises:
        nearest = falls[np.argmin(np.abs(falls - edge))]
        if abs(nearest - edge) < 0.25 / frequency:
            skews.append(nearest - edge)
    if not skews:
        raise measure.MeasureError("no ckb fall lies within a quarter period of a ck rise")
    return {
        "frequency": frequency,
        "duty": measure.duty(time, ck, level),
        "skew": float(np.mean(skews)),
        "swing_ck": peak_to_peak(time, ck, rises),
        "swing_tail": peak_to_peak(time, tail, rises),
        "supply_current": float(-np.mean(data["i(vvco)"][keep])),
        "cycle_steps": fewest_steps(time, rises),
        "cpu_seconds": data["cpu_seconds"],
    }


def run_points(points, folder, includes=None, vdd=None, workers=2, step=1e-12, stop=STOP):
    """Simulate each (band, coarse, fine) to stop at a step limit of step and return one dict a point, in order.

    Each dict holds frequency (Hz), duty (share of the period), skew (s, ckb
    falling after ck rising), swing_ck and swing_tail (V peak to peak),
    supply_current (A, the oscillator alone), cycle_steps (fewest time points
    in a period) and cpu_seconds."""
    includes = includes if includes is not None else ngspice.corner_includes()
    vdd = float(vdd if vdd is not None else ngspice.corner_param("vdd"))

    def one(point):
        band, coarse, fine = point
        name = f"vco_b{band:02d}_c{round(coarse * 1000):03d}_f{round(fine * 1000):03d}"
        data = ngspice.run(deck(band, coarse, fine, vdd, includes, name, step, stop), folder, name, stop=stop)
        try:
            result = measure_point(data, vdd)
        except measure.MeasureError as error:
            raise ngspice.SimulationError(f"{name}: {error}") from None
        result.update(band=band, coarse=coarse, fine=fine, step=step)
        print(f"{name}: {result['frequency'] / 1e9:.4f} GHz, {result['cycle_steps']} steps a period at {step * 1e12:g} ps",
              file=sys.stderr)
        return result

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, points))
