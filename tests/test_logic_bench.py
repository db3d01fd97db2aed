import pathlib

import pytest

from bench import logic

CASES = pathlib.Path(__file__).parent / "cases"

PARAMS = {
    "vdd": 0.7, "vmid": 0.35,
    "osc_f_00": 7.9e9, "osc_kc_00": 3.9e9,
    "osc_f_01": 7.3e9, "osc_kc_01": 3.7e9,
    "osc_f_02": 6.8e9, "osc_kc_02": 3.5e9,
    "osc_f_03": 6.3e9, "osc_kc_03": 3.3e9,
    "div_fself_00": 4.5e9, "div_flo_00": 7.2e9, "div_fhi_00": 9.0e9,
    "div_fself_01": 3.9e9, "div_flo_01": 6.1e9, "div_fhi_01": 7.6e9,
    "div_fself_02": 3.3e9, "div_flo_02": 5.0e9, "div_fhi_02": 6.9e9,
}


def run_output(name):
    return (CASES / name).read_text()


# result parsing

def test_passing_run():
    passed, reason, figures = logic.parse("cold_tt_28", 0, run_output("logic_run_pass.log"), rule="strict")
    assert passed and reason == ""
    assert figures["band"] == 9 and figures["trim"] == 6
    assert figures["settle_us"] == pytest.approx(1.842)
    assert figures["phase_rms_ps"] == pytest.approx(1.388)


def test_failing_run_keeps_its_reason():
    passed, reason, _ = logic.parse("lock_hold", 0, run_output("logic_run_fail.log"), rule="strict")
    assert not passed
    assert reason == "lock fell 6 times while held, lost set while locked"


def test_compliance_in_pull_in_is_allowed():
    passed, _, figures = logic.parse("cold_tt_28", 0, run_output("logic_run_pass.log"), rule="strict")
    assert passed and figures["errors_compliance"] == 1


@pytest.mark.parametrize("rule, passed, reason", [
    ("strict", False, "assertions (compliance after lock 1, window 1)"),
    ("errors", False, "assertions (window 1)"),
    ("any", True, ""),
])
def test_model_assertions_by_rule(rule, passed, reason):
    assert logic.parse("cold_tt_28", 0, run_output("logic_run_assertion.log"), rule)[:2] == (passed, reason)


def test_error_outside_the_model_fails():
    passed, reason, _ = logic.parse("cold_tt_28", 0, run_output("logic_run_logic_error.log"), rule="errors")
    assert not passed and reason == "assertions (other 1)"


def test_missing_assertion_counts_fail():
    with pytest.raises(logic.BenchError):
        logic.parse("cold_tt_28", 0, run_output("logic_run_no_counts.log"), rule="any")


def test_unknown_rule_fails():
    with pytest.raises(logic.BenchError):
        logic.parse("cold_tt_28", 0, run_output("logic_run_pass.log"), rule="quiet")


@pytest.mark.parametrize("name", ["logic_run_garbled.log", "logic_run_no_verdict.log"])
def test_garbled_or_missing_verdict_fails(name):
    with pytest.raises(logic.BenchError):
        logic.parse("cold_tt_28", 0, run_output(name), rule="strict")


def test_crashed_run_fails_even_with_a_verdict():
    with pytest.raises(logic.BenchError):
        logic.parse("cold_tt_28", 134, run_output("logic_run_pass.log"), rule="strict")


def test_verdict_of_another_case_fails():
    with pytest.raises(logic.BenchError):
        logic.parse("cold_tt_30", 0, run_output("logic_run_pass.log"), rule="strict")


def test_two_verdicts_fail():
    output = run_output("logic_run_pass.log") + "logic_tb cold_tt_28 fail: lock fell\n"
    with pytest.raises(logic.BenchError):
        logic.parse("cold_tt_28", 0, output, rule="strict")


def test_empty_output_fails():
    with pytest.raises(logic.BenchError):
        logic.parse("cold_tt_28", 0, "", rule="strict")


# listed misses

