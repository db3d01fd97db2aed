import numpy as np
import pytest

from pllsim import measure
from pllsim.measure import MeasureError

FREQUENCY = 3.6e9
PERIOD = 1 / FREQUENCY
TIME = np.arange(0, 40 * PERIOD, PERIOD / 400)
VDD = 0.7
MIDDLE = VDD / 2


def sine(lag, time=TIME):
    return MIDDLE + 0.2 * np.sin(2 * np.pi * FREQUENCY * time - np.radians(lag))


def trapezoid(duty, lag, time=TIME, edge=PERIOD / 20):
    # linear edges centered on the crossings, so interpolated crossings are exact
    start = lag / 360 * PERIOD
    phase = np.mod(time - start, PERIOD)
    corners = [0, edge / 2, duty * PERIOD - edge / 2, duty * PERIOD + edge / 2, PERIOD - edge / 2, PERIOD]
    levels = [MIDDLE, VDD, VDD, 0, 0, MIDDLE]
    return np.interp(phase, corners, levels)


def expected_edges(offset):
    edges = (np.arange(-1, 42) + offset) * PERIOD
    return edges[(edges > TIME[0]) & (edges < TIME[-1])]


def clock(time, rises, edge=10e-12):
    corners, levels = [0.0], [0.0]
    for rise, following in zip(rises[:-1], rises[1:]):
        fall = (rise + following) / 2
        corners += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0, VDD, VDD, 0]
    return np.interp(time, corners, levels)


def circular_distance(first, second):
    return abs((first - second + 180) % 360 - 180)


# crossings

def test_sine_crossings_fall_half_a_period_after_rises():
    signal = sine(30)
    rises = measure.crossings(TIME, signal, MIDDLE, "rise")
    falls = measure.crossings(TIME, signal, MIDDLE, "fall")
    both = measure.crossings(TIME, signal, MIDDLE, "both")

    np.testing.assert_allclose(rises, expected_edges(30 / 360), rtol=0, atol=1e-4 * PERIOD)
    np.testing.assert_allclose(falls, expected_edges(30 / 360 + 0.5), rtol=0, atol=1e-4 * PERIOD)
    np.testing.assert_array_equal(both, np.sort(np.concatenate([rises, falls])))


def test_trapezoid_crossings_are_exact():
    signal = trapezoid(0.3, 45)
    rises = measure.crossings(TIME, signal, MIDDLE, "rise")
    falls = measure.crossings(TIME, signal, MIDDLE, "fall")

    np.testing.assert_allclose(rises, expected_edges(45 / 360), rtol=0, atol=1e-9 * PERIOD)
    np.testing.assert_allclose(falls, expected_edges(45 / 360 + 0.3), rtol=0, atol=1e-9 * PERIOD)


# frequency, periods and duty

@pytest.mark.parametrize("signal", [sine(10), trapezoid(0.3, 10)], ids=["sine", "trapezoid"])
def test_frequency_and_periods(signal):
    assert measure.frequency(TIME, signal, MIDDLE) == pytest.approx(FREQUENCY, rel=1e-6)
    assert measure.frequency(TIME, signal, MIDDLE, skip=30) == pytest.approx(FREQUENCY, rel=1e-6)
    np.testing.assert_allclose(measure.periods(TIME, signal, MIDDLE), PERIOD, rtol=1e-5)
    assert len(measure.periods(TIME, signal, MIDDLE, skip=30)) == len(measure.periods(TIME, signal, MIDDLE)) - 30


def test_frequency_of_a_halved_clock():
    halved = MIDDLE + 0.2 * np.sin(np.pi * FREQUENCY * TIME + 0.3)
    assert measure.frequency(TIME, halved, MIDDLE) == pytest.approx(FREQUENCY / 2, rel=1e-6)


