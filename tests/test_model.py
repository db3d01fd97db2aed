import pathlib

import numpy as np
import pytest

from pllsim import model
from pllsim.model import ModelError

CASES = pathlib.Path(__file__).parent / "cases"
PERIOD = model.REFERENCE_PERIOD


def second_order_step(natural_hz, damping, count=1000):
    """Step response of (2 z wn s + wn^2) / (s^2 + 2 z wn s + wn^2), sampled once a reference period."""
    omega = 2 * np.pi * natural_hz
    time = np.arange(count) * PERIOD
    root = np.sqrt(complex(1 - damping ** 2))
    decay = np.exp(-damping * omega * time)
    return (1 - decay * (np.cos(omega * root * time) - damping * np.sin(omega * root * time) / root)).real


def second_order_figures(natural_hz, damping):
    """Closed-form -3 dB frequency and peaking of the same loop."""
    spread = 1 + 2 * damping ** 2
    bandwidth = natural_hz * np.sqrt(spread + np.sqrt(spread ** 2 + 1))
    peak = (np.sqrt(1 + 8 * damping ** 2) - 1) / (4 * damping ** 2)
    gain = (1 + 4 * damping ** 2 * peak) / ((1 - peak) ** 2 + 4 * damping ** 2 * peak)
    return bandwidth, 10 * np.log10(gain)


def stepped_result(response, step, before=30, first=10e-9, offset=0.3e-12, drift=0.0):
    """Reference and feedback edges of a loop that follows a reference step with the given response,
    while its error drifts by `drift` a reference period."""
    count = before + len(response)
    ideal = first + PERIOD * np.arange(count)
    shift = np.where(np.arange(count) >= before, step, 0.0)
    fb = ideal + offset + drift * np.arange(count) + np.concatenate([np.zeros(before), step * np.asarray(response)])
    return {"ref": ideal + shift, "shift": shift, "fb": fb, "mark": first}


# response_figures

@pytest.mark.parametrize("natural_hz, damping", [(4e6, 1.5), (2e6, 3.0), (4e6, 0.7), (5e6, 0.5)])
def test_second_order_loop_gives_its_closed_form(natural_hz, damping):
    bandwidth, peaking = model.response_figures(second_order_step(natural_hz, damping))
    expected_bandwidth, expected_peaking = second_order_figures(natural_hz, damping)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.01)
    assert peaking == pytest.approx(expected_peaking, rel=0.01, abs=0.005)


def test_bandwidth_follows_the_natural_frequency():
    slow, _ = model.response_figures(second_order_step(2e6, 1.5))
    fast, _ = model.response_figures(second_order_step(4e6, 1.5))
    assert fast / slow == pytest.approx(2.0, rel=0.02)


def test_peaking_grows_as_damping_falls():
    _, damped = model.response_figures(second_order_step(4e6, 1.5))
    _, ringing = model.response_figures(second_order_step(4e6, 0.5))
    assert damped == pytest.approx(0.651, abs=0.01)
    assert ringing == pytest.approx(3.334, abs=0.01)


def test_a_nearly_settled_record_is_judged_against_its_own_end():
    response = 0.97 * second_order_step(4e6, 1.5)
    bandwidth, peaking = model.response_figures(response)
    expected_bandwidth, expected_peaking = second_order_figures(4e6, 1.5)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.01)
    assert peaking == pytest.approx(expected_peaking, abs=0.01)


@pytest.mark.parametrize("response", [np.ones(10), np.full(200, np.nan), np.ones(200), -second_order_step(4e6, 1.5),
                                      0.5 * second_order_step(4e6, 1.5), 2 * second_order_step(4e6, 1.5),
                                      0.9 * second_order_step(4e6, 1.5)])
def test_a_response_that_cannot_be_read_fails(response):
    with pytest.raises(ModelError):
        model.response_figures(response)


# phase_errors

def test_feedback_ahead_gives_a_negative_error():
    reference = 10e-9 + PERIOD * np.arange(5)
    errors = model.phase_errors(reference, reference - np.array([100, 80, 60, 40, 20]) * 1e-12)
    assert errors == pytest.approx(np.array([-100, -80, -60, -40, -20]) * 1e-12, abs=1e-18)