def test_listed_misses_are_read():
    misses = logic.read_misses(CASES / "logic_misses_listed.txt")
    assert misses == {"drift_hot_to_cold": "coarse reaches its compliance limit 5.1 us into the ramp",
                      "slip_2pct": "lock asserted in a test of the list"}


@pytest.mark.parametrize("name", ["logic_misses_no_reason.txt", "logic_misses_repeated.txt"])
def test_bad_miss_list_fails(name):
    with pytest.raises(logic.BenchError):
        logic.read_misses(CASES / name)


def test_missing_miss_list_fails():
    with pytest.raises(FileNotFoundError):
        logic.read_misses(CASES / "logic_misses_absent.txt")


def test_project_miss_list_reads():
    logic.read_misses(logic.MISSES)


def test_listed_miss_is_not_a_failure():
    results = {"cold_tt_28": (True, ""), "drift_hot_to_cold": (False, "lock fell 1 times during the drift")}
    failures, listed = logic.account(results, {"drift_hot_to_cold": "coarse at its limit"})
    assert failures == {}
    assert list(listed) == ["drift_hot_to_cold"]


def test_listed_case_that_passes_is_a_failure():
    results = {"cold_tt_28": (True, ""), "drift_hot_to_cold": (True, "")}
    failures, listed = logic.account(results, {"drift_hot_to_cold": "coarse at its limit"})
    assert list(failures) == ["drift_hot_to_cold"]
    assert listed == {}


def test_unlisted_failure_counts():
    results = {"cold_tt_28": (False, "no lock"), "drift_hot_to_cold": (False, "lock fell")}
    failures, listed = logic.account(results, {"drift_hot_to_cold": "coarse at its limit"})
    assert failures == {"cold_tt_28": "no lock"}
    assert list(listed) == ["drift_hot_to_cold"]


def test_listed_case_not_run_is_a_failure():
    failures, _ = logic.account({"cold_tt_28": (True, "")}, {"drift_hot_to_cold": "coarse at its limit"})
    assert list(failures) == ["drift_hot_to_cold"]


# expectations from the parameters

@pytest.mark.parametrize("frequency, scale, expected", [
    (7.2e9, 1.0, [1]),      # nearest above
    (6.9e9, 1.0, [2]),      # nearest below
    (7.05e9, 1.0, [1, 2]),  # a tie within the search's resolution
    (7.0e9, 1.1, [3]),
])
def test_band_choices(frequency, scale, expected):
    assert logic.band_choices(PARAMS, frequency, scale) == expected


def test_band_choices_need_bands():
    with pytest.raises(logic.BenchError):
        logic.band_choices({"vdd": 0.7}, 7e9)


@pytest.mark.parametrize("scale, expected", [(1.0, [1]), (1.1, [1, 2]), (0.5, [])])
def test_trim_choices(scale, expected):
    assert logic.trim_choices(PARAMS, 7.0e9, scale) == expected


@pytest.mark.parametrize("centre, width, expected", [
    (5, 1, [5]), (0, 1, [0]), (0, 5, [0, 1, 2]), (15, 5, [13, 14, 15]), (12, 5, [10, 11, 12, 13, 14]),
    (4, 3, [3, 4, 5]),
])
def test_windows(centre, width, expected):
    changed = logic.windows(PARAMS, 7.0e9, centre, width)
    assert logic.trim_choices(changed, 7.0e9) == expected
    selfs = [changed[f"div_fself_{code:02d}"] for code in range(16)]
    assert selfs == sorted(selfs, reverse=True)
    low = changed[f"div_flo_{centre:02d}"]
    high = changed[f"div_fhi_{centre:02d}"]
    assert high / low == pytest.approx((1 + logic.WINDOW_HALF) ** 2)
    # a code free-runs between its window's centre and upper edge, so it points calibration the right way
    assert 7.0e9 < 2 * changed[f"div_fself_{centre:02d}"] < high


def test_one_code_window_holds_a_band_step_off_the_target():
    changed = logic.windows(PARAMS, 7.0e9, 5, 1)
    assert logic.trim_choices(changed, 7.0e9 * 1.03) == [5]
    assert logic.trim_choices(changed, 7.0e9 / 1.03) == [5]


