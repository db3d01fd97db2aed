import math
import pathlib

import numpy as np
import pytest

from pllsim import characterise
from pllsim.measure import MeasureError

VDD = 0.7
CASES = pathlib.Path(__file__).parent / "cases"


def ramp_clock(time, rises, width, edge=20e-12):
    corners, levels = [0.0], [0.0]
    for rise in sorted(rises):
        corners += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners, levels)


# settling_time

@pytest.mark.parametrize("final, sign", [(0.35, 1), (0.35, -1)])
def test_settling_time_of_an_exponential(final, sign):
    tau, start = 10e-9, 1e-9
    time = np.linspace(0, 200e-9, 20001)
    step = np.where(time > start, np.exp(-(time - start) / tau), 1.0)
    signal = final * (1 - sign * step)
    expected = tau * math.log(1 / 0.01)
    assert characterise.settling_time(time, signal, start, 0.01) == pytest.approx(expected, rel=2e-3)


def test_settling_time_of_a_ramp_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        characterise.settling_time(time, 0.1 + time / 100e-9, 1e-9, 0.01)


def test_settling_time_of_too_short_a_waveform_fails():
    with pytest.raises(MeasureError):
        characterise.settling_time([0.0], [0.35], 0.0, 0.01)


# chain_delays

def test_chain_adds_the_stage_delays():
    source = np.arange(20) * 100e-12
    middle = source + 30e-12
    output = middle[::4] + 25e-12
    assert characterise.chain_delays(output, [middle, source]) == pytest.approx(np.full(5, 55e-12), abs=1e-16)


def test_chain_takes_a_leading_source_when_nearest():
    source = np.arange(20) * 100e-12
    locked = source[2:] - 5e-12
    output = locked[::4] + 40e-12
    delays = characterise.chain_delays(output, [locked, source], nearest_source=True)
    assert delays == pytest.approx(np.full(delays.size, 35e-12), abs=1e-16)
    latest = characterise.chain_delays(output, [locked, source])
    assert latest == pytest.approx(np.full(latest.size, 135e-12), abs=1e-16)


def test_chain_with_an_empty_stage_fails():
    with pytest.raises(MeasureError):
        characterise.chain_delays([1e-9], [[0.5e-9], []])


# detector_timing

def detector_waves(up_delay, dn_delay, overlap):
    period = 4e-9
    rises = 2e-9 + period * np.arange(4)
    time = np.arange(0, rises[-1] + period / 2, 1e-12)
    end = np.maximum(up_delay, dn_delay) + overlap
    up = ramp_clock(time, rises + up_delay, end - up_delay)
    dn = ramp_clock(time, rises + dn_delay, end - dn_delay)
    return time, ramp_clock(time, rises, period / 2), up, dn


@pytest.mark.parametrize("up_delay, dn_delay", [(36e-12, 44e-12), (44e-12, 36e-12)])
def test_detector_delay_and_overlap(up_delay, dn_delay):
    time, ref, up, dn = detector_waves(up_delay, dn_delay, 88e-12)
    delay, overlap = characterise.detector_timing(time, ref, up, dn, VDD / 2)
    assert delay == pytest.approx(up_delay, abs=0.2e-12)
    assert overlap == pytest.approx(88e-12, abs=0.2e-12)


def test_detector_with_no_down_pulse_fails():
    time, ref, up, _ = detector_waves(36e-12, 40e-12, 88e-12)
    with pytest.raises(MeasureError):
        characterise.detector_timing(time, ref, up, np.zeros_like(time), VDD / 2)


# pulse_current

@pytest.mark.parametrize("amplitude", [33.6e-6, -2.0e-6])
def test_pulse_current_removes_the_baseline(amplitude):
    time = np.arange(0, 8e-9, 2e-12)
    leak = 3e-9
    current = leak + amplitude * np.interp(time, [0, 1.99e-9, 2.01e-9, 2.99e-9, 3.01e-9, 8e-9], [0, 0, 1, 1, 0, 0])
    found = characterise.pulse_current(time, current, (1.5e-9, 4e-9), (0.5e-9, 1.5e-9), 1e-9)
    assert found == pytest.approx(amplitude, rel=1e-3)


