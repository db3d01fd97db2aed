import numpy as np
import pytest

from bench import loop
from pllsim import model
from pllsim.measure import MeasureError
from pllsim.params import ParamsError

VDD = 0.7
PERIOD = loop.PERIOD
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
    edges, errors, counts = loop.phase_errors(waves(np.full(12, -100e-12)))
    assert edges == pytest.approx(reference_edges(12), abs=1e-15)
    assert errors == pytest.approx(np.full(12, -100e-12), abs=1e-15)
    assert counts.tolist() == [1] * 11


@pytest.mark.parametrize("error", [37e-12, -37e-12, 0.3 * PERIOD, -0.3 * PERIOD])
def test_error_keeps_its_size_and_sign(error):
    _, errors, _ = loop.phase_errors(waves(np.full(8, error)))
    assert errors == pytest.approx(np.full(8, error), abs=1e-15)


def test_error_per_edge_follows_the_feedback():
    expected = decaying(10, first=80e-12)
    _, errors, _ = loop.phase_errors(waves(expected))
    assert errors == pytest.approx(expected, abs=1e-15)


def test_lag_past_half_a_period_pairs_with_the_next_reference_edge():
    _, errors, _ = loop.phase_errors(waves(np.full(8, 0.6 * PERIOD)))
    assert errors[1:] == pytest.approx(np.full(7, -0.4 * PERIOD), abs=1e-15)


def test_start_drops_earlier_reference_edges():
    edges, errors, counts = loop.phase_errors(waves(decaying(10)), start=FIRST + 2.5 * PERIOD)
    assert edges == pytest.approx(reference_edges(10)[3:], abs=1e-15)
    assert errors == pytest.approx(decaying(10)[3:], abs=1e-15)
    assert counts.size == 6


def test_extra_feedback_edge_counts_two():
    _, errors, counts = loop.phase_errors(waves(np.full(10, -20e-12), extra=[6]))
    assert counts.tolist() == [1] * 6 + [2] + [1] * 2
    assert errors == pytest.approx(np.full(10, -20e-12), abs=1e-15)


def test_missing_feedback_edge_counts_none():
    _, errors, counts = loop.phase_errors(waves(np.zeros(10), missing=[5]))
    assert counts.tolist() == [1] * 5 + [0] + [1] * 3
    assert abs(errors[5]) == pytest.approx(PERIOD, rel=1e-9)


def test_missing_feedback_vector_fails():
    data = waves(np.zeros(6))
    del data["fb"]
    with pytest.raises(KeyError):
        loop.phase_errors(data)


def test_empty_waveforms_fail():
    with pytest.raises(MeasureError):
        loop.phase_errors({"time": np.array([]), "ref": np.array([]), "fb": np.array([])})


