import collections
import time

import numpy as np
import pytest

from bench import loop
from pllsim import fit, loopdeck, model, ngspice, oscillation
from pllsim.measure import MeasureError
from pllsim.params import ParamsError

VDD = 0.7
PERIOD = loopdeck.PERIOD
FIRST = 10e-9
SAMPLE = 5e-12
EDGE = 20e-12


@pytest.fixture(autouse=True)
def nominal_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def clock(time, pulses):
    # the sample step is shorter than half an edge, so the interpolated crossings are exact
    corners, levels = [0.0], [0.0]
    for rise, fall in sorted(pulses):
        corners += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners, levels)


def reference_edges(count):
    return FIRST + PERIOD * np.arange(count)


def waves(errors, coarse=0.35, extra=(), missing=(), names=("fb", "coarse", "fine")):
    """ref and fb clocks with one feedback error a reference edge. extra and missing name cycles by index."""
    errors = np.asarray(errors, dtype=float)
    ref_rises = reference_edges(errors.size)
    time = np.arange(0.0, ref_rises[-1] + 0.75 * PERIOD, SAMPLE)
    fb_pulses = [(rise, rise + PERIOD / 2) for index, rise in enumerate(ref_rises + errors) if index not in missing]
    fb_pulses += [(ref_rises[index] - 0.3 * PERIOD, ref_rises[index] - 0.2 * PERIOD) for index in extra]
    fb, coarse_name, fine_name = names
    return {
        "time": time,
        "ref": clock(time, [(rise, rise + PERIOD / 2) for rise in ref_rises]),
        fb: clock(time, fb_pulses),
        coarse_name: np.full_like(time, coarse),
        fine_name: np.full_like(time, 0.31),
    }


EDGES = np.arange(11)
TRANSISTOR = np.array([-100.1, -74.4, -48.7, -28.7, -13.6, -1.9, 7.3, 14.4, 19.8, 23.8, 26.8]) * 1e-12
MODEL = np.array([-100.0, -78.3, -56.4, -38.0, -23.4, -12.0, -3.1, 3.8, 9.1, 13.2, 16.3]) * 1e-12
DRIFT = 4.5e-12


def decaying(count=60, first=-100e-12, ratio=0.8):
    return first * ratio ** np.arange(count)


# phase_errors

def test_leading_feedback_gives_a_negative_error():
    edges, errors, counts = loopdeck.phase_errors(waves(np.full(12, -100e-12)))
    assert edges == pytest.approx(reference_edges(12), abs=1e-15)
    assert errors == pytest.approx(np.full(12, -100e-12), abs=1e-15)
    assert counts.tolist() == [1] * 11


@pytest.mark.parametrize("error", [37e-12, -37e-12, 0.3 * PERIOD, -0.3 * PERIOD])
def test_error_keeps_its_size_and_sign(error):
    _, errors, _ = loopdeck.phase_errors(waves(np.full(8, error)))
    assert errors == pytest.approx(np.full(8, error), abs=1e-15)


def test_error_per_edge_follows_the_feedback():
    expected = decaying(10, first=80e-12)
    _, errors, _ = loopdeck.phase_errors(waves(expected))
    assert errors == pytest.approx(expected, abs=1e-15)


def test_lag_past_half_a_period_pairs_with_the_next_reference_edge():
    _, errors, _ = loopdeck.phase_errors(waves(np.full(8, 0.6 * PERIOD)))
    assert errors[1:] == pytest.approx(np.full(7, -0.4 * PERIOD), abs=1e-15)


def test_start_drops_earlier_reference_edges():
    edges, errors, counts = loopdeck.phase_errors(waves(decaying(10)), start=FIRST + 2.5 * PERIOD)
    assert edges == pytest.approx(reference_edges(10)[3:], abs=1e-15)
    assert errors == pytest.approx(decaying(10)[3:], abs=1e-15)
    assert counts.size == 6


def test_extra_feedback_edge_counts_two():
    _, errors, counts = loopdeck.phase_errors(waves(np.full(10, -20e-12), extra=[6]))
    assert counts.tolist() == [1] * 6 + [2] + [1] * 2
    assert errors == pytest.approx(np.full(10, -20e-12), abs=1e-15)


def test_missing_feedback_edge_counts_none():
    _, errors, counts = loopdeck.phase_errors(waves(np.zeros(10), missing=[5]))
    assert counts.tolist() == [1] * 5 + [0] + [1] * 3
    assert abs(errors[5]) == pytest.approx(PERIOD, rel=1e-9)


def test_missing_feedback_vector_fails():
    data = waves(np.zeros(6))
    del data["fb"]
    with pytest.raises(KeyError):
        loopdeck.phase_errors(data)


def test_empty_waveforms_fail():
    with pytest.raises(MeasureError):
        loopdeck.phase_errors({"time": np.array([]), "ref": np.array([]), "fb": np.array([])})