def test_pulse_current_with_an_empty_window_fails():
    time = np.arange(0, 8e-9, 1e-9)
    with pytest.raises(MeasureError):
        characterise.pulse_current(time, np.zeros_like(time), (1.1e-9, 1.2e-9), (0, 2e-9), 1e-9)


# compliance

LEVELS = [round(0.05 + 0.05 * k, 2) for k in range(13)]


def test_compliance_interpolates_both_ends():
    # zero mismatch from 0.15 to 0.55 V, rising by 1 per volt outside
    mismatch = [max(0.0, 0.15 - level, level - 0.55) for level in LEVELS]
    low, high = characterise.compliance(LEVELS, mismatch, 0.35, 0.05)
    assert low == pytest.approx(0.10, abs=1e-9)
    assert high == pytest.approx(0.60, abs=1e-9)


def test_compliance_ignores_the_order_of_the_levels():
    mismatch = [max(0.0, 0.15 - level, level - 0.55) * (-1) ** k for k, level in enumerate(LEVELS)]
    forward = characterise.compliance(LEVELS, mismatch, 0.35, 0.05)
    backward = characterise.compliance(LEVELS[::-1], mismatch[::-1], 0.35, 0.05)
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx((0.10, 0.60), abs=1e-9)


def test_compliance_stops_at_the_first_failure_from_the_centre():
    mismatch = [0.0] * len(LEVELS)
    mismatch[LEVELS.index(0.5)] = 0.09
    low, high = characterise.compliance(LEVELS, mismatch, 0.35, 0.05)
    assert low == pytest.approx(0.05)
    assert high == pytest.approx(0.45 + 0.05 * 5 / 9, abs=1e-9)


def test_compliance_failing_at_the_centre_fails():
    with pytest.raises(MeasureError):
        characterise.compliance(LEVELS, [0.2] * len(LEVELS), 0.35, 0.05)


def test_compliance_with_a_value_not_finite_fails():
    mismatch = [0.0] * len(LEVELS)
    mismatch[0] = float("nan")
    with pytest.raises(MeasureError):
        characterise.compliance(LEVELS, mismatch, 0.35, 0.05)


# pump_figures

def pump_points(prop_range, int_range):
    """Up and down part by twice the distance outside each pump's range, so 5% is reached 25 mV beyond it."""
    points = {}
    for level in LEVELS + [0.351]:
        currents = {}
        for pump, (low, high), size in (("prop", prop_range, 33e-6), ("int", int_range, 2e-6)):
            error = max(0.0, low - level, level - high)
            currents[pump] = (size * (1 + error), size * (1 - error))
        points[level] = currents
    return points


@pytest.mark.parametrize("prop_range, int_range", [((0.15, 0.55), (0.20, 0.50)), ((0.20, 0.50), (0.15, 0.55))])
def test_pump_figures_take_the_narrower_range_of_both_pumps(prop_range, int_range):
    found = characterise.pump_figures(pump_points(prop_range, int_range), 0.351)
    assert found["comp_low"] == pytest.approx(0.175, abs=1e-9)
    assert found["comp_high"] == pytest.approx(0.525, abs=1e-9)
    assert found["ip_up"] == pytest.approx(33e-6) and found["ii_dn"] == pytest.approx(2e-6)


def test_pump_figures_keep_up_and_down_apart():
    points = {level: {"prop": (34e-6, 33e-6), "int": (2.0e-6, 2.05e-6)} for level in LEVELS + [0.351]}
    found = characterise.pump_figures(points, 0.351)
    assert (found["ip_up"], found["ip_dn"], found["ii_up"], found["ii_dn"]) == (34e-6, 33e-6, 2.0e-6, 2.05e-6)


# coarse_gain

def test_coarse_gain_recovers_a_quadratic():
    f0, kc, kc2, vmid = 6.95e9, 3.7e9, -1.2e9, 0.3513
    low, high = 0.2 - vmid, 0.5 - vmid
    curve = lambda x: f0 + kc * x + kc2 * x * x
    assert characterise.coarse_gain(curve(low), f0, curve(high), low, high) == pytest.approx((kc, kc2), rel=1e-9)


# oscillator gains

