import math
import pathlib
import sys

import numpy as np

from pllsim import characterise, fit, loopdeck, measure, ngspice, oscillation, report

ROOT = pathlib.Path(__file__).resolve().parents[1]
REFERENCE = loopdeck.REFERENCE
PERIOD = loopdeck.PERIOD
FIRST_EDGE = 2e-9

# the pump servos settle within about 30 ns of the supply ramp, so the detector runs in phase until then
WARM_CYCLES = 9
SETTLED_CYCLE = 6
# the copy of fbdiv's output stage delays fb by about 7 ps, so the source leads by as much to start in phase
FEEDBACK_LEAD = 7e-12
# the net charge is a small difference of two 3 fC pulses, and 4 ps steps moved it by a quarter, so 2 ps
MAX_STEP = 2e-12
# a run that stops on a step too small is retried once at 1 ps, which the lock run at ff, 0.735 V and -40 C needs
RETRY_STEP = "1p"

TRANSFER_OFFSETS = [step * 1e-12 for step in (0, 2.5, -2.5, 5, -5, 7.5, -7.5, 10, -10, 15, -15, 20, -20, 25, -25)]
SLOPE_AT = 20e-12
SLOPE_SPAN = 5e-12
DEAD_ZONE_FRACTION = 0.5

LOCK_CYCLES = 3
# the gain search's decks also load ck and ckb with the converters and the prescaler
OSCILLATOR_TOLERANCE = 0.03
HARMONICS = 10
COARSE_LEVELS = (0.2, 0.35, 0.5)
# the highest multiplier, where the oscillator's gains are largest
SPUR_TARGET = 32 * REFERENCE
GAIN_STEP = 0.05
OUTPUT_DIVIDE_DB = 20 * math.log10(2)

VECTORS = "v(ref) v(fb) v(up) v(dn) v(fine) v(coarse) i(vprop) i(vint)"
OSCILLATOR_VECTORS = "v(ck)"


def log(text):
    print(text, file=sys.stderr, flush=True)


# measurements

def minimum_pulses(time, up, dn, level, starts, period):
    """The shorter of the up and down pulses in each window [start, start + period)."""
    up_rises, up_falls = measure.crossings(time, up, level, "rise"), measure.crossings(time, up, level, "fall")
    dn_rises, dn_falls = measure.crossings(time, dn, level, "rise"), measure.crossings(time, dn, level, "fall")

    def width(rises, falls, start):
        rise = rises[(rises >= start) & (rises < start + period)]
        if not rise.size:
            raise measure.MeasureError(f"no pulse starts in the window from {start * 1e9:.3f} ns")
        fall = falls[falls > rise[0]]
        if not fall.size:
            raise measure.MeasureError(f"the pulse from {rise[0] * 1e9:.3f} ns never ends")
        return fall[0] - rise[0]

    if not len(starts):
        raise measure.MeasureError("no window to measure a pulse in")
    return np.array([min(width(up_rises, up_falls, start), width(dn_rises, dn_falls, start)) for start in starts])