def test_flat_feedback_fails():
    data = waves(np.zeros(6))
    data["fb"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        loopdeck.phase_errors(data)


# settle_figures

def test_decaying_lead_locks():
    errors = decaying()
    _, measured, figures = loopdeck.settle_figures(waves(errors), FIRST)
    assert measured == pytest.approx(errors, abs=1e-15)
    assert figures["settle_locked"] == 1
    assert figures["settle_first_error_ps"] == pytest.approx(-100.0)
    assert figures["settle_error_ps"] == pytest.approx(100 * 0.8 ** 20, rel=1e-6)

    # 100 ps x 0.8^10 is still outside 10 ps, so the eleventh edge after the first is the settling one
    assert figures["settle_time_us"] == pytest.approx(11 * PERIOD * 1e6, rel=1e-9)
    assert figures["settle_coarse_v"] == pytest.approx(0.35)
    assert figures["settle_fine_v"] == pytest.approx(0.31)


def test_decaying_lag_locks_with_a_positive_first_error():
    _, _, figures = loopdeck.settle_figures(waves(decaying(first=100e-12)), FIRST)
    assert figures["settle_locked"] == 1
    assert figures["settle_first_error_ps"] == pytest.approx(100.0)
    assert figures["settle_error_ps"] == pytest.approx(100 * 0.8 ** 20, rel=1e-6)


def test_prefix_and_xpll_names():
    data = waves(decaying(), coarse=0.42, names=("xpll.fb", "xpll.coarse", "xpll.fine"))
    _, _, figures = loopdeck.settle_figures(data, FIRST, fb="xpll.fb", prefix="run")
    assert figures["run_locked"] == 1
    assert figures["run_coarse_v"] == pytest.approx(0.42)
    assert figures["run_fine_v"] == pytest.approx(0.31)


@pytest.mark.parametrize("index, error, locked", [
    (-1, 10.5e-12, 0),
    (-1, -10.5e-12, 0),
    (-40, 10.5e-12, 0),
    (-1, 9.5e-12, 1),
    (-41, -50e-12, 1),
])
def test_lock_window_is_the_last_forty_cycles_within_ten_ps(index, error, locked):
    errors = np.zeros(60)
    errors[index] = error
    _, _, figures = loopdeck.settle_figures(waves(errors), FIRST)
    assert figures["settle_locked"] == locked


def test_late_excursion_moves_the_settling_time():
    errors = np.zeros(60)
    errors[20] = -10.5e-12
    _, _, figures = loopdeck.settle_figures(waves(errors), FIRST)
    assert figures["settle_time_us"] == pytest.approx(21 * PERIOD * 1e6, rel=1e-9)


@pytest.mark.parametrize("first, last", [(-9e-12, 4e-12), (4e-12, -9e-12), (9e-12, -4e-12), (-4e-12, 9e-12)])
def test_settle_error_is_the_largest_of_the_window(first, last):
    errors = np.zeros(60)
    errors[-40], errors[-1] = first, last
    errors[-20] = 2e-12
    _, _, figures = loopdeck.settle_figures(waves(errors), FIRST)
    assert figures["settle_error_ps"] == pytest.approx(9.0, rel=1e-9)


def test_extra_feedback_edge_late_fails_lock():
    _, _, figures = loopdeck.settle_figures(waves(decaying(), extra=[50]), FIRST)
    assert figures["settle_locked"] == 0
    assert figures["settle_error_ps"] < 2


def test_missing_feedback_edge_late_fails_lock():
    _, _, figures = loopdeck.settle_figures(waves(decaying(), missing=[50]), FIRST)
    assert figures["settle_locked"] == 0


@pytest.mark.parametrize("divide", [0.5, 2])
def test_feedback_at_half_or_twice_the_reference_fails_lock(divide):
    data = waves(np.zeros(60))
    rises = FIRST + PERIOD * divide * np.arange(int(60 / divide))
    data["fb"] = clock(data["time"], [(rise, rise + PERIOD * divide / 2) for rise in rises])
    _, _, figures = loopdeck.settle_figures(data, FIRST)
    assert figures["settle_locked"] == 0


@pytest.mark.parametrize("coarse, locked", [(0.55, 0), (0.51, 0), (0.5, 1), (0.2, 1), (0.19, 0), (0.15, 0)])
def test_coarse_must_sit_inside_its_range(coarse, locked):
    _, _, figures = loopdeck.settle_figures(waves(decaying(), coarse=coarse), FIRST)
    assert figures["settle_locked"] == locked
    assert figures["settle_coarse_v"] == pytest.approx(coarse)


@pytest.mark.parametrize("count, locked", [(40, 0), (41, 1)])
def test_lock_needs_more_than_forty_edges(count, locked):
    _, _, figures = loopdeck.settle_figures(waves(np.zeros(count)), FIRST)
    assert figures["settle_locked"] == locked


def test_missing_coarse_fails():
    data = waves(decaying())
    del data["coarse"]
    with pytest.raises(KeyError):
        loopdeck.settle_figures(data, FIRST)


def test_empty_waveforms_fail_to_settle():
    empty = {key: np.array([]) for key in ("time", "ref", "fb", "coarse", "fine")}
    with pytest.raises(MeasureError):
        loopdeck.settle_figures(empty, FIRST)


def test_unsettled_loop_reports_no_settling_time():
    _, _, figures = loopdeck.settle_figures(waves(np.full(60, -30e-12)), FIRST)
    assert figures["settle_locked"] == 0
    span_us = 59 * PERIOD * 1e6
    assert not figures["settle_time_us"] < span_us


# start_edge

def steady_edges(count=8, drift=4.5e-12, first=3.1e-9):
    # a short first count after start-up comes ahead of the steady edges
    return np.concatenate([[0.0], first + (PERIOD + drift) * np.arange(count)])


def test_feedback_falling_behind_gives_a_positive_drift():
    edges = steady_edges()
    target, drift = loop.start_edge(edges, settle=1e-9)
    assert target == pytest.approx(edges[1 + loop.DRIFT_PERIODS], abs=1e-18)
    assert drift == pytest.approx(4.5e-12, abs=1e-18)


@pytest.mark.parametrize("drift", [-3e-12, 13.7e-12])
def test_drift_is_measured_just_before_the_step(drift):
    # the first periods run fast while the bias settles, and only those after it count
    early = 1e-9 + (PERIOD - 20e-12) * np.arange(3)
    late = early[-1] + np.cumsum(np.full(8, PERIOD + drift))
    target, measured = loop.start_edge(np.concatenate([early, late]), settle=early[-1] + 1e-12)
    assert measured == pytest.approx(drift, abs=1e-17)
    # three settling times end near 27 ns, so the step lands on the fifth steady edge near 29 ns
    assert target == pytest.approx(late[4], abs=1e-18)


@pytest.mark.parametrize("drift", [0.0, 4.5e-12, -3.6e-12])
def test_free_errors_follow_the_drift_from_the_step(drift):
    edges = steady_edges(count=16, drift=drift)
    free = loop.free_errors(edges, edges[4])
    assert free == pytest.approx(-loop.STEP + drift * np.arange(loop.CYCLES + 1), abs=1e-17)


def test_free_errors_keep_a_bend():
    periods = PERIOD + np.array([-8, -6, -4, -3, -2, -1.5, -1, -0.5, -0.2, 0, 0, 0, 0]) * 1e-12
    edges = np.concatenate([[1e-9], 1e-9 + np.cumsum(periods)])
    free = loop.free_errors(edges, edges[1])
    assert free[1] - free[0] == pytest.approx(-6e-12, abs=1e-17)
    assert free[-1] - free[0] == pytest.approx(np.sum(periods[1:11] - PERIOD), abs=1e-17)


@pytest.mark.parametrize("count, target_index", [(12, 4), (16, 8)])
def test_free_errors_need_ten_periods_after_the_step(count, target_index):
    edges = steady_edges(count=count)
    with pytest.raises(MeasureError):
        loop.free_errors(edges, edges[target_index])


def test_free_errors_need_the_step_edge_itself():
    edges = steady_edges(count=16)
    with pytest.raises(MeasureError):
        loop.free_errors(edges, edges[4] + 1e-12)


def test_free_errors_fail_on_a_missing_edge():
    edges = np.delete(steady_edges(count=16), 9)
    with pytest.raises(MeasureError):
        loop.free_errors(edges, edges[4])


@pytest.mark.parametrize("settle, index", [(2e-9, 3), (6e-9, 5), (9e-9, 8)])
def test_pumps_turn_on_three_settling_times_after_en(settle, index):
    # edges at 0, then 3.1 ns and every period on: at 2 ns the drift's two periods set the edge, later the
    # pumps' turn-on 1 ns ahead of it at 18 and 27 ns
    edges = steady_edges(count=20)
    target, _ = loop.start_edge(edges, settle=settle)
    assert target == pytest.approx(edges[index], abs=1e-18)


def test_drift_moves_the_error_the_way_the_model_applies_it():
    # the model's free-running feedback period is the reference period plus the drift
    drift = -3e-12
    _, measured = loop.start_edge(FIRST + (PERIOD + drift) * np.arange(8), settle=0.0)
    expected = -100e-12 + measured * np.arange(8)
    _, errors, _ = loopdeck.phase_errors(waves(expected))
    assert np.diff(errors) == pytest.approx(np.full(7, drift), abs=1e-15)


def test_no_steady_feedback_fails():
    with pytest.raises(MeasureError):
        loop.start_edge(FIRST + 1.5 * PERIOD * np.arange(6), settle=0.0)


def test_a_bias_settling_past_the_probe_fails():
    with pytest.raises(MeasureError):
        loop.start_edge(steady_edges(), settle=12e-9)


@pytest.mark.parametrize("settle", [float("nan"), -1e-9])
def test_a_settling_time_that_is_not_a_time_fails(settle):
    with pytest.raises(MeasureError):
        loop.start_edge(steady_edges(), settle=settle)


# settling_time

SETTLE_TIME = np.arange(0, 60e-9, 10e-12)


def rising(tau, level=0.35):
    return level * (1 - np.exp(-SETTLE_TIME / tau))


@pytest.mark.parametrize("tau", [2e-9, 5e-9])
def test_settling_is_within_one_percent_of_the_final_level(tau):
    assert loop.settling_time(SETTLE_TIME, {"vmid": rising(tau)}) == pytest.approx(tau * np.log(100), abs=20e-12)


@pytest.mark.parametrize("order", [(2e-9, 5e-9), (5e-9, 2e-9)])
def test_settling_is_the_latest_of_the_levels(order):
    levels = {"vmid": rising(order[0]), "ipump": rising(order[1], 20e-6)}
    assert loop.settling_time(SETTLE_TIME, levels) == pytest.approx(5e-9 * np.log(100), abs=20e-12)


def test_a_falling_level_and_a_later_start_count():
    falling = 0.4 + 0.1 * np.exp(-SETTLE_TIME / 3e-9)
    # 0.1 exp(-t / 3 ns) falls below 1% of 0.4 at 3 ns x ln 25
    assert loop.settling_time(SETTLE_TIME, {"vbn": falling}, start=1e-9) == pytest.approx(3e-9 * np.log(25) - 1e-9,
                                                                                         abs=20e-12)


def test_a_flat_level_settles_at_once():
    assert loop.settling_time(SETTLE_TIME, {"vbn": np.full_like(SETTLE_TIME, 0.38)}) == 0


@pytest.mark.parametrize("levels", [
    {"vmid": rising(2e-9)[:-1]},
    {"vmid": np.where(SETTLE_TIME > 30e-9, np.nan, rising(2e-9))},
    {"vmid": np.zeros_like(SETTLE_TIME)},
])
def test_unpaired_unfinite_or_zero_levels_fail(levels):
    with pytest.raises(MeasureError):
        loop.settling_time(SETTLE_TIME, levels)


def test_a_record_short_of_its_judging_time_fails():
    with pytest.raises(MeasureError):
        loop.settling_time(SETTLE_TIME, {"vmid": rising(2e-9)}, until=80e-9)


def test_pump_reference_current_is_the_resistor_drop():
    data = {"xpll.vmid": np.array([0.35]), "xpll.vbn": np.array([0.38]), "xpll.xbias.rx": np.array([0.45])}
    levels = loop.bias_levels(data, np.array([0.665]), 1.15, "xpll.")
    assert levels["ipump"] == pytest.approx([0.215 / (22.5e3 * 1.15)], rel=1e-12)
    assert levels["vmid"] == pytest.approx([0.35])
    assert levels["vbn"] == pytest.approx([0.38])


def test_model_and_transistor_errors_share_their_sign():
    _, measured, _ = loopdeck.phase_errors(waves(TRANSISTOR))
    predicted = model.phase_errors(reference_edges(TRANSISTOR.size), reference_edges(TRANSISTOR.size) + TRANSISTOR,
                                   period=PERIOD)
    assert measured == pytest.approx(TRANSISTOR, abs=1e-15)
    assert predicted == pytest.approx(TRANSISTOR, abs=1e-15)
    assert loop.model_agreement(measured, predicted, DRIFT) == pytest.approx(0, abs=1e-9)


# correction_rate and model_agreement

def geometric(rate, drift=DRIFT, count=11, first=-100e-12):
    errors = [first]
    for _ in range(count - 1):
        errors.append((1 - rate) * errors[-1] + drift)
    return np.array(errors)


@pytest.mark.parametrize("rate", [0.1, 0.2, 0.4])
@pytest.mark.parametrize("drift", [0.0, DRIFT, -3.6e-12, 13.7e-12])
def test_rate_of_a_first_order_loop(rate, drift):
    assert loop.correction_rate(geometric(rate, drift), drift) == pytest.approx(rate, rel=1e-9)


@pytest.mark.parametrize("transistor, behaviour, expected", [
    (0.3, 0.2, 50.0),
    (0.2, 0.3, 100 / 3),
    (0.22, 0.2, 10.0),
    (0.18, 0.2, 10.0),
])
def test_agreement_is_the_rate_error_in_percent_of_the_model(transistor, behaviour, expected):
    assert loop.model_agreement(geometric(transistor), geometric(behaviour), DRIFT) == pytest.approx(expected, rel=1e-9)


def test_equal_records_agree():
    assert loop.model_agreement(TRANSISTOR, TRANSISTOR, DRIFT) == 0


@pytest.mark.parametrize("gain", [0.5, 2.0])
@pytest.mark.parametrize("first", [True, False])
def test_a_rate_off_by_a_factor_of_two_fails_the_limit(gain, first):
    pair = (geometric(0.2 * gain), geometric(0.2))
    assert loop.model_agreement(*(pair if first else pair[::-1]), DRIFT) >= 50


def test_a_drift_applied_the_wrong_way_fails_the_limit():
    reversed_drift = geometric(0.2) - 2 * DRIFT * EDGES
    assert loop.model_agreement(reversed_drift, geometric(0.2), DRIFT) > 20


@pytest.mark.parametrize("shift", [30e-12, -3e-12, 200e-12])
def test_records_from_different_steps_fail(shift):
    with pytest.raises(MeasureError, match="same step"):
        loop.model_agreement(TRANSISTOR, np.concatenate([[TRANSISTOR[0] + shift], TRANSISTOR[1:]]), DRIFT)


def test_a_model_with_the_sign_swapped_fails():
    with pytest.raises(MeasureError):
        loop.model_agreement(TRANSISTOR, -TRANSISTOR, DRIFT)


@pytest.mark.parametrize("rate", [0.0, 0.005, -0.1])
def test_a_model_that_does_not_correct_fails(rate):
    with pytest.raises(MeasureError, match="correction rate"):
        loop.model_agreement(geometric(0.2), geometric(rate), DRIFT)


@pytest.mark.parametrize("transistor, behaviour", [
    (TRANSISTOR, MODEL[:-1]),
    (TRANSISTOR[1:], MODEL),
    ([], []),
    (TRANSISTOR[:2], MODEL[:2]),
    (np.column_stack([TRANSISTOR, TRANSISTOR]), np.column_stack([MODEL, MODEL])),
    (np.where(EDGES == 4, np.nan, TRANSISTOR), MODEL),
    (TRANSISTOR, np.where(EDGES == 10, np.inf, MODEL)),
])
def test_unpaired_or_unfinite_errors_fail(transistor, behaviour):
    with pytest.raises(MeasureError):
        loop.model_agreement(transistor, behaviour, DRIFT)


@pytest.mark.parametrize("step", [0.0, -100e-12, float("nan")])
def test_a_step_that_is_not_positive_fails(step):
    with pytest.raises(MeasureError):
        loop.model_agreement(TRANSISTOR, MODEL, DRIFT, step=step)


@pytest.mark.parametrize("drift", [float("nan"), float("inf")])
def test_a_drift_that_is_not_a_number_fails(drift):
    with pytest.raises(MeasureError):
        loop.model_agreement(TRANSISTOR, MODEL, drift)


# step retries

def failing(messages, result, burn=None):
    """An attempt that burns some CPU and raises one SimulationError for each message in turn, then returns result."""
    steps = []

    def attempt(*args):
        steps.append(args[-1])
        if len(steps) <= len(messages):
            if burn:
                burn()
            raise ngspice.SimulationError(messages[len(steps) - 1])
        return result
    return attempt, steps


def burn_here():
    begin = time.thread_time()
    while time.thread_time() - begin < 0.2:
        pass


def test_settling_run_takes_the_coarser_step_first(monkeypatch):
    attempt, steps = failing([], {"settle_locked": 1})
    monkeypatch.setattr(loop, "settling_attempt", attempt)
    figures = loop.settling_run("folder", {}, 9)
    assert steps == [loop.SETTLE_STEPS[0]]
    assert figures["settle_locked"] == 1


def test_a_step_too_small_reruns_the_settling_run_finer_and_counts_both(monkeypatch):
    attempt, steps = failing(["settle: doAnalyses: TRAN:  Timestep too small; time = 4.1e-08"], {"settle_locked": 1},
                             burn_here)
    monkeypatch.setattr(loop, "settling_attempt", attempt)
    figures = loop.settling_run("folder", {}, 9)
    assert steps == list(loop.SETTLE_STEPS) and steps[1] < steps[0]
    assert figures["settle_cpu_seconds"] >= 0.15


@pytest.mark.parametrize("messages", [["settle: error on line 12"], ["timestep too small"] * len(loop.SETTLE_STEPS)])
def test_other_errors_and_a_failing_finest_step_fail_the_settling_run(monkeypatch, messages):
    attempt, _ = failing(messages, {"settle_locked": 1})
    monkeypatch.setattr(loop, "settling_attempt", attempt)
    with pytest.raises(ngspice.SimulationError):
        loop.settling_run("folder", {}, 9)


def test_settling_analysis_sets_its_step_as_the_limit():
    assert loop.settle_analysis(1.5e-6, 6e-12) == "tran 6p 1.500000e-06 0 6p uic"


def test_settling_checks_lie_inside_the_run_and_rise():
    checks = np.array(loop.SETTLE_CHECKS)
    assert np.all(np.diff(checks) > 0) and checks[-1] < loop.SETTLE_STOP
    assert np.max(np.diff(checks)) <= 5 * loopdeck.PERIOD * (1 + 1e-9)


# the oscillator's fit

FIT_FREQUENCY = {8: 6.50e9, 12: 8.28e9, 10: 7.27e9, 9: 6.81e9}


def test_the_fit_reuses_the_searched_point(monkeypatch):
    runs = []

    def run_points(points, folder, includes=None, vdd=None, workers=2):
        runs.extend(points)
        results = []
        for band, coarse, fine in points:
            frequency = FIT_FREQUENCY[band] + 4.5e9 * (coarse - fit.VMID) + 0.9e9 * (fine - fit.VMID)
            results.append({"frequency": frequency, "cpu_seconds": 10.0})
        return results

    monkeypatch.setattr(oscillation, "run_points", run_points)
    monkeypatch.setattr(fit, "input_capacitance", lambda folder, coarse: {"coarse": 3e-15, "fine": 4e-16})
    band, fitted = fit.oscillator("folder", 7.0e9)
    assert band == 9
    assert len(runs) == len(set(runs)) == 8
    assert runs.count((9, fit.VMID, fit.VMID)) == 1
    assert fitted["f0"] == pytest.approx(6.81e9) and fitted["kc"] == pytest.approx(4.5e9)
    assert fitted["kf"] == pytest.approx(0.9e9)
    assert fitted["search_cpu_seconds"] == 40.0 and fitted["cpu_seconds"] == 40.0


# model_agreement on the model itself

# band, trim and drift of the loop bench's ten-cycle runs in the CI run of fc28595
PHASE_STEPS = {"tt": (9, 7, 2.65e-12), "slow": (13, 4, 13.66e-12), "fast": (3, 7, -3.63e-12)}


@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def scaled_pumps(corner, gain, folder):
    """The corner's fitted parameters with both proportional pump currents scaled."""
    lines = []
    for line in (loop.CASES / f"params_{corner}.txt").read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("ip_up", "ip_dn"):
            line = f"{words[0]} {float(words[1]) * gain!r}"
        lines.append(line)
    path = folder / f"params_{corner}_{gain}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("corner", sorted(PHASE_STEPS))
def test_a_proportional_gain_error_reads_at_its_own_size(model_binary, tmp_path, corner):
    band, trim, drift = PHASE_STEPS[corner]

    def record(gain):
        return model.phase_step(model_binary, scaled_pumps(corner, gain, tmp_path), band, trim, loopdeck.RATIO, 0.35,
                                loopdeck.VMID_PRESET, drift, loop.STEP, folder=tmp_path)

    nominal = record(1.0)
    readings = {gain: loop.model_agreement(record(gain), nominal, drift) for gain in (0.7, 0.9, 1.1, 1.4)}
    assert readings[0.7] > 20 and readings[1.4] > 20
    assert readings[0.9] < 20 and readings[1.1] < 20
    for gain, reading in readings.items():
        assert reading == pytest.approx(100 * abs(gain - 1), rel=0.25)


# model_parameters

@pytest.mark.parametrize("corner", ["tt", "slow", "fast", "ff_slow_rc"])
def test_every_corner_has_its_fitted_parameters(corner):
    path = loop.model_parameters(corner)
    assert path.name == f"params_{corner}.txt"
    assert path.is_file()


@pytest.mark.parametrize("corner", ["ss", "", None])
def test_a_corner_without_a_parameter_file_fails(corner):
    with pytest.raises(ParamsError):
        loop.model_parameters(corner)


def test_a_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(ParamsError, match="cannot read"):
        loop.model_parameters("tt", tmp_path)
    (tmp_path / "params_tt.txt").write_text("vdd 0.7\nvmid\n")
    with pytest.raises(ParamsError):
        loop.model_parameters("tt", tmp_path)


# the step started from the probe's checkpoints

def fake_probe(checkpoints, final):
    """A probe whose checkpoints decide on the edges in checkpoints (None for no decision yet) and whose whole
    record decides on final."""
    def run_probe(watch):
        for end, edge in checkpoints:
            watch({"time": np.array([0.0, end]), "edge": edge})
            time.sleep(0.02)
        return {"time": np.array([0.0, 57e-9]), "edge": final, "cpu_seconds": 1.0}
    return run_probe


def decide(record):
    if record["edge"] is None:
        raise MeasureError("no edge yet")
    return record["edge"]


def test_the_step_starts_at_the_first_checkpoint_that_decides():
    started = []

    def run_step(edge, cancel):
        started.append((edge, cancel is not None))
        return {"edge": edge, "cpu_seconds": 2.0}

    probe, step, wasted = loop.early_start(fake_probe([(10e-9, None), (12e-9, 14e-9), (14e-9, 15e-9)], 14e-9),
                                           decide, run_step)
    assert started == [(14e-9, True)]
    assert step["edge"] == 14e-9 and probe["edge"] == 14e-9
    assert wasted == 0.0


def test_a_step_on_another_edge_is_cancelled_and_made_again():
    started = []

    def run_step(edge, cancel):
        started.append(edge)
        if cancel is not None:
            while not cancel.is_set():
                time.sleep(0.01)
            raise ngspice.Cancelled("cycles: cancelled", 3.5)
        return {"edge": edge, "cpu_seconds": 2.0}

    _, step, wasted = loop.early_start(fake_probe([(12e-9, 14e-9)], 18e-9), decide, run_step)
    assert started == [14e-9, 18e-9]
    assert step["edge"] == 18e-9
    assert wasted == 3.5


def test_a_step_that_ends_before_the_probe_still_counts_when_it_does_not_stand():
    def run_step(edge, cancel):
        return {"edge": edge, "cpu_seconds": 2.5 if cancel is not None else 2.0}

    _, step, wasted = loop.early_start(fake_probe([(12e-9, 18e-9), (14e-9, 18e-9)], 14e-9), decide, run_step)
    assert step["edge"] == 14e-9
    assert wasted == 2.5


def test_no_checkpoint_decides_so_the_step_follows_the_probe():
    started = []

    def run_step(edge, cancel):
        started.append((edge, cancel))
        return {"edge": edge, "cpu_seconds": 2.0}

    _, step, wasted = loop.early_start(fake_probe([(10e-9, None), (12e-9, None)], 16e-9), decide, run_step)
    assert started == [(16e-9, None)]
    assert wasted == 0.0


def test_a_failing_probe_cancels_the_early_step():
    seen = {}

    def run_step(edge, cancel):
        seen["cancel"] = cancel
        cancel.wait(5)
        raise ngspice.Cancelled("cycles: cancelled", 1.0)

    def run_probe(watch):
        watch({"time": np.array([0.0, 12e-9]), "edge": 14e-9})
        time.sleep(0.05)
        raise ngspice.SimulationError("probe: timestep too small")

    with pytest.raises(ngspice.SimulationError, match="probe"):
        loop.early_start(run_probe, decide, run_step)
    assert seen["cancel"].is_set()


def test_a_probe_that_never_decides_fails():
    with pytest.raises(MeasureError):
        loop.early_start(fake_probe([(12e-9, None)], None), decide, lambda edge, cancel: {"cpu_seconds": 0.0})


# the probe runs until ten feedback periods follow the step's edge

def probe_runs(edge, known=1e-9, fb_start=2e-9):
    """A probe whose feedback rises every period from fb_start, and whose step's edge (None for none) is known to
    the checkpoints from known after it. Each run's CPU seconds are its stop in ns, or its last checkpoint's when it
    is cut short. Returns run_probe and the list of (stop, name) it was called with."""
    calls = []

    def record(end, final=False):
        fb = fb_start + PERIOD * np.arange(40)
        fb = fb[fb < end - 0.1e-9]
        decided = edge if edge is not None and (final or edge + known <= end) else None
        return {"time": np.array([0.0, end]), "fb": fb, "edge": decided}

    def run_probe(stop, name, watch, cancel):
        calls.append((stop, name))
        for moment in loop.probe_checks(stop):
            watch(record(moment))
            if cancel.is_set():
                raise ngspice.Cancelled(f"{name}: cancelled", moment * 1e9)
        return dict(record(stop, final=True), cpu_seconds=stop * 1e9)
    return run_probe, calls


def probe_edges(record):
    if record["edge"] is None:
        raise MeasureError("no feedback edge yet")
    return record["fb"], record["edge"]


def nothing(partial):
    pass


def test_an_early_edge_keeps_the_probe_as_it_was():
    # the corners' edges fall by 16 ns, so the probe stops at 57 ns as before
    run_probe, calls = probe_runs(2e-9 + 3 * PERIOD)
    seen = []
    probe = loop.probe_for_cycles(run_probe, probe_edges, seen.append)
    assert calls == [(loop.PROBE_STOP, "probe")]
    assert probe["cpu_seconds"] == pytest.approx(57.0)
    assert len(seen) == len(loop.probe_checks(loop.PROBE_STOP)) == 24


def test_probe_checks_stay_inside_the_run():
    assert loop.probe_checks(57e-9)[-1] == pytest.approx(56e-9)
    assert loop.probe_checks(89e-9)[-1] == pytest.approx(60e-9)
    assert loop.probe_checks(10e-9) == ()


def test_an_edge_known_too_late_at_a_checkpoint_cuts_the_probe_short_and_runs_it_longer():
    # ff_slow_rc: the edge at 18.30 ns is known at the 20 ns checkpoint, and its tenth period ends near 58.3 ns
    edge = 2.3e-9 + 4 * PERIOD
    run_probe, calls = probe_runs(edge, fb_start=2.3e-9)
    probe = loop.probe_for_cycles(run_probe, probe_edges, nothing)
    assert calls == [(loop.PROBE_STOP, "probe"), (pytest.approx(63e-9), "probe1")]
    assert probe["edge"] == edge
    assert np.count_nonzero(probe["fb"] > edge) >= loop.CYCLES
    # the cut run's 20 ns count with the whole longer run's 63
    assert probe["cpu_seconds"] == pytest.approx(20 + 63)


def test_an_edge_known_only_from_the_whole_probe_runs_it_again_longer():
    edge = 1.7e-9 + 4 * PERIOD
    run_probe, calls = probe_runs(edge, known=50e-9, fb_start=1.7e-9)
    probe = loop.probe_for_cycles(run_probe, probe_edges, nothing)
    assert calls == [(loop.PROBE_STOP, "probe"), (pytest.approx(62e-9), "probe1")]
    assert probe["cpu_seconds"] == pytest.approx(57 + 62)


def test_an_edge_that_never_comes_fails_at_the_limit():
    run_probe, calls = probe_runs(None)
    with pytest.raises(MeasureError, match="does not come within the probe's limit of 24 reference periods"):
        loop.probe_for_cycles(run_probe, probe_edges, nothing)
    assert calls == [(loop.PROBE_STOP, "probe"), (pytest.approx(96e-9), "probe1")]


def test_an_edge_too_late_for_the_limit_fails_plainly():
    run_probe, calls = probe_runs(2e-9 + 13 * PERIOD)
    with pytest.raises(MeasureError, match="falls at 54.00 ns, too late for 10 feedback periods"):
        loop.probe_for_cycles(run_probe, probe_edges, nothing)
    assert calls == [(loop.PROBE_STOP, "probe")]


def test_periods_that_never_follow_the_edge_fail_by_count():
    edge = 2.3e-9 + 4 * PERIOD
    run_probe, calls = probe_runs(edge, fb_start=2.3e-9)

    def short_train(record):
        fb, target = probe_edges(record)
        return fb[fb < target + 5 * PERIOD], target
    with pytest.raises(MeasureError, match="do not follow the step's edge at 18.30 ns"):
        loop.probe_for_cycles(run_probe, short_train, nothing)
    assert len(calls) == 2


def test_the_early_step_stands_on_the_longer_probe():
    edge = 2.3e-9 + 4 * PERIOD
    run_probe, calls = probe_runs(edge, fb_start=2.3e-9)
    started = []

    def run_step(target, cancel):
        started.append((target, cancel is not None))
        return {"edge": target, "cpu_seconds": 2.0}

    probe, step, wasted = loop.early_start(lambda watch: loop.probe_for_cycles(run_probe, probe_edges, watch),
                                           lambda record: probe_edges(record)[1], run_step)
    assert started == [(edge, True)]
    assert wasted == 0.0 and len(calls) == 2


# what the run shows as it goes

# signoff's own patterns for a figure line and for a line that voids a run (signoff.spice _VALUE and _ERROR)
SIGNOFF_FIGURE = r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)"
SIGNOFF_ERROR = (r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                 r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                 r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                 r"^Too (few|many) parameters for subcircuit")

