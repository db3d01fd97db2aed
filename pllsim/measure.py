import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError("time and signal must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    return time, signal


def crossings(time, signal, level, edge="rise"):
    """Times at which the signal crosses level, interpolated linearly between samples."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    if not np.isfinite(level):
        raise MeasureError(f"the level {level!r} is not finite")
    time, signal = _checked(time, signal)
    above = signal >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    before, after = signal[index], signal[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def periods(time, signal, level, skip=0):
    edges = crossings(time, signal, level, "rise")[skip:]
    if edges.size < 2:
        raise MeasureError("fewer than two rising crossings")
    return np.diff(edges)


def frequency(time, signal, level, skip=0):
    """Mean frequency over whole periods between the first and last rising crossing after skip."""
    edges = crossings(time, signal, level, "rise")[skip:]
    if edges.size < 2:
        raise MeasureError("fewer than two rising crossings")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(time, signal, level, skip=0):
    """Mean share of each whole period spent above level, from rising edge to rising edge."""
    rises = crossings(time, signal, level, "rise")[skip:]
    falls = crossings(time, signal, level, "fall")
    if rises.size < 2:
        raise MeasureError("fewer than two rising crossings")
    high = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError("a period does not hold exactly one falling crossing")
        high.append((inside[0] - start) / (stop - start))
    return float(np.mean(high))


def phases(time, first, second, level, skip=0):
    """Phase of second behind first in degrees, one value a period of first.

    Each rising crossing of first is paired with the nearest rising crossing of
    second, and the delay is scaled by the period that ends at that crossing of
    first (Molainezhad, "Analysis and Design of High-Speed CMOS Frequency
    Dividers", section 3.1.4). The result lies in [0, 360). An edge of first
    with no crossing of second within one period is left out."""
    reference = crossings(time, first, level, "rise")[skip:]
    other = crossings(time, second, level, "rise")
    if reference.size < 2 or other.size < 1:
        raise MeasureError("too few rising crossings to measure a phase")

    # taking the next crossing instead would add a period of the second's
    # jitter whenever its edge falls just before the first's
    edges, spans = reference[1:], np.diff(reference)
    after = np.searchsorted(other, edges).clip(max=other.size - 1)
    before = (after - 1).clip(min=0)
    delay_after, delay_before = other[after] - edges, other[before] - edges
    delay = np.where(np.abs(delay_before) < np.abs(delay_after), delay_before, delay_after)
    near = np.abs(delay) <= spans
    if not np.any(near):
        raise MeasureError("the second signal has no rising crossing near the first's")
    return _wrapped(360.0 * delay[near] / spans[near])


def phase(time, first, second, level, skip=0):
    """Mean phase of second behind first in degrees, averaged on the circle."""
    values = np.radians(phases(time, first, second, level, skip))
    mean = np.degrees(np.arctan2(np.mean(np.sin(values)), np.mean(np.cos(values))))
    return float(_wrapped(mean))


def _wrapped(degrees):
    # a tiny negative angle rounds to 360 under mod, so fold that back to 0
    wrapped = np.mod(degrees, 360.0)
    return np.where(wrapped >= 360.0, 0.0, wrapped)


def worst(values, target):
    """The entry of values farthest from target, with its sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to choose the worst from")
    if not np.isfinite(target):
        raise MeasureError(f"the target {target!r} is not finite")
    deviation = values - target
    return float(values[np.argmax(np.abs(deviation))])