def cycle_charges(time, current, centres, period):
    """Charge of current over one period centred on each of centres."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2 or not np.all(np.isfinite(current)):
        raise measure.MeasureError("a charge needs a finite current sampled with its time")
    charges = []
    for centre in centres:
        start, stop = centre - period / 2, centre + period / 2
        if start < time[0] or stop > time[-1]:
            raise measure.MeasureError(f"the cycle around {centre * 1e9:.3f} ns lies outside the run")
        inside = (time > start) & (time < stop)
        grid = np.concatenate([[start], time[inside], [stop]])
        charges.append(float(np.trapezoid(np.interp(grid, time, current), grid)))
    return np.array(charges)


def transfer_slope(phases, charges, at=SLOPE_AT, span=SLOPE_SPAN):
    """Mean of the least-squares slopes over at - span to at + span on either side of zero."""
    phases, charges = np.asarray(phases, dtype=float), np.asarray(charges, dtype=float)
    slopes = []
    for sign in (1, -1):
        near = np.abs(sign * phases - at) <= span + 1e-15
        if np.count_nonzero(near) < 2:
            raise measure.MeasureError(f"fewer than two points near {sign * at * 1e12:+.0f} ps")
        slopes.append(np.polyfit(phases[near], charges[near], 1)[0])
    return float(np.mean(slopes)), slopes


def dead_zone(phases, charges, fraction=DEAD_ZONE_FRACTION, at=SLOPE_AT, span=SLOPE_SPAN):
    """Largest |phase error| around zero over which the transfer's slope stays below fraction of its slope at +-at.

    The slope of each segment between neighbouring points is placed at the segment's middle, and the edge
    is interpolated where that slope crosses the threshold, walking out from the segment that holds zero.
    A slope that never recovers gives the last phase measured."""
    phases, charges = np.asarray(phases, dtype=float), np.asarray(charges, dtype=float)
    if phases.size < 4 or phases.shape != charges.shape:
        raise measure.MeasureError("a transfer needs four or more points of phase and charge")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(charges))):
        raise measure.MeasureError("a transfer point is not finite")
    order = np.argsort(phases)
    phases, charges = phases[order], charges[order]
    if np.any(np.diff(phases) <= 0):
        raise measure.MeasureError("two transfer points share a phase")
    if not phases[0] < 0 < phases[-1]:
        raise measure.MeasureError("the transfer does not straddle zero phase error")
    reference, _ = transfer_slope(phases, charges, at, span)
    if not reference > 0:
        raise measure.MeasureError(f"the charge does not rise with phase error near +-{at * 1e12:.0f} ps")
    threshold = fraction * reference
    middles = (phases[1:] + phases[:-1]) / 2
    slopes = np.diff(charges) / np.diff(phases)
    centre = int(np.searchsorted(phases, 0.0)) - 1
    if slopes[centre] >= threshold:
        return 0.0

    def edge(step):
        k = centre
        while 0 <= k + step < slopes.size:
            if slopes[k + step] >= threshold:
                share = (threshold - slopes[k]) / (slopes[k + step] - slopes[k])
                return float(abs(middles[k] + share * (middles[k + step] - middles[k])))
            k += step
        return float(abs(phases[-1] if step > 0 else phases[0]))

    return max(edge(-1), edge(1))


def zero_crossing(phases, charges):
    """Phase error at which the charge per cycle crosses zero, between the two points that bracket it nearest zero."""
    phases, charges = np.asarray(phases, dtype=float), np.asarray(charges, dtype=float)
    order = np.argsort(phases)
    phases, charges = phases[order], charges[order]
    changes = np.nonzero(np.sign(charges[:-1]) != np.sign(charges[1:]))[0]
    if not changes.size:
        raise measure.MeasureError("the charge per cycle never changes sign over the phases measured")
    k = changes[np.argmin(np.abs(phases[changes] + phases[changes + 1]))]
    return float(phases[k] - charges[k] * (phases[k + 1] - phases[k]) / (charges[k + 1] - charges[k]))


def worst_mismatch(currents):
    """The largest |up - down| over their mean, in percent, with its label; currents maps label to (up, down)."""
    if not currents:
        raise measure.MeasureError("no pump currents to compare")
    shares = {}
    for label, (up, down) in currents.items():
        mean = (up + down) / 2
        if not (np.isfinite(up) and np.isfinite(down) and mean > 0 and up > 0 and down > 0):
            raise measure.MeasureError(f"{label}: up {up:.4g} A and down {down:.4g} A are not both positive")
        shares[label] = 100 * (up - down) / mean
    label = max(shares, key=lambda key: abs(shares[key]))
    return abs(shares[label]), label, shares


def ripple_harmonics(time, signal, start, period, harmonics):
    """Complex amplitudes of harmonics 1..harmonics of one period from start, after the line from its first to
    its last value is taken out."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2 or not np.all(np.isfinite(signal)):
        raise measure.MeasureError("a ripple needs a finite signal sampled with its time")
    if start < time[0] or start + period > time[-1] + 1e-18:
        raise measure.MeasureError("the ripple's period lies outside the run")
    count = 4096
    grid = start + period * np.arange(count + 1) / count
    values = np.interp(grid, time, signal)
    values = values - (values[0] + (values[-1] - values[0]) * np.arange(count + 1) / count)
    spectrum = np.fft.rfft(values[:-1]) * 2 / count
    return spectrum[1:harmonics + 1]