LOCKED_FIGURES = {"band": 9, "trim": 7, "settle_locked": 1, "settle_time_us": 1.0363, "power_mw": 5.73662,
                  "model_err_pct": 24.3148, "locked": 1, "cpu_seconds": 2216.4}


def neither_figure_nor_error(line):
    import re
    return re.match(SIGNOFF_FIGURE, line) is None and re.search(SIGNOFF_ERROR, line) is None


def test_a_progress_line_carries_the_time_and_reads_as_no_figure():
    line = loop.progress_line("trim search: started", now=0)
    assert line.startswith(loop.PROGRESS_PREFIX) and line.endswith("| trim search: started")
    assert neither_figure_nor_error(line)


@pytest.mark.parametrize("text", ["time = 4.1e-08", "settle_time_us = 1.0", "a=1", "Error: no such vector",
                                  "doAnalyses: TRAN:  Timestep too small", "two\nlines"])
def test_a_progress_line_that_could_read_as_a_figure_or_an_error_fails(text):
    with pytest.raises(ValueError):
        loop.progress_line(text)


def test_a_settling_check_line_shows_the_last_and_worst_phase_error():
    errors = decaying(60, first=-100e-12)
    errors[-1] = 3.25e-12
    figures = {"settle_locked": 0, "settle_error_ps": 12.5, "settle_coarse_v": 0.3621}
    text = loop.check_line(0.52e-6, errors, figures)
    assert text == ("settling run at 0.520 us: phase error +3.2 ps, worst 12.5 ps over the last 40 cycles "
                    "(limit 10 ps), coarse 0.362 V, not locked yet")
    assert neither_figure_nor_error(loop.progress_line(text))
    assert loop.check_line(1.2e-6, errors, figures | {"settle_locked": 1}).endswith(", locked")