def test_nearest_feedback_edge_is_paired():
    reference = 10e-9 + PERIOD * np.arange(4)
    feedback = np.sort(np.concatenate([reference + 30e-12, reference - 0.45 * PERIOD]))
    assert model.phase_errors(reference, feedback) == pytest.approx(np.full(4, 30e-12), abs=1e-18)
    assert model.phase_errors(reference, feedback[::-1]) == pytest.approx(np.full(4, 30e-12), abs=1e-18)


def test_no_feedback_within_half_a_period_is_nan():
    reference = 10e-9 + PERIOD * np.arange(3)
    errors = model.phase_errors(reference, np.array([reference[0] + 5e-12, reference[2] - 7e-12]))
    assert errors[0] == pytest.approx(5e-12, abs=1e-18)
    assert np.isnan(errors[1])
    assert errors[2] == pytest.approx(-7e-12, abs=1e-18)
    assert np.all(np.isnan(model.phase_errors(reference, np.array([]))))


# step_response

@pytest.mark.parametrize("step", [5e-12, -5e-12, 10e-12])
def test_step_response_is_normalised_by_its_step(step):
    expected = second_order_step(4e6, 1.5, count=200)
    response, found_step, offset = model.step_response(stepped_result(expected, step))
    assert found_step == step
    assert offset == pytest.approx(0.3e-12, abs=1e-18)
    assert response == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("step", [5e-12, -10e-12])
def test_baseline_removes_a_drifting_offset(step):
    expected = second_order_step(4e6, 1.5, count=200)
    baseline = stepped_result(np.zeros(200), 0.0, drift=-0.01e-12)
    result = stepped_result(expected, step, drift=-0.01e-12)
    response, _, offset = model.step_response(result, baseline)
    assert response == pytest.approx(expected, abs=1e-6)
    assert offset == pytest.approx(0.3e-12 - 0.01e-12 * 19.5, abs=1e-18)
    drifting, _, _ = model.step_response(result)
    assert np.max(np.abs(drifting - expected)) > 0.05


def test_baseline_must_match_the_run_before_its_step():
    expected = second_order_step(4e6, 1.5, count=200)
    with pytest.raises(ModelError, match="part before"):
        model.step_response(stepped_result(expected, 5e-12), stepped_result(np.zeros(200), 0.0, offset=0.4e-12))
    with pytest.raises(ModelError, match="holds a reference step"):
        model.step_response(stepped_result(expected, 5e-12), stepped_result(expected, 5e-12))
    with pytest.raises(ModelError, match="reference edges"):
        model.step_response(stepped_result(expected, 5e-12), stepped_result(np.zeros(200), 0.0, first=11e-9))


def test_step_response_needs_edges_before_the_step():
    with pytest.raises(ModelError):
        model.step_response(stepped_result(second_order_step(4e6, 1.5, count=200), 5e-12, before=5))


def test_step_response_needs_its_mark():
    result = stepped_result(second_order_step(4e6, 1.5, count=200), 5e-12)
    del result["mark"]
    with pytest.raises(ModelError, match="marks no start"):
        model.step_response(result)


def test_step_response_needs_a_step():
    with pytest.raises(ModelError):
        model.step_response(stepped_result(second_order_step(4e6, 1.5, count=200), 0.0))


def test_a_lost_feedback_edge_after_the_step_fails():
    result = stepped_result(second_order_step(4e6, 1.5, count=200), 5e-12)
    result["fb"] = np.delete(result["fb"], 60)
    with pytest.raises(ModelError):
        model.step_response(result)


# lock_time

def lock_errors(count=100, settle=30, late=None):
    errors = np.concatenate([np.linspace(-200e-12, -20e-12, settle), np.full(count - settle, 3e-12)])
    if late is not None:
        errors[late] = 12e-12
    return 1e-6 + PERIOD * np.arange(count), errors


def test_lock_time_is_the_first_edge_that_stays_within_limit():
    times, errors = lock_errors()
    assert model.lock_time(times, errors, 0.5e-6) == pytest.approx(0.5e-6 + 30 * PERIOD, abs=1e-15)