def spur(coarse, fine, kc, kf, reference=REFERENCE):
    """Worst reference spur in dBc and its harmonic, from the ripple phasors on coarse and fine (V) and the
    gains (Hz/V). The two paths add as phasors, and each harmonic k is a narrowband FM sideband,
    beta / 2 = |Kc Vc + Kf Vf| / (2 k fref)."""
    coarse, fine = np.asarray(coarse), np.asarray(fine)
    if coarse.shape != fine.shape or not coarse.size:
        raise measure.MeasureError("coarse and fine need the same harmonics")
    if not (kc > 0 and kf > 0):
        raise measure.MeasureError(f"an oscillator gain is not positive (kc {kc:.4g}, kf {kf:.4g} Hz/V)")
    deviation = np.abs(kc * coarse + kf * fine)
    orders = np.arange(1, coarse.size + 1)
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(deviation / (2 * orders * reference))
    if not np.any(np.isfinite(levels)):
        raise measure.MeasureError("the ripple holds no reference harmonic")
    worst = int(np.nanargmax(np.where(np.isfinite(levels), levels, -np.inf)))
    return float(levels[worst]), worst + 1


def ring_average(time, signal, period, step=0.05e-12):
    """signal averaged over a sliding window of one ring period, which takes out the ring's feedthrough and its
    harmonics; on a uniform grid of step, each value placed at its window's middle."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2 or not np.all(np.isfinite(signal)):
        raise measure.MeasureError("an average needs a finite signal sampled with its time")
    count = int(round(period / step))
    if count < 4 or time[-1] - time[0] <= 2 * period:
        raise measure.MeasureError(f"a window of {period * 1e12:.3g} ps does not fit the run or the grid")
    grid = np.arange(time[0], time[-1], step)
    sums = np.cumsum(np.concatenate([[0.0], np.interp(grid, time, signal)]))
    return grid[:grid.size - count + 1] + count * step / 2, (sums[count:] - sums[:-count]) / count


def ring_frequency(time, ck, start, stop, level, expected, tolerance):
    """Frequency of ck over start to stop. A ring that is not running over the whole window, or that runs more
    than tolerance (a share) away from expected, fails."""
    if not (expected > 0 and stop > start):
        raise measure.MeasureError("a ring frequency needs a window and a positive expected frequency")
    edges = measure.crossings(time, ck, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2 or edges[0] - start > 2 / expected or stop - edges[-1] > 2 / expected:
        raise measure.MeasureError(f"ck does not run from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    if abs(frequency / expected - 1) > tolerance:
        raise measure.MeasureError(f"ck runs at {frequency / 1e9:.4f} GHz, not within {tolerance:.0%} "
                                   f"of {expected / 1e9:.4f} GHz")
    return float(frequency)


# decks

def feedback_driver(edges):
    """fb as fbdiv's output stage gives it: a two-fin inverter driven by 20 ps edges behind 1 kOhm.

    The stage's input falls through mid-supply at each of edges, and fb falls half a period after each rise."""
    points = [(0.0, "{vdd}")]
    for edge in edges:
        for moment, level in ((edge, "0"), (edge + PERIOD / 2, "{vdd}")):
            points += [(moment - 10e-12, points[-1][1]), (moment + 10e-12, level)]
    text = " ".join(f"{moment:.6e} {level}" for moment, level in points)
    return "\n".join([
        f"Vfb fbsrc vss PWL({text})",
        "Rfb fbsrc fbin 1k",
        "* as NPO and NNO of fbdiv",
        "Nfbp fb fbin vdd vdd pmos_lvt nfin=2 l=21n",
        "Nfbn fb fbin vss vss nmos_lvt nfin=2 l=21n",
        "Cw_fbin fbin vss {cwire}",
        "Cw_fb fb vss {cwire}",
    ])