@pytest.mark.parametrize("duty", [0.3, 0.5, 0.62])
def test_duty_of_trapezoids(duty):
    signal = trapezoid(duty, 20)
    assert measure.duty(TIME, signal, MIDDLE) == pytest.approx(duty, abs=1e-6)
    assert measure.duty(TIME, VDD - signal, MIDDLE) == pytest.approx(1 - duty, abs=1e-6)
    assert measure.duty(TIME, signal, MIDDLE, skip=10) == pytest.approx(duty, abs=1e-6)


# phase

@pytest.mark.parametrize("lag", [37.0, 90.0, 200.0, 301.5])
def test_phase_of_sines_in_both_orders(lag):
    ahead, behind = sine(0), sine(lag)
    forward = measure.phase(TIME, ahead, behind, MIDDLE)
    backward = measure.phase(TIME, behind, ahead, MIDDLE)

    assert forward == pytest.approx(lag, abs=1e-3)
    assert backward == pytest.approx(360 - lag, abs=1e-3)
    assert circular_distance(forward + backward, 0) < 1e-3
    np.testing.assert_allclose(measure.phases(TIME, ahead, behind, MIDDLE), lag, atol=1e-3)


def test_phase_of_trapezoids_uses_rising_edges():
    # unequal duties move the falling edges, so a fall-to-fall phase would land elsewhere
    ahead, behind = trapezoid(0.5, 0), trapezoid(0.3, 60)
    assert measure.phase(TIME, ahead, behind, MIDDLE) == pytest.approx(60, abs=1e-6)
    assert measure.phase(TIME, behind, ahead, MIDDLE) == pytest.approx(300, abs=1e-6)


def test_phase_near_zero_stays_on_the_circle():
    for lag in (0.5, -0.5):
        measured = measure.phase(TIME, sine(0), sine(lag), MIDDLE)
        assert 0 <= measured < 360
        assert circular_distance(measured, lag) < 1e-3

    for offset in (1e-18, 1e-16, 1e-14, -1e-16):
        values = measure.phases(TIME, sine(0), sine(0) + offset, MIDDLE)
        assert np.all((values >= 0) & (values < 360))
        assert circular_distance(measure.phase(TIME, sine(0), sine(0) + offset, MIDDLE), 0) < 1e-6


@pytest.mark.parametrize("wander", [1e-12, 2e-12, 5e-12])
def test_phase_wandering_either_side_of_zero(wander):
    # the second clock alternates early and late on a 250 ps period
    rises = 100e-12 + 250e-12 * np.arange(22)
    shifts = wander * (-1) ** np.arange(22)
    time = np.arange(0, rises[-1] + 200e-12, 0.5e-12)
    first, second = clock(time, rises), clock(time, rises + shifts)

    forward = np.mod(360 * shifts[1:-1] / 250e-12, 360)
    np.testing.assert_allclose(measure.phases(time, first, second, MIDDLE), forward, atol=1e-6)
    mean = measure.phase(time, first, second, MIDDLE)
    assert 0 <= mean < 360
    assert circular_distance(mean, 0) < 1e-6

    # backwards, each delay is scaled by the second clock's own period
    spans = np.diff(rises + shifts)[:-1]
    backward = np.mod(-360 * shifts[1:-1] / spans, 360)
    np.testing.assert_allclose(measure.phases(time, second, first, MIDDLE), backward, atol=1e-6)


def test_phases_scale_by_the_period_ending_at_each_edge():
    # periods alternate between 250 and 300 ps and the second clock trails by 50 ps
    periods = np.tile([250e-12, 300e-12], 10)
    rises = 100e-12 + np.concatenate([[0], np.cumsum(periods)])
    delay = 50e-12
    time = np.arange(0, rises[-1] + 200e-12, 0.5e-12)

    measured = measure.phases(time, clock(time, rises), clock(time, rises + delay), MIDDLE)
    expected = 360 * delay / periods[: len(measured)]
    assert len(measured) == len(periods) - 1
    np.testing.assert_allclose(measured, expected, atol=1e-6)


def test_phase_leaves_out_edges_the_second_clock_misses():
    halfway = TIME[-1] / 2
    stopping = np.where(TIME < halfway, sine(90), 0.0)
    values = measure.phases(TIME, sine(0), stopping, MIDDLE)

    np.testing.assert_allclose(values, 90, atol=1e-3)
    assert abs(len(values) - 20) <= 1