VMID = 0.3513
# Kf falls against coarse by the same share in every band
KF_SLOPE, KF_CURVATURE = -0.92, 0.69
BAND_SHAPES = {0: (4.6e9, 2.4e9, -1.1e9, 0.50e9), 8: (6.7e9, 4.4e9, -2.0e9, 0.87e9), 15: (10.3e9, 6.6e9, -3.1e9, 1.30e9)}


def kf_at(band, coarse):
    dc = coarse - VMID
    return BAND_SHAPES[band][3] * (1 + KF_SLOPE * dc + KF_CURVATURE * dc * dc)


def tuning(band, coarse, fine):
    f0, kc, kc2, _ = BAND_SHAPES[band]
    dc = coarse - VMID
    return f0 + kc * dc + kc2 * dc * dc + kf_at(band, coarse) * (fine - VMID)


def gain_runs():
    points = characterise.gain_points(VMID)
    return {point: tuning(*point) for point in points}, {band: tuning(band, VMID, VMID) for band in BAND_SHAPES}


def test_gain_points_measure_kf_at_the_coarse_ends_of_the_kf_bands_only():
    points = characterise.gain_points(VMID)
    ends = {(band, coarse) for band, coarse, fine in points if fine != VMID and coarse != VMID}
    assert ends == {(band, coarse) for band in characterise.KF_BANDS for coarse in (0.2, 0.5)}
    assert len(points) == len(set(points))


def test_fine_gain_at_each_coarse_point_of_a_known_tuning():
    frequency, _ = gain_runs()
    fine = characterise.fine_gains(VMID, frequency)
    assert set(fine) == {(band, VMID) for band in BAND_SHAPES} | {(8, 0.2), (8, 0.5)}
    for (band, coarse), value in fine.items():
        assert value == pytest.approx(kf_at(band, coarse), rel=1e-9)
    # Kf falls by over a quarter from coarse 0.2 to 0.5 V, so a swapped pair of points would show
    assert fine[(8, 0.2)] > 1.25 * fine[(8, 0.5)]


def test_gains_give_the_kf_slope_and_curvature_of_every_band():
    frequency, centre = gain_runs()
    centre |= {band: centre[0] + (centre[15] - centre[0]) * band / 15 for band in range(1, 15) if band != 8}
    found = characterise.gains(VMID, centre, frequency)
    for band, (_, kc, kc2, kf) in BAND_SHAPES.items():
        key = f"{band:02d}"
        assert (found[f"osc_kc_{key}"], found[f"osc_kc2_{key}"]) == pytest.approx((kc, kc2), rel=1e-9)
        assert (found[f"osc_kf_{key}"], found[f"osc_kfc_{key}"], found[f"osc_kfc2_{key}"]) == pytest.approx(
            (kf, KF_SLOPE * kf, KF_CURVATURE * kf), rel=1e-9)
    assert found["osc_kfc_04"] == pytest.approx(KF_SLOPE * found["osc_kf_04"], rel=1e-9)


def test_fine_gain_with_a_missing_run_fails():
    frequency, _ = gain_runs()
    del frequency[(8, 0.5, VMID + characterise.FINE_STEP)]
    with pytest.raises(MeasureError, match="no oscillator run"):
        characterise.fine_gains(VMID, frequency)


def test_fine_gain_that_falls_with_fine_fails():
    frequency, _ = gain_runs()
    frequency[(8, 0.2, VMID - characterise.FINE_STEP)] = 20e9
    with pytest.raises(MeasureError, match="not positive"):
        characterise.fine_gains(VMID, frequency)


# bisect_edge

def test_bisect_finds_a_high_edge_from_inside():
    edge = 7.3e9
    found = characterise.bisect_edge(lambda f: f <= edge, 5e9, 11e9, 8)
    assert edge / (11 / 5) ** (1 / 256) <= found <= edge


def test_bisect_finds_a_low_edge_from_inside():
    edge = 3.1e9
    found = characterise.bisect_edge(lambda f: f >= edge, 9e9, 2e9, 8)
    assert edge <= found <= edge * (9 / 2) ** (1 / 256)


# interpolate

def test_interpolate_between_unordered_points():
    assert characterise.interpolate([5e9, 6e9, 9e9], {9e9: 3.0, 5e9: 1.0}) == pytest.approx([1.0, 1.5, 3.0])


# Windows.inside and Windows.edge