def oscillator_load(band):
    """The oscillator on coarse and fine, with the divider on ck and ckb, on a supply of its own.

    On the detector's supply the unlocked ring's current beat with the reference and moved the ripple by 0.5 dB.
    It runs from the supply ramp, as a later start kicked the bias and left the proportional pump unsettled."""
    bits = [loopdeck.static_line(f"band{bit}", f"band{bit}", (band >> bit) & 1) for bit in range(4)]
    trims = [loopdeck.static_line(f"trim{bit}", f"trim{bit}", (oscillation.TRIM >> bit) & 1) for bit in range(4)]
    return [
        "* oscillator and divider",
        "Vosc vddosc_src vss PWL(0 0 1n {vdd})",
        "Rosc vddosc_src vddosc 0.1",
        "Cdecouple_osc vddosc vss 20p",
        *bits,
        *trims,
        "Xosc vddosc vss coarse fine vbn band0 band1 band2 band3 ck ckb vco",
        "Xdiv vddosc vss ck ckb vtail trim0 trim1 trim2 trim3 i ib q qb div2",
    ]


def detector_deck(name, offsets, coarse, vmid, band=None):
    """Detector and both pumps into the loop filter, fb offset from each reference edge in turn; with a band,
    the oscillator at that band loads the filter."""
    edges = [FIRST_EDGE + k * PERIOD + offset - FEEDBACK_LEAD for k, offset in enumerate(offsets)]
    stop = FIRST_EDGE + (len(offsets) - 0.25) * PERIOD
    load = [] if band is None else oscillator_load(band)
    vectors = VECTORS if band is None else f"{VECTORS} {OSCILLATOR_VECTORS}"
    deck = "\n".join([
        "detector and pumps into the loop filter",
        ngspice.corner_includes(),
        f'.include "{ROOT}/analog/pfd.sp"',
        ".option method=trap",
        # the flops have no clean operating point, so the run starts from a supply ramp
        loopdeck.supply(ramp=1e-9),
        loopdeck.reference_source(FIRST_EDGE),
        feedback_driver(edges),
        loopdeck.static_line("en", "en", True),
        loopdeck.static_line("pump", "pump", True),
        loopdeck.static_line("hold", "hold", False),
        "Xbias vdd vss en vbn vbp vmid vtail ipump bias",
        "Xpfd vdd vss ref fb up upb dn dnb pfd",
        "Xprop vdd vss pump up upb dn dnb ipump propout cp_prop",
        "Xint vdd vss pump up upb dn dnb ipump intout cp_int",
        "* ammeters",
        "Vprop propout fine 0",
        "Vint intout coarse 0",
        "Xfilter vdd vss vmid hold fine coarse lpf",
        *load,
        # the dummy nodes sit on 2 pF and 0.5 pF, so they start at their outputs' levels
        f".ic v(fine)={vmid:.6f} v(coarse)={coarse:.6f} v(vmid)={vmid:.6f}",
        f".ic v(xprop.dummy)={vmid:.6f} v(xint.dummy)={coarse:.6f}",
        ngspice.control_block(f"tran 1p {stop:.6e} 0 {RETRY_STEP} uic", vectors, name),
        ".end",
    ])
    return deck, stop


def simulate_detector(deck, folder, name, stop):
    """Run a detector deck under MAX_STEP, and once more at its own RETRY_STEP if it stops on a step too small;
    a stop at RETRY_STEP, or any other failure, fails. The data's cpu_seconds counts both runs."""
    return characterise.simulate_stepped(deck, folder, name, stop, (MAX_STEP,))


def detector_run(folder, name, offsets, coarse, vmid, band=None):
    deck, stop = detector_deck(name, offsets, coarse, vmid, band)
    data = simulate_detector(deck, folder, name, stop)
    ref_edges, errors, _ = loopdeck.phase_errors(data)
    if ref_edges.size != len(offsets):
        raise measure.MeasureError(f"{name}: {ref_edges.size} reference edges, not {len(offsets)}")
    return data, ref_edges, errors


# runs