def test_quadrature_spacing_error():
    lags = [0.0, 91.2, 179.1, 272.5]
    clocks = [sine(lag) for lag in lags]
    spacing = [measure.phase(TIME, clocks[k], clocks[(k + 1) % 4], MIDDLE) - 90 for k in range(4)]

    np.testing.assert_allclose(spacing, [1.2, -2.1, 3.4, -2.5], atol=1e-3)
    assert measure.worst(spacing, 0) == pytest.approx(3.4, abs=1e-3)
    assert measure.worst(spacing[::-1], 0) == pytest.approx(3.4, abs=1e-3)


# worst

@pytest.mark.parametrize("values, target, expected", [
    ([88.0, 93.0], 90.0, 93.0),
    ([92.0, 86.5, 91.0], 90.0, 86.5),
    ([-0.4, 0.3, -2.5, 1.9], 0.0, -2.5),
    ([1.2, -3.1, 3.0], 0.0, -3.1),
    ([0.49, 0.53], 0.5, 0.53),
])
def test_worst_keeps_the_farthest_with_its_sign(values, target, expected):
    assert measure.worst(values, target) == expected
    assert measure.worst(values[::-1], target) == expected


# broken input

FLAT = np.full_like(TIME, MIDDLE + 0.1)
ONE_EDGE = np.where(TIME < TIME[-1] / 2, 0.0, VDD)

BROKEN = {
    "empty": lambda: measure.crossings([], [], MIDDLE),
    "one point": lambda: measure.crossings([0.0], [0.0], MIDDLE),
    "unequal lengths": lambda: measure.crossings(TIME, sine(0)[:-1], MIDDLE),
    "two-dimensional": lambda: measure.crossings(np.stack([TIME, TIME]), np.stack([FLAT, FLAT]), MIDDLE),
    "nan in signal": lambda: measure.frequency(TIME, np.where(TIME > 5 * PERIOD, np.nan, sine(0)), MIDDLE),
    "nan in time": lambda: measure.frequency(np.where(TIME > 5 * PERIOD, np.nan, TIME), sine(0), MIDDLE),
    "repeated time": lambda: measure.frequency(np.concatenate([TIME[:50], TIME[49:]]),
                                               np.concatenate([sine(0)[:50], sine(0)[49:]]), MIDDLE),
    "reversed time": lambda: measure.frequency(TIME[::-1], sine(0), MIDDLE),
    "nan level": lambda: measure.crossings(TIME, sine(0), np.nan),
    "unknown edge": lambda: measure.crossings(TIME, sine(0), MIDDLE, "up"),
    "flat frequency": lambda: measure.frequency(TIME, FLAT, MIDDLE),
    "flat periods": lambda: measure.periods(TIME, FLAT, MIDDLE),
    "flat duty": lambda: measure.duty(TIME, FLAT, MIDDLE),
    "flat phase": lambda: measure.phase(TIME, sine(0), FLAT, MIDDLE),
    "flat reference": lambda: measure.phase(TIME, FLAT, sine(0), MIDDLE),
    "one edge": lambda: measure.frequency(TIME, ONE_EDGE, MIDDLE),
    "level above swing": lambda: measure.duty(TIME, sine(0), VDD),
    "skip past the end": lambda: measure.frequency(TIME, sine(0), MIDDLE, skip=40),
    "second stops early": lambda: measure.phase(TIME, sine(0), np.where(TIME < 0.5 * PERIOD, sine(90), 0.0), MIDDLE),
    "worst of none": lambda: measure.worst([], 0.0),
    "worst with nan": lambda: measure.worst([1.0, np.nan], 0.0),
    "worst against nan": lambda: measure.worst([1.0, 2.0], np.nan),
}


@pytest.mark.parametrize("call", BROKEN.values(), ids=BROKEN.keys())
def test_broken_input_fails(call):
    with pytest.raises(MeasureError):
        call()