def fake_windows(low, high):
    windows = characterise.Windows.__new__(characterise.Windows)
    windows.run = lambda frequency, trim, swing: {"divides": low <= frequency <= high}
    return windows


@pytest.mark.parametrize("side, edge", [("low", 3.1e9), ("high", 7.3e9), ("high", 13.0e9), ("low", 1.2e9)])
def test_window_edge_from_twice_the_self_oscillation(side, edge):
    fself = 2.5e9
    windows = fake_windows(edge if side == "low" else 1e9, edge if side == "high" else 30e9)
    found = windows.edge(15, fself, windows.inside(15, fself, 0.6), 0.6, side)
    # four halvings in log frequency of a bracket no wider than a ratio of 7
    resolution = 7 ** (1 / 16)
    assert edge / resolution <= found <= edge if side == "high" else edge <= found <= edge * resolution


def test_window_inside_off_twice_the_self_oscillation():
    windows = fake_windows(3.9e9, 4.2e9)
    assert windows.inside(15, 2.25e9, 0.6) == pytest.approx(4.05e9)


def test_window_edge_that_never_ends_fails():
    windows = fake_windows(0.0, 1e12)
    with pytest.raises(MeasureError):
        windows.edge(15, 2.5e9, windows.inside(15, 2.5e9, 0.6), 0.6, "high")


def test_window_with_no_dividing_input_fails():
    with pytest.raises(MeasureError):
        fake_windows(6.5e9, 7e9).inside(15, 2.5e9, 0.6)


# with_analysis

DECK = "* title\nV1 a 0 1\n.control\ntran 1p 3e-09 0 1p\nwrdata x.dat v(a)\n.endc\n.end\n"


def test_analysis_gets_the_new_stop_and_step():
    assert "\ntran 1p 1.3e-09 0 1.5e-12\n" in characterise.with_analysis(DECK, "x", 1.3e-9, 1.5e-12)


def test_analysis_keeps_what_is_not_given():
    assert "\ntran 1p 3e-09 0 1p\n" in characterise.with_analysis(DECK, "x", None, None)
    assert "\ntran 1p 4e-09 0 1p\n" in characterise.with_analysis(DECK, "x", 4e-9, None)


@pytest.mark.parametrize("deck", [DECK.replace("tran 1p 3e-09 0 1p\n", ""), DECK.replace("wrdata", "tran 1p 2n 0 1p\nwrdata")])
def test_analysis_needs_exactly_one_tran_line(deck):
    with pytest.raises(Exception, match="tran lines"):
        characterise.with_analysis(deck, "x", 1e-9, 1e-12)



# step limits

def test_step_ladder_keeps_finer_limits_in_order():
    assert characterise.step_ladder((2e-12, 2e-12, 1.5e-12, 1.8e-12, 1e-12)) == (2e-12, 1.5e-12, 1e-12)


@pytest.mark.parametrize("step", [0.0, -1e-12, float("nan")])
def test_step_ladder_refuses_a_limit_that_is_not_positive(step):
    with pytest.raises(Exception, match="not positive"):
        characterise.step_ladder((2e-12, step))


@pytest.mark.parametrize("probe, expected", [(2e-12, (2e-12, 1.5e-12)), (1.5e-12, (1.5e-12,)), (None, ())])
def test_divider_decks_skip_the_limits_that_stopped_the_probe(probe, expected):
    assert characterise.divider_steps(probe) == expected


def test_steps_for_a_fast_input_are_capped_at_fifty_a_cycle():
    assert characterise.steps_for((2e-12, 1.5e-12), 6.8e9, 50) == (2e-12, 1.5e-12)
    assert characterise.steps_for((2e-12, 1.5e-12), 11.27e9, 50) == (1.77e-12, 1.5e-12)
    steps = characterise.steps_for((2e-12, 1.5e-12), 20.97e9, 50)
    assert steps == (9.5e-13,)
    assert 1 / (20.97e9 * steps[0]) >= 50