def transfer(folder, vmid, vdd):
    offsets = [0.0] * WARM_CYCLES + TRANSFER_OFFSETS
    data, edges, errors = detector_run(folder, "pfdcp_transfer", offsets, vmid, vmid)
    time = data["time"]
    settled = slice(SETTLED_CYCLE, WARM_CYCLES)
    pulses = minimum_pulses(time, data["up"], data["dn"], vdd / 2, edges[settled] - PERIOD / 2, PERIOD)
    sweep = slice(WARM_CYCLES, None)
    phases = errors[sweep]
    prop = cycle_charges(time, data["i(vprop)"], edges[sweep], PERIOD)
    integral = cycle_charges(time, data["i(vint)"], edges[sweep], PERIOD)
    for phase, charge_prop, charge_int in sorted(zip(phases, prop, integral)):
        log(f"transfer: {phase * 1e12:+7.2f} ps  prop {charge_prop * 1e18:+9.1f} aC  int {charge_int * 1e18:+8.2f} aC")
    return {
        "reset": float(np.median(pulses)),
        "in_phase": float(np.median(errors[settled])),
        "lead": float(np.median(phases - np.array(TRANSFER_OFFSETS))),
        "phases": phases, "prop": prop, "int": integral,
        "cpu_seconds": data["cpu_seconds"],
    }


def lock(folder, vmid, offset, gains, vdd):
    """Detector, pumps and filter held at the static phase offset with the oscillator as the filter's load; the
    ripple of the last reference period and of the one before it."""
    cycles = WARM_CYCLES + LOCK_CYCLES
    data, edges, errors = detector_run(folder, "pfdcp_lock", [offset] * cycles, vmid, vmid, gains["band"])
    time = data["time"]
    start = edges[-1] - PERIOD / 2
    result = {"cpu_seconds": data["cpu_seconds"], "phase": float(errors[-1]),
              "frequency": ring_frequency(time, data["ck"], start, start + PERIOD, vdd / 2, gains["frequency"],
                                          OSCILLATOR_TOLERANCE)}
    # average over one ring period, corrected for its sinc, as the ring's 0.6 mV feedthrough moved the first harmonic
    # by 0.5 dB
    correction = np.sinc(np.arange(1, HARMONICS + 1) * REFERENCE / result["frequency"])
    for node in ("coarse", "fine"):
        averaged = ring_average(time, data[node], 1 / result["frequency"])
        result[node] = ripple_harmonics(*averaged, start, PERIOD, HARMONICS) / correction
        result[f"{node}_before"] = ripple_harmonics(*averaged, start - PERIOD, PERIOD, HARMONICS) / correction
    drift = np.interp(start + PERIOD, time, data["coarse"]) - np.interp(start, time, data["coarse"])
    result["coarse_drift"] = float(drift)
    return result


def pump_currents(folder, vmid):
    """Up and down currents, the integral pump at each coarse level and vmid and the proportional pump at vmid."""
    currents, cpu = {}, 0.0
    for level in sorted(set(COARSE_LEVELS) | {round(vmid, 4)}):
        found, spent = characterise.pump_point(folder, level)
        cpu += spent
        currents[f"int at {level:.3f} V"] = found["int"]
        if level == round(vmid, 4):
            currents[f"prop at {level:.3f} V"] = found["prop"]
    return currents, cpu


def oscillator_gains(folder, vmid, target):
    """Kc and Kf of the band nearest target at vmid: a four-step search as the logic runs it, then
    coarse and fine each moved by GAIN_STEP either way."""
    cpu = 0.0
    found = {}

    def frequency(band, coarse=vmid, fine=vmid):
        nonlocal cpu
        key = (band, round(coarse, 6), round(fine, 6))
        if key not in found:
            found[key], spent = characterise.oscillator_point(folder, band, coarse, fine)
            cpu += spent
        return found[key]

    band = fit.nearest_band(frequency, target)
    kc = (frequency(band, coarse=vmid + GAIN_STEP) - frequency(band, coarse=vmid - GAIN_STEP)) / (2 * GAIN_STEP)
    kf = (frequency(band, fine=vmid + GAIN_STEP) - frequency(band, fine=vmid - GAIN_STEP)) / (2 * GAIN_STEP)
    return {"band": band, "frequency": frequency(band), "kc": kc, "kf": kf, "cpu_seconds": cpu}