@pytest.mark.parametrize("late, expected", [(40, 41), (10, 30), (55, 56)])
def test_a_later_excursion_moves_lock(late, expected):
    times, errors = lock_errors(late=late)
    assert model.lock_time(times, errors, 0.0) == pytest.approx(times[expected], abs=1e-15)


def test_positive_and_negative_excursions_count_alike():
    times, errors = lock_errors(late=50)
    flipped = errors.copy()
    flipped[50] = -flipped[50]
    assert model.lock_time(times, errors, 0.0) == model.lock_time(times, flipped, 0.0)


def test_missing_feedback_edges_are_not_lock():
    times, errors = lock_errors()
    errors[45] = np.nan
    assert model.lock_time(times, errors, 0.0) == pytest.approx(times[46], abs=1e-15)


@pytest.mark.parametrize("late", [61, 99])
def test_a_run_too_short_to_show_lock_fails(late):
    times, errors = lock_errors(late=late)
    with pytest.raises(ModelError):
        model.lock_time(times, errors, 0.0)


def test_mismatched_or_empty_inputs_fail():
    with pytest.raises(ModelError):
        model.lock_time(np.arange(3.0), np.zeros(2), 0.0)
    with pytest.raises(ModelError):
        model.lock_time(np.array([]), np.array([]), 0.0)


# result files

def test_result_file_reads_in_seconds():
    result = model.read_result(CASES / "model_result.txt")
    assert result["scenario"] == "closed_loop"
    assert (result["band"], result["trim"], result["mult"]) == (9, 10, 28)
    assert result["mark"] == pytest.approx(113872.785e-12, abs=1e-18)
    assert result["ref"] == pytest.approx(np.array([113872.785, 117872.785, 121877.785]) * 1e-12, abs=1e-18)
    assert result["shift"] == pytest.approx(np.array([0, 0, 5e-12]), abs=1e-18)
    assert result["fb"] == pytest.approx(np.array([113872.770, 117872.777, 121872.784]) * 1e-12, abs=1e-18)
    assert result["fine"] == pytest.approx([0.35, 0.34999, 0.349995])
    assert result["errors"] == {"compliance": 0, "window": 0, "clock": 0, "edges": 2}
    assert result["faults"] == [("edges", pytest.approx(117873.785e-12, abs=1e-18)),
                                ("edges", pytest.approx(121873.785e-12, abs=1e-18))]
    assert result["states"]["time"].size == 0


def test_assertion_count_fails_the_scenario():
    result = model.read_result(CASES / "model_result.txt")
    model.require_no_errors(result, ("compliance", "window", "clock"))
    with pytest.raises(ModelError, match="2 edges"):
        model.require_no_errors(result)


@pytest.mark.parametrize("name", ["model_empty.txt", "model_no_end.txt", "model_garbled.txt", "model_unknown.txt",
                                  "model_missing_errors.txt", "model_not_finite.txt", "model_short_line.txt",
                                  "model_unlisted_fault.txt", "model_absent.txt"])
def test_bad_result_file_fails(name):
    with pytest.raises(ModelError):
        model.read_result(CASES / name)


# cold start

ENABLE_PS = 33000.0
FLAG_EDGE = 600


def cold_start_file(path, settled=400, faults=(), count=700, ramp=None, drift_error=2.0, dropped=None):
    """A cold start whose feedback error falls from 50 ps to 2 ps at edge `settled`, with lock flagged at edge 600.

    With ramp, a drift after lock starts at that edge and holds the error at drift_error, and lock
    is low at edge dropped."""
    lines = ["scenario cold_start", "mult 28", f"write {ENABLE_PS - 2000:.6f} 0 7", f"enable {ENABLE_PS:.6f}"]
    if ramp is not None:
        lines.append(f"ramp {1000.0 + 4000.0 * ramp:.6f}")
    for index in range(count):
        edge = 1000.0 + 4000.0 * index
        error = 2.0 if index >= settled else 50.0
        if ramp is not None and index >= ramp:
            error = drift_error
        lines.append(f"ref {edge:.6f} 0.000000")
        if edge > 40000.0:
            lines.append(f"fb {edge + error:.6f} 0.350000 0.350000 0.350000")
        lock = int(index >= FLAG_EDGE and index != dropped)
        lines.append(f"state {edge + 2000.0:.6f} {6 if lock else 5} 9 6 {lock} 1 0 1 {lock + 192}")
    for kind, moment in faults:
        lines.append(f"fault {kind} {moment:.6f}")
    for kind in model.ERROR_KINDS:
        lines.append(f"errors {kind} {sum(1 for fault, _ in faults if fault == kind)}")
    lines.append(f"end {1000.0 + 4000.0 * count:.6f}")
    path.write_text("\n".join(lines) + "\n")
    return model.read_result(path)