def stepped(monkeypatch, failing):
    """simulate_stepped over a fake simulation that stops on a step too small under the limits in failing."""
    tried = []

    def simulate(deck, folder, name, stop=None):
        step = deck.split("\ntran ")[1].split()[3]
        tried.append(step)
        if step in failing:
            raise characterise.ngspice.SimulationError(f"{name}: doAnalyses: TRAN:  Timestep too small")
        return {"time": np.array([0.0, stop])}

    monkeypatch.setattr(characterise, "simulate", simulate)
    monkeypatch.setattr(characterise, "log", lambda text: None)
    return tried


def test_stepped_run_goes_down_the_ladder(monkeypatch):
    tried = stepped(monkeypatch, {"2e-12"})
    data = characterise.simulate_stepped(DECK, ".", "x", 3e-9, (2e-12, 1.5e-12))
    assert tried == ["2e-12", "1.5e-12"]
    assert data["step"] == 1.5e-12


def test_stepped_run_ends_at_the_deck_own_limit(monkeypatch):
    tried = stepped(monkeypatch, {"2e-12", "1.5e-12"})
    assert characterise.simulate_stepped(DECK, ".", "x", 3e-9, (2e-12, 1.5e-12))["step"] is None
    assert tried == ["2e-12", "1.5e-12", "1p"]


def test_stepped_run_that_fails_at_every_limit_fails(monkeypatch):
    stepped(monkeypatch, {"2e-12", "1p"})
    with pytest.raises(characterise.ngspice.SimulationError, match="too small"):
        characterise.simulate_stepped(DECK, ".", "x", 3e-9, (2e-12,))


def test_stepped_run_passes_on_other_errors(monkeypatch):
    def simulate(deck, folder, name, stop=None):
        raise characterise.ngspice.SimulationError(f"{name}: no such vector v(a)")

    monkeypatch.setattr(characterise, "simulate", simulate)
    with pytest.raises(characterise.ngspice.SimulationError, match="no such vector"):
        characterise.simulate_stepped(DECK, ".", "x", 3e-9, (2e-12, 1.5e-12))



# feedback path's code

FSELF = {0: 4.34e9, 3: 3.7e9, 4: 3.55e9, 8: 2.70e9, 15: 2.02e9}


@pytest.mark.parametrize("ck, expected", [(7.1e9, 4), (7.4e9, 3), (5.4e9, 8), (9.0e9, 0), (3.0e9, 15)])
def test_path_code_is_the_nearest_self_oscillation(ck, expected):
    assert characterise.path_trim(FSELF, ck) == expected
    assert characterise.path_trim(dict(reversed(list(FSELF.items()))), ck) == expected


def test_path_code_without_self_oscillation_fails():
    with pytest.raises(MeasureError):
        characterise.path_trim({}, 7.0e9)


def test_path_deck_keeps_trim_zero_unless_told(tmp_path, monkeypatch):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / variable
        path.write_text("* corner\n")
        monkeypatch.setenv(variable, str(path))
    deck = characterise.path_deck("p", 0.7, 0.35, 8)
    assert deck == characterise.path_deck("p", 0.7, 0.35, 8, characterise.PATH_TRIM)
    moved = characterise.path_deck("p", 0.7, 0.35, 8, 5)
    assert "trim 5," in moved and "Vtrim0 trimsrc0 0 0.7" in moved and "Vtrim2 trimsrc2 0 0.7" in moved
    assert "Vtrim0 trimsrc0 0 0.0" in deck


def test_median_rate_ignores_one_early_short_period():
    rises = [1.304e-9, 1.562e-9, 1.771e-9] + [2.046e-9 + 0.2789e-9 * step for step in range(13)]
    assert characterise.median_rate(rises, 1.5e-9) == pytest.approx(1 / 0.2789e-9, rel=1e-3)
    assert characterise.median_rate(rises, 1.5e-9) < 1.01 * 3.5855e9


def test_median_rate_of_a_wrong_ratio_is_kept():
    rises = [step * 0.25e-9 for step in range(20)]
    assert characterise.median_rate(rises, 1.5e-9) == pytest.approx(4.0e9, rel=1e-9)


@pytest.mark.parametrize("rises", [[], [2e-9], [1e-9, 1.2e-9, 2e-9], [2e-9, 1.9e-9, 2.2e-9]])
def test_median_rate_with_too_few_or_unordered_edges_fails(rises):
    with pytest.raises(MeasureError):
        characterise.median_rate(rises, 1.5e-9)


# divider's first dividing edge of the path run