def test_a_settling_check_on_the_waves_of_a_settling_loop():
    data = waves(decaying(60))
    _, errors, figures = loop.settle_figures(data, FIRST)
    text = loop.check_line(data["time"][-1], errors, figures)
    assert text.endswith("coarse 0.350 V, locked") and "phase error -0.0 ps" in text


@pytest.mark.parametrize("missing", ["settle_locked", "settle_error_ps", "settle_coarse_v"])
def test_a_settling_check_without_a_figure_fails(missing):
    figures = {"settle_locked": 0, "settle_error_ps": 12.5, "settle_coarse_v": 0.36}
    del figures[missing]
    with pytest.raises(MeasureError):
        loop.check_line(0.5e-6, [1e-12], figures)


def test_a_settling_check_without_errors_fails():
    with pytest.raises(MeasureError):
        loop.check_line(0.5e-6, [], {"settle_locked": 0, "settle_error_ps": 1.0, "settle_coarse_v": 0.36})


def test_a_stage_shows_its_start_and_its_end_with_cpu_seconds():
    assert loop.stage_line("trim search") == "trim search: started"
    assert loop.stage_line("trim search", 412.4, "trim 7") == "trim search: done, trim 7, 412 CPU s"
    assert loop.stage_line("bias start", 19.6) == "bias start: done, 20 CPU s"
    with pytest.raises(MeasureError):
        loop.stage_line("bias start", float("nan"))