def main():
    folder = ngspice.work_folder()
    bias = characterise.bias(folder)
    vdd, vmid = bias["vdd"], bias["vmid"]

    currents, pump_cpu = pump_currents(folder, vmid)
    mismatch, worst_label, shares = worst_mismatch(currents)
    for label, (up, down) in currents.items():
        log(f"pump {label}: up {up * 1e6:.3f} uA, down {down * 1e6:.3f} uA, mismatch {shares[label]:+.2f}%")

    swept = transfer(folder, vmid, vdd)
    dead_prop = dead_zone(swept["phases"], swept["prop"])
    dead_int = dead_zone(swept["phases"], swept["int"])
    slope_prop, _ = transfer_slope(swept["phases"], swept["prop"])
    slope_int, _ = transfer_slope(swept["phases"], swept["int"])
    offset = zero_crossing(swept["phases"], swept["int"])
    log(f"transfer: in-phase cycles at {swept['in_phase'] * 1e12:+.2f} ps, fb stage lead {swept['lead'] * 1e12:.2f} ps, "
        f"integral path balanced at {offset * 1e12:+.2f} ps")

    gains = oscillator_gains(folder, vmid, SPUR_TARGET)
    held = lock(folder, vmid, offset - swept["lead"], gains, vdd)
    spur_dbc, harmonic = spur(held["coarse"], held["fine"], gains["kc"], gains["kf"])
    spur_before_dbc, _ = spur(held["coarse_before"], held["fine_before"], gains["kc"], gains["kf"])
    log(f"lock: phase {held['phase'] * 1e12:+.2f} ps, coarse moved {held['coarse_drift'] * 1e6:+.2f} uV in the period; "
        f"band {gains['band']} at {gains['frequency'] / 1e9:.3f} GHz, {held['frequency'] / 1e9:.3f} GHz in the lock run; "
        f"worst spur at harmonic {harmonic}, {spur_before_dbc:.2f} dBc the period before")
    for order, (coarse, fine, coarse_before, fine_before) in enumerate(
            zip(held["coarse"], held["fine"], held["coarse_before"], held["fine_before"]), start=1):
        log(f"ripple harmonic {order}: coarse {abs(coarse) * 1e6:.3f} uV, fine {abs(fine) * 1e6:.2f} uV; "
            f"the period before {abs(coarse_before) * 1e6:.3f} uV, {abs(fine_before) * 1e6:.2f} uV")

    mismatches = {f"mismatch_{label.split()[0]}_{round(float(label.split()[2]) * 1000):03d}mv_pct": share
                  for label, share in shares.items()}
    report.emit({
        "reset_ps": swept["reset"] * 1e12,
        "ip_up_ua": currents[f"prop at {round(vmid, 4):.3f} V"][0] * 1e6,
        "ip_dn_ua": currents[f"prop at {round(vmid, 4):.3f} V"][1] * 1e6,
        "ii_up_ua": currents[f"int at {round(vmid, 4):.3f} V"][0] * 1e6,
        "ii_dn_ua": currents[f"int at {round(vmid, 4):.3f} V"][1] * 1e6,
        **mismatches,
        "mismatch_pct": mismatch,
        "prop_slope_ua": slope_prop * 1e6,
        "int_slope_ua": slope_int * 1e6,
        "dead_zone_prop_ps": dead_prop * 1e12,
        "dead_zone_int_ps": dead_int * 1e12,
        "dead_zone_ps": max(dead_prop, dead_int) * 1e12,
        "static_offset_ps": offset * 1e12,
        "spur_band": gains["band"],
        "spur_osc_ghz": gains["frequency"] / 1e9,
        "kc_ghz_per_v": gains["kc"] / 1e9,
        "kf_ghz_per_v": gains["kf"] / 1e9,
        "spur_harmonic": harmonic,
        "spur_dbc": spur_dbc,
        "spur_out_dbc": spur_dbc - OUTPUT_DIVIDE_DB,
        "spur_before_dbc": spur_before_dbc,
        "lock_osc_ghz": held["frequency"] / 1e9,
        "ripple_fine_uv": abs(held["fine"][harmonic - 1]) * 1e6,
        "ripple_coarse_uv": abs(held["coarse"][harmonic - 1]) * 1e6,
        "transfer_cpu_seconds": swept["cpu_seconds"],
        "lock_cpu_seconds": held["cpu_seconds"],
        "pump_cpu_seconds": pump_cpu,
        "oscillator_cpu_seconds": gains["cpu_seconds"],
        "cpu_seconds": report.cpu_seconds(),
    })


if __name__ == "__main__":
    report.run(main, "pfdcp bench")