def test_flat_feedback_fails():
    data = waves(np.zeros(6))
    data["fb"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        loop.phase_errors(data)


# settle_figures

def test_decaying_lead_locks():
    errors = decaying()
    _, measured, figures = loop.settle_figures(waves(errors), FIRST)
    assert measured == pytest.approx(errors, abs=1e-15)
    assert figures["settle_locked"] == 1
    assert figures["settle_first_error_ps"] == pytest.approx(-100.0)
    assert figures["settle_error_ps"] == pytest.approx(100 * 0.8 ** 20, rel=1e-6)

    # 100 ps x 0.8^10 is still outside 10 ps, so the eleventh edge after the first is the settling one
    assert figures["settle_time_us"] == pytest.approx(11 * PERIOD * 1e6, rel=1e-9)
    assert figures["settle_coarse_v"] == pytest.approx(0.35)
    assert figures["settle_fine_v"] == pytest.approx(0.31)


def test_decaying_lag_locks_with_a_positive_first_error():
    _, _, figures = loop.settle_figures(waves(decaying(first=100e-12)), FIRST)
    assert figures["settle_locked"] == 1
    assert figures["settle_first_error_ps"] == pytest.approx(100.0)
    assert figures["settle_error_ps"] == pytest.approx(100 * 0.8 ** 20, rel=1e-6)


def test_prefix_and_xpll_names():
    data = waves(decaying(), coarse=0.42, names=("xpll.fb", "xpll.coarse", "xpll.fine"))
    _, _, figures = loop.settle_figures(data, FIRST, fb="xpll.fb", prefix="run")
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
    _, _, figures = loop.settle_figures(waves(errors), FIRST)
    assert figures["settle_locked"] == locked


def test_late_excursion_moves_the_settling_time():
    errors = np.zeros(60)
    errors[20] = -10.5e-12
    _, _, figures = loop.settle_figures(waves(errors), FIRST)
    assert figures["settle_time_us"] == pytest.approx(21 * PERIOD * 1e6, rel=1e-9)


@pytest.mark.parametrize("first, last", [(-9e-12, 4e-12), (4e-12, -9e-12), (9e-12, -4e-12), (-4e-12, 9e-12)])
def test_settle_error_is_the_largest_of_the_window(first, last):
    errors = np.zeros(60)
    errors[-40], errors[-1] = first, last
    errors[-20] = 2e-12
    _, _, figures = loop.settle_figures(waves(errors), FIRST)
    assert figures["settle_error_ps"] == pytest.approx(9.0, rel=1e-9)


def test_extra_feedback_edge_late_fails_lock():
    _, _, figures = loop.settle_figures(waves(decaying(), extra=[50]), FIRST)
    assert figures["settle_locked"] == 0
    assert figures["settle_error_ps"] < 2


def test_missing_feedback_edge_late_fails_lock():
    _, _, figures = loop.settle_figures(waves(decaying(), missing=[50]), FIRST)
    assert figures["settle_locked"] == 0


@pytest.mark.parametrize("divide", [0.5, 2])
def test_feedback_at_half_or_twice_the_reference_fails_lock(divide):
    data = waves(np.zeros(60))
    rises = FIRST + PERIOD * divide * np.arange(int(60 / divide))
    data["fb"] = clock(data["time"], [(rise, rise + PERIOD * divide / 2) for rise in rises])
    _, _, figures = loop.settle_figures(data, FIRST)
    assert figures["settle_locked"] == 0


@pytest.mark.parametrize("coarse, locked", [(0.55, 0), (0.51, 0), (0.5, 1), (0.2, 1), (0.19, 0), (0.15, 0)])
def test_coarse_must_sit_inside_its_range(coarse, locked):
    _, _, figures = loop.settle_figures(waves(decaying(), coarse=coarse), FIRST)
    assert figures["settle_locked"] == locked
    assert figures["settle_coarse_v"] == pytest.approx(coarse)


@pytest.mark.parametrize("count, locked", [(40, 0), (41, 1)])
def test_lock_needs_more_than_forty_edges(count, locked):
    _, _, figures = loop.settle_figures(waves(np.zeros(count)), FIRST)
    assert figures["settle_locked"] == locked


def test_missing_coarse_fails():
    data = waves(decaying())
    del data["coarse"]
    with pytest.raises(KeyError):
        loop.settle_figures(data, FIRST)


def test_empty_waveforms_fail_to_settle():
    empty = {key: np.array([]) for key in ("time", "ref", "fb", "coarse", "fine")}
    with pytest.raises(MeasureError):
        loop.settle_figures(empty, FIRST)


def test_unsettled_loop_reports_no_settling_time():
    _, _, figures = loop.settle_figures(waves(np.full(60, -30e-12)), FIRST)
    assert figures["settle_locked"] == 0
    span_us = 59 * PERIOD * 1e6
    assert not figures["settle_time_us"] < span_us


# free_drift

def test_feedback_falling_behind_gives_a_positive_drift():
    # a short first count after start-up is left out
    edges = np.concatenate([[0.0], 3.1e-9 + (PERIOD + 4.5e-12) * np.arange(6)])
    steady, drift = loop.free_drift(edges)
    assert steady == pytest.approx(edges[2:], abs=1e-18)
    assert drift == pytest.approx(4.5e-12, abs=1e-18)


def test_drift_moves_the_error_the_way_the_model_applies_it():
    # the model's free-running feedback period is the reference period plus the drift
    drift = -3e-12
    _, measured = loop.free_drift(FIRST + (PERIOD + drift) * np.arange(8))
    expected = -100e-12 + measured * np.arange(8)
    _, errors, _ = loop.phase_errors(waves(expected))
    assert np.diff(errors) == pytest.approx(np.full(7, drift), abs=1e-15)


def test_no_steady_feedback_fails():
    with pytest.raises(MeasureError):
        loop.free_drift(FIRST + 1.5 * PERIOD * np.arange(6))


def test_model_and_transistor_errors_share_their_sign():
    _, measured, _ = loop.phase_errors(waves(TRANSISTOR))
    predicted = model.phase_errors(reference_edges(TRANSISTOR.size), reference_edges(TRANSISTOR.size) + TRANSISTOR,
                                   period=PERIOD)
    assert measured == pytest.approx(TRANSISTOR, abs=1e-15)
    assert predicted == pytest.approx(TRANSISTOR, abs=1e-15)
    assert loop.model_agreement(measured, predicted) == pytest.approx(0, abs=1e-9)


# model_agreement

def test_agreement_is_the_largest_difference_in_percent_of_the_step():
    assert loop.model_agreement(TRANSISTOR, MODEL) == pytest.approx(10.7, abs=1e-9)
    assert loop.model_agreement(MODEL, TRANSISTOR) == pytest.approx(10.7, abs=1e-9)
    assert loop.model_agreement(TRANSISTOR, TRANSISTOR) == 0


def test_an_offset_at_the_first_edge_counts():
    shifted = TRANSISTOR.copy()
    shifted[0] += 30e-12
    assert loop.model_agreement(TRANSISTOR, shifted) == pytest.approx(30.0, abs=1e-9)


def test_a_model_with_the_sign_swapped_fails_the_limit():
    assert loop.model_agreement(TRANSISTOR, -TRANSISTOR) == pytest.approx(200.2, abs=1e-9)


@pytest.mark.parametrize("gain", [0.5, 2.0])
def test_a_correction_off_by_a_factor_of_two_fails_the_limit(gain):
    free = TRANSISTOR[0] + DRIFT * EDGES
    scaled = free + gain * (TRANSISTOR - free)
    assert loop.model_agreement(TRANSISTOR, scaled) > 20


def test_a_drift_applied_the_wrong_way_fails_the_limit():
    reversed_drift = MODEL - 2 * DRIFT * EDGES
    assert loop.model_agreement(TRANSISTOR, reversed_drift) > 20


@pytest.mark.parametrize("transistor, behaviour", [
    (TRANSISTOR, MODEL[:-1]),
    (TRANSISTOR[1:], MODEL),
    ([], []),
    (np.column_stack([TRANSISTOR, TRANSISTOR]), np.column_stack([MODEL, MODEL])),
    (np.where(EDGES == 4, np.nan, TRANSISTOR), MODEL),
    (TRANSISTOR, np.where(EDGES == 10, np.inf, MODEL)),
])
def test_unpaired_or_unfinite_errors_fail(transistor, behaviour):
    with pytest.raises(MeasureError):
        loop.model_agreement(transistor, behaviour)


@pytest.mark.parametrize("step", [0.0, -100e-12, float("nan")])
def test_a_step_that_is_not_positive_fails(step):
    with pytest.raises(MeasureError):
        loop.model_agreement(TRANSISTOR, MODEL, step=step)


# model_parameters

@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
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