def test_the_summary_from_known_figures():
    assert loop.summary_lines(LOCKED_FIGURES) == [
        "summary",
        "  band 9, divider trim 7",
        "  settling run: settled 1.036 us after the first reference edge, lock held over the last 40 cycles: yes",
        "  power 5.74 mW over the ten transistor cycles",
        "  model against transistors: 24.3% apart in correction rate",
        "  lock: yes, in 2216 CPU s",
    ]
    for line in loop.summary_lines(LOCKED_FIGURES):
        assert neither_figure_nor_error(loop.progress_line(line))


def test_the_summary_of_a_loop_that_did_not_lock_says_so():
    lines = loop.summary_lines(LOCKED_FIGURES | {"settle_locked": 0, "locked": 0})
    assert lines[2].endswith("cycles: no") and lines[-1].startswith("  lock: no")


@pytest.mark.parametrize("name", loop.SUMMARY)
def test_a_missing_figure_fails_the_summary_rather_than_print_a_blank(name):
    figures = dict(LOCKED_FIGURES)
    del figures[name]
    with pytest.raises(MeasureError, match=name):
        loop.summary_lines(figures)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_an_unfinite_figure_fails_the_summary(value):
    with pytest.raises(MeasureError, match="power_mw"):
        loop.summary_lines(LOCKED_FIGURES | {"power_mw": value})


def test_progress_goes_to_stderr_and_leaves_stdout_to_the_figures(capsys):
    loop.progress("bias start: started")
    out, err = capsys.readouterr()
    assert out == "" and err.rstrip("\n").endswith("| bias start: started")


def test_each_settling_check_prints_its_line_and_judges_lock(capsys):
    assert loop.settling_check(waves(decaying(60)), FIRST)
    assert not loop.settling_check(waves(np.full(60, 30e-12)), FIRST)
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 2 and lines[0].endswith(", locked") and lines[1].endswith("not locked yet")
    assert all(neither_figure_nor_error(line) for line in lines)


def test_children_cpu_is_exact_when_no_child_ran():
    times = collections.namedtuple("times", "children_user children_system")
    reading = times(403.09, 254.23)
    assert loop.children_cpu(reading, reading) == 0.0
    assert loop.stage_line("model comparison", loop.children_cpu(reading, reading)) == "model comparison: done, 0 CPU s"
    assert loop.children_cpu(reading, times(405.59, 254.73)) == pytest.approx(3.0)