def rising(params):
    """The same bands with their codes reversed, so that frequency rises with the code."""
    flipped = dict(params)
    for code in range(4):
        for name in ("osc_f", "osc_kc"):
            flipped[f"{name}_{code:02d}"] = params[f"{name}_{3 - code:02d}"]
    return flipped


@pytest.mark.parametrize("order", ["falling", "rising"])
@pytest.mark.parametrize("direction", ["cold_to_hot", "hot_to_cold"])
def test_drift_leaves_the_lock_point_on_the_side_the_drift_pushes(direction, order):
    params = PARAMS if order == "falling" else rising(PARAMS)
    cold, hot = -0.008, 0.065
    drift = (1 + hot) / (1 + cold)
    mult, start, end, band = logic.drift_case(params, drift if direction == "cold_to_hot" else 1 / drift)
    frequency = logic.target(mult)
    mine = params[f"osc_f_{band:02d}"] * start
    neighbours = [code for code in (band - 1, band + 1) if f"osc_f_{code:02d}" in params]
    other = [params[f"osc_f_{code:02d}"] * start for code in neighbours
             if (params[f"osc_f_{code:02d}"] * start - frequency) * (mine - frequency) < 0]
    assert len(other) == 1
    assert abs(other[0] - frequency) - abs(mine - frequency) == pytest.approx(
        2 * logic.RESOLUTION * frequency, rel=1e-6)
    if direction == "cold_to_hot":
        assert end / start == pytest.approx(drift)
    else:
        assert end / start == pytest.approx(1 / drift)
    # the band left is the one that the drift pushes further from the target
    assert (mine > frequency) == (end > start)
    assert logic.band_choices(params, frequency, start) == [band]


@pytest.mark.parametrize("order, expected", [("falling", 0), ("rising", 3)])
def test_drift_takes_the_largest_excursion(order, expected):
    # the 7.5 GHz pair needs 0.083 V of coarse, against 0.078 V at 6.5 GHz and 0.074 V at 7.0 GHz
    params = PARAMS if order == "falling" else rising(PARAMS)
    mult, _, _, band = logic.drift_case(params, 1.033 / 1.024)
    assert (mult, band) == (30, expected)


@pytest.mark.parametrize("order, expected", [("falling", [0, 1]), ("rising", [2, 3])])
def test_midway_takes_the_widest_step(order, expected):
    # steps of 8.2% (7.9 to 7.3 GHz), 7.4% and 7.9%
    params = PARAMS if order == "falling" else rising(PARAMS)
    mult, scale, pair = logic.midway_case(params)
    assert (mult, pair) == (30, expected)
    assert logic.band_choices(params, logic.target(mult), scale) == expected


def test_drift_needs_a_straddling_pair():
    with pytest.raises(logic.BenchError):
        logic.drift_case({"osc_f_00": 9e9, "osc_kc_00": 4e9, "osc_f_01": 8.5e9, "osc_kc_01": 4e9}, 1.07)


@pytest.mark.parametrize("curvature, expected", [(-3.5e9, 8.11125e9), (-7.0e9, 7.7523e9)])
def test_highest_frequency_of_a_band(curvature, expected):
    # with the stronger curvature the peak lies inside the coarse range, at 0.25 V above vmid
    params = {"vdd": 0.7, "vmid": 0.35, "osc_f_00": 7.0e9, "osc_kc_00": 3.5e9, "osc_kc2_00": curvature,
              "osc_kf_00": 0.9e9}
    assert logic.highest(params, 0) == pytest.approx(expected, rel=1e-4)


def test_drift_cases_are_counted_apart():
    results = {"cold_tt_28": (False, "no lock"), "drift_tt_hot_to_cold": (False, "compliance after lock"),
               "drift_fast_cold_to_hot": (True, "")}
    drifts, others = logic.split_drift(results)
    assert sorted(drifts) == ["drift_fast_cold_to_hot", "drift_tt_hot_to_cold"]
    assert list(others) == ["cold_tt_28"]