def test_cold_start_figures_count_from_enable(tmp_path):
    figures = model.cold_start_figures(cold_start_file(tmp_path / "cold.txt"))
    assert figures["lock_us"] == pytest.approx((1000.0 + 4000.0 * 400 - ENABLE_PS) * 1e-6, abs=1e-9)
    assert figures["flag_us"] == pytest.approx((1000.0 + 4000.0 * FLAG_EDGE + 2000.0 - ENABLE_PS) * 1e-6, abs=1e-9)
    assert (figures["band"], figures["trim"], figures["flag_drops"]) == (9, 6, 0)


def test_compliance_before_lock_is_counted_and_after_it_fails(tmp_path):
    early = cold_start_file(tmp_path / "early.txt", faults=[("compliance", 1.2e6)])
    assert model.cold_start_figures(early)["compliance_errors"] == 1
    late = cold_start_file(tmp_path / "late.txt", faults=[("compliance", 2.5e6)])
    with pytest.raises(ModelError, match="compliance"):
        model.cold_start_figures(late)


@pytest.mark.parametrize("kind", ["window", "clock", "edges"])
def test_other_assertions_fail_a_cold_start(tmp_path, kind):
    with pytest.raises(ModelError, match=kind):
        model.cold_start_figures(cold_start_file(tmp_path / "cold.txt", faults=[(kind, 0.5e6)]))


def test_cold_start_without_lock_fails(tmp_path):
    with pytest.raises(ModelError, match="never rose"):
        model.cold_start_figures(cold_start_file(tmp_path / "cold.txt", count=FLAG_EDGE))
    with pytest.raises(ModelError, match="fewer than 40"):
        model.cold_start_figures(cold_start_file(tmp_path / "cold.txt", settled=670))


def test_drift_after_lock_is_judged_apart_from_lock_time(tmp_path):
    result = cold_start_file(tmp_path / "drift.txt", count=900, ramp=FLAG_EDGE, drift_error=-8.0)
    figures = model.cold_start_figures(result)
    assert figures["lock_us"] == pytest.approx((1000.0 + 4000.0 * 400 - ENABLE_PS) * 1e-6, abs=1e-9)
    drift = model.drift_figures(result)
    assert drift["held"] == 1 and drift["drift_drops"] == 0
    assert drift["drift_error_ps"] == pytest.approx(8.0, abs=1e-6)


@pytest.mark.parametrize("drift_error, dropped", [(12.0, None), (-12.0, None), (2.0, 700)])
def test_a_drift_that_loses_lock_or_phase_is_not_held(tmp_path, drift_error, dropped):
    result = cold_start_file(tmp_path / "drift.txt", count=900, ramp=FLAG_EDGE, drift_error=drift_error,
                             dropped=dropped)
    drift = model.drift_figures(result)
    assert drift["held"] == 0
    assert drift["drift_drops"] == (1 if dropped else 0)


def test_a_drift_that_never_started_fails(tmp_path):
    with pytest.raises(ModelError, match="never started"):
        model.drift_figures(cold_start_file(tmp_path / "cold.txt"))


# phase step