PATH_CK = 7.125819e9


def path_rises():
    lines = (CASES / "path_divider_rises.txt").read_text().splitlines()
    return [float(line) for line in lines if line and not line.startswith("#")]


def test_path_divides_from_the_edge_after_its_last_slip():
    rises = path_rises()
    # the period from 1.880 ns holds three ck rises but lasts 1.4% over two ck periods
    assert characterise.divided_from(rises, PATH_CK) == pytest.approx(1.880079e-9, abs=1e-15)
    late = [rise for rise in rises if rise >= 1.880079e-9]
    assert abs(2 * (len(late) - 1) / (late[-1] - late[0]) / PATH_CK - 1) < 0.01
    early = [rise for rise in rises if rise >= characterise.PATH_SETTLE]
    assert abs(2 * (len(early) - 1) / (early[-1] - early[0]) / PATH_CK - 1) > 0.01


def test_steady_division_starts_at_the_first_edge():
    rises = [0.3e-9 + step * 2 / PATH_CK for step in range(20)]
    assert characterise.divided_from(rises, PATH_CK) == pytest.approx(0.3e-9)


@pytest.mark.parametrize("ratio", [1, 4, 1.03, 0.97])
def test_output_at_another_ratio_does_not_divide(ratio):
    rises = [0.3e-9 + step * ratio / PATH_CK for step in range(40)]
    with pytest.raises(characterise.PathNotDividing):
        characterise.divided_from(rises, PATH_CK)


@pytest.mark.parametrize("factor", [1.03, 0.97])
def test_division_starts_after_a_period_off_by_three_percent(factor):
    period = 2 / PATH_CK
    rises = [0.3e-9 + step * period for step in range(6)]
    rises.append(rises[-1] + factor * period)
    rises += [rises[-1] + step * period for step in range(1, 12)]
    assert characterise.divided_from(rises, PATH_CK) == pytest.approx(rises[6])


@pytest.mark.parametrize("steady, divides", [(characterise.PATH_DIVIDED_PERIODS, True),
                                             (characterise.PATH_DIVIDED_PERIODS - 1, False)])
def test_division_must_hold_for_enough_periods_at_the_end(steady, divides):
    period = 2 / PATH_CK
    rises = [0.3e-9 + step * period / 3 for step in range(10)]
    rises += [rises[-1] + step * period for step in range(1, steady + 1)]
    if divides:
        assert characterise.divided_from(rises, PATH_CK) == pytest.approx(rises[9])
    else:
        with pytest.raises(characterise.PathNotDividing):
            characterise.divided_from(rises, PATH_CK)


@pytest.mark.parametrize("rises, ck", [([], PATH_CK), ([1e-9], PATH_CK), ([1e-9, 0.9e-9, 1.2e-9], PATH_CK),
                                       ([1e-9, float("nan"), 1.3e-9], PATH_CK), ([1e-9, 1.3e-9], 0.0),
                                       ([1e-9, 1.3e-9], float("nan"))])
def test_divided_from_with_garbled_edges_fails(rises, ck):
    with pytest.raises(MeasureError):
        characterise.divided_from(rises, ck)


def test_analysis_keeps_a_uic():
    deck = DECK.replace("tran 1p 3e-09 0 1p\n", "tran 1p 3e-09 0 1p uic\n")
    assert "\ntran 1p 3e-09 0 2e-12 uic\n" in characterise.with_analysis(deck, "x", None, 2e-12)
    assert "\ntran 1p 3e-09 0 1p uic\n" in characterise.with_analysis(deck, "x", None, None)


def test_stepped_run_counts_the_stopped_runs_cpu(monkeypatch):
    def simulate(deck, folder, name, stop=None):
        if " 0 2e-12\n" in deck:
            error = characterise.ngspice.SimulationError(f"{name}: doAnalyses: TRAN:  Timestep too small")
            error.cpu_seconds = 40.0
            raise error
        return {"time": np.array([0.0, stop]), "cpu_seconds": 60.0}

    monkeypatch.setattr(characterise, "simulate", simulate)
    monkeypatch.setattr(characterise, "log", lambda text: None)
    assert characterise.simulate_stepped(DECK, ".", "x", 3e-9, (2e-12,))["cpu_seconds"] == 100.0