def test_every_corner_has_a_drift_of_a_few_percent():
    assert sorted(logic.DRIFT) == sorted(logic.CORNERS)
    for cold, hot in logic.DRIFT.values():
        assert 0 < abs(cold) < 0.2 and 0 < abs(hot) < 0.2


@pytest.mark.parametrize("ratio", [0.0, -1.07, float("nan")])
def test_a_drift_ratio_must_be_positive(ratio):
    with pytest.raises(logic.BenchError):
        logic.drift_case(PARAMS, ratio)


def test_a_steady_drift_runs_between_the_ends_only():
    moves = dict(logic.drift_moves(-0.008, 0.065))
    assert list(moves) == ["cold_to_hot", "hot_to_cold"]
    assert moves["cold_to_hot"] == pytest.approx(1.065 / 0.992)
    assert moves["hot_to_cold"] == pytest.approx(0.992 / 1.065)


@pytest.mark.parametrize("cold, hot, rise, fall", [
    (0.023, 0.030, "room_to_hot", "hot_to_room"),
    (0.030, 0.023, "room_to_cold", "cold_to_room"),
])
def test_a_band_slowest_at_room_temperature_adds_the_moves_from_room(cold, hot, rise, fall):
    moves = dict(logic.drift_moves(cold, hot))
    assert list(moves) == ["cold_to_hot", "hot_to_cold", rise, fall]
    assert moves[rise] == pytest.approx(1 + max(cold, hot))
    assert moves[fall] == pytest.approx(1 / (1 + max(cold, hot)))


# cases of the sequencer's faults

def project_cases(tmp_path):
    corner_params = {}
    for corner in logic.CORNERS:
        path = CASES / f"params_{corner}.txt"
        corner_params[corner] = (logic.parameters.read(path), path)
    runs = logic.cases(corner_params, tmp_path, lambda values, path, title: path)
    return {name: dict(argument[1:].split("=", 1) for argument in plusargs) for name, plusargs, _ in runs}


def test_fault_cases_are_run(tmp_path):
    runs = project_cases(tmp_path)
    assert runs["fb_cut_recal"]["cut_fb"] == "1" and "auto_recal" not in runs["fb_cut_recal"]
    assert runs["fb_cut_hold"]["auto_recal"] == "0"
    assert runs["prescaler_dead"]["expect"] == "trim_fail" and runs["prescaler_dead"]["dead_prescaler"] == "1"
    assert runs["override_cleared_band"]["event_offset"] == "1"
    assert runs["override_cleared_trim"]["event_offset"] == "2"
    assert runs["override_late_band"]["event_value"] == str(0x15)
    assert runs["mult_in_trim"]["event_state"] == "4" and runs["mult_in_lock"]["event_state"] == "6"


def test_a_new_multiplier_is_judged_on_its_own_bands(tmp_path):
    runs = project_cases(tmp_path)
    params = logic.parameters.read(CASES / "params_tt.txt")
    expected = f"{logic.mask(logic.band_choices(params, logic.target(30))):x}"
    assert runs["mult_in_trim"]["mult_after"] == "30"
    assert runs["mult_in_trim"]["band_ok_after"] == expected
    assert expected != runs["cold_tt_28"]["band_ok"]


def test_slip_cases_run_without_recalibration(tmp_path):
    runs = project_cases(tmp_path)
    assert runs["slip_1pct"]["auto_recal"] == "0" and runs["slip_2pct"]["auto_recal"] == "0"


def test_each_drift_runs_at_four_prescaler_phases(tmp_path):
    runs = project_cases(tmp_path)
    drifts = {name: arguments for name, arguments in runs.items() if name.startswith(logic.DRIFT_PREFIX)}
    moves = {name.rsplit("_s", 1)[0] for name in drifts}
    assert len(drifts) == 4 * len(moves)
    for move in moves:
        starts = sorted(float(drifts[f"{move}_s{offset:02d}"]["osc_start"]) for offset in logic.DRIFT_STARTS)
        assert starts == [0.0, 4.0, 8.0, 12.0]
        assert len({drifts[f"{move}_s{offset:02d}"]["vco_scale"] for offset in logic.DRIFT_STARTS}) == 1