def phase_step_file(path, errors, lost=None, assertions=0):
    """A phase-step result: two paired edges before the mark, then one error a reference edge."""
    mark = 80000.0
    lines = ["scenario phase_step", "mult 28", "band 9", "trim 6", "vco_scale 1.01", f"mark {mark:.6f}"]
    for index, error in enumerate([0.0, 0.0, *errors]):
        edge = mark + 4000.0 * (index - 2)
        lines.append(f"ref {edge:.6f} 0.000000")
        if index - 2 != lost:
            lines.append(f"fb {edge + error:.6f} 0.363000 0.351000 0.351313")
    lines += [f"fault edges {mark:.6f}"] * assertions
    lines += [f"errors {kind} {assertions if kind == 'edges' else 0}" for kind in model.ERROR_KINDS]
    lines.append(f"end {mark + 4000.0 * len(errors):.6f}")
    path.write_text("\n".join(lines) + "\n")
    return model.read_result(path)


def test_phase_step_gives_every_edge_from_the_mark(tmp_path):
    expected = [-100.0, -78.0, -56.0, -38.0, -23.0, -12.0, -3.0, 4.0, 9.0, 13.0, 16.0]
    errors = model.phase_step_errors(phase_step_file(tmp_path / "step.txt", expected), 10)
    assert errors == pytest.approx(np.array(expected) * 1e-12, abs=1e-18)


@pytest.mark.parametrize("edges, lost, assertions", [(9, None, 0), (10, 4, 0), (10, None, 1)])
def test_a_short_or_failed_phase_step_fails(tmp_path, edges, lost, assertions):
    result = phase_step_file(tmp_path / "step.txt", [-100.0 + 8 * k for k in range(11)], lost=lost,
                             assertions=assertions)
    with pytest.raises(ModelError):
        model.phase_step_errors(result, edges)


# runs

def test_missing_binary_or_parameters_fail(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("vdd 0.7\n")
    with pytest.raises(ModelError, match="binary"):
        model.run(tmp_path / "Vtb_model", params, "closed_loop", tmp_path)
    binary = tmp_path / "Vtb_model"
    binary.write_text("")
    with pytest.raises(ModelError, match="parameter"):
        model.run(binary, tmp_path / "absent.txt", "closed_loop", tmp_path)


def test_cold_start_needs_the_logic_in_the_binary(tmp_path):
    objects = tmp_path / "obj"
    objects.mkdir()
    (tmp_path / "build.log").write_text("verilator --binary --top-module tb_model model/tb_model.sv\n")
    with pytest.raises(ModelError, match="without the control logic"):
        model.cold_start(objects / "Vtb_model", tmp_path / "params.txt", 28)


def test_unknown_multiplier_fails(tmp_path):
    with pytest.raises(ModelError):
        model.closed_loop(tmp_path / "Vtb_model", tmp_path / "params.txt", 27, 0.35)


# slowest_start

def test_the_slowest_start_is_picked_in_either_order():
    locks = {(0.998, 35): 3.016, (1.0, 0): 1.744, (1.002, 10): 2.2}
    assert model.slowest_start(locks) == (3.016, (0.998, 35))
    assert model.slowest_start(dict(reversed(list(locks.items())))) == (3.016, (0.998, 35))


def test_equal_starts_give_the_lowest_key_in_either_order():
    locks = {(1.0, 25): 2.5, (0.998, 30): 2.5, (1.002, 0): 1.0}
    assert model.slowest_start(locks) == (2.5, (0.998, 30))
    assert model.slowest_start(dict(reversed(list(locks.items())))) == (2.5, (0.998, 30))


@pytest.mark.parametrize("locks", [{}, {(1.0, 0): float("nan")}, {(1.0, 0): -1.0}, {(1.0, 0): None},
                                   {(1.0, 0): 2.0, (1.0, 5): float("inf")}])
def test_a_sweep_without_good_lock_times_fails(locks):
    with pytest.raises(ModelError):
        model.slowest_start(locks)


def test_the_sweep_places_the_nominal_start_and_spans_a_reference_period():
    assert 1.0 in model.SWEEP_SCALES and 0 in model.SWEEP_STARTS
    assert min(model.SWEEP_SCALES) == 0.998 and max(model.SWEEP_SCALES) == 1.002
    # the feedback divider's period is up to 32 ck cycles, so the later first edges cover all of it
    assert max(model.SWEEP_STARTS) >= 32
