import math

import numpy as np

from pllsim import measure


def locking_phases(time, first, second, skip=0):
    """Frequency and phase of second against first at each rising zero crossing of first, in Hz and degrees.

    Molainezhad, "Analysis and Design of High-Speed CMOS Frequency Dividers", section 3.1.4: with t1 and t2
    the rising zero crossings of the two signals, Freq_m = 1/(t1_m - t1_m-1) and
    Phase_m = 360 (t2_m - t1_m) Freq_m. Each crossing of first is paired with the nearest crossing of second,
    so the phase lies in (-180, 180] and is positive when second crosses after first."""
    reference = measure.crossings(time, first, 0.0, "rise")[skip:]
    other = measure.crossings(time, second, 0.0, "rise")
    if reference.size < 3 or other.size < 2:
        raise measure.MeasureError(f"too few rising zero crossings for a phase ({reference.size} and {other.size})")
    edges, spans = reference[1:], np.diff(reference)
    after = np.searchsorted(other, edges).clip(max=other.size - 1)
    before = (after - 1).clip(min=0)
    delay_after, delay_before = other[after] - edges, other[before] - edges
    delay = np.where(np.abs(delay_before) < np.abs(delay_after), delay_before, delay_after)

    # a crossing of second farther than half a period away belongs to another cycle
    near = np.abs(delay) <= spans / 2
    if np.count_nonzero(near) < 2:
        raise measure.MeasureError("the second signal has no rising zero crossing within half a period of the first's")
    frequency = 1 / spans[near]
    return frequency, 360.0 * delay[near] * frequency


def mean_phase(phases):
    """Mean of phases in degrees on the circle, in (-180, 180]."""
    phases = np.asarray(phases, dtype=float)
    if phases.size == 0 or not np.all(np.isfinite(phases)):
        raise measure.MeasureError("no finite phases to average")
    radians = np.radians(phases)
    mean = math.degrees(math.atan2(np.mean(np.sin(radians)), np.mean(np.cos(radians))))
    return 180.0 if mean <= -180.0 else mean


def relative(phase, reference):
    """phase - reference in degrees, folded into (-180, 180]."""
    if not (math.isfinite(phase) and math.isfinite(reference)):
        raise measure.MeasureError(f"a phase is not finite ({phase!r}, {reference!r})")
    difference = math.fmod(phase - reference, 360.0)
    if difference > 180.0:
        difference -= 360.0
    elif difference <= -180.0:
        difference += 360.0
    return difference


def nearest(points, centre, count):
    """The count (x, y) points whose x lies nearest centre, in order of x. A tie goes to the lower x."""
    points = [(float(x), float(y)) for x, y in points]
    if not all(math.isfinite(x) and math.isfinite(y) for x, y in points):
        raise measure.MeasureError("a point is not finite")
    if count < 2 or len(points) < count:
        raise measure.MeasureError(f"{len(points)} points, fewer than the {max(count, 2)} a fit needs")
    chosen = sorted(points, key=lambda point: (abs(point[0] - centre), point[0]))[:count]
    return sorted(chosen)


def slope(points, centre, count):
    """Slope of a straight line fitted by least squares to the count points nearest centre."""
    chosen = nearest(points, centre, count)
    xs = np.array([x for x, _ in chosen])
    ys = np.array([y for _, y in chosen])
    if np.ptp(xs) == 0:
        raise measure.MeasureError("the points of the fit share one abscissa")
    return float(np.polyfit(xs, ys, 1)[0])


def thesis_slope(fself):
    """Predicted d(phi)/d(f_in) in degrees per hertz of input, from phi = (N/2) dw/w0 with N = 4
    (Molainezhad, "Analysis and Design of High-Speed CMOS Frequency Dividers", section 4.2, equation 4-20).
    The output runs at half the input, so dw/w0 = (f_in/2 - fself)/fself."""
    if not fself > 0:
        raise measure.MeasureError(f"the self-oscillation {fself!r} is not positive")
    return math.degrees(2.0 / (2.0 * fself))


def paper_slope(fself, stages=4):
    """Predicted d(theta)/d(f_in) in degrees per hertz of input at f_in = 2 fself, from
    arctan((f_inj/f0) tan(pi/N)) = pi/N + theta with f_inj = f_in/2 (Qiu et al., "Design and optimization of the
    ring oscillator based injection locked frequency dividers", section 2.1)."""
    if not fself > 0:
        raise measure.MeasureError(f"the self-oscillation {fself!r} is not positive")
    tangent = math.tan(math.pi / stages)
    # d/dx arctan(x tan(pi/N)) at x = 1, times dx/df_in = 1/(2 f0)
    return math.degrees(tangent / (1 + tangent ** 2) / (2.0 * fself))


def lowest_dividing(windows):
    """The lowest amplitude share whose window was found, from {share: (low, high) or None}."""
    found = [share for share, window in windows.items() if window is not None]
    if not found:
        raise measure.MeasureError("no amplitude divides")
    return min(found)
