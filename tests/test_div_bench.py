import concurrent.futures
import pathlib
import re
import itertools
import threading

import numpy as np
import pytest

from bench import div
from pllsim import division
from pllsim.measure import MeasureError

VDD = 0.7
FREQUENCY = 7.0e9
DC = 0.4
TIME = np.arange(0, division.STOP, 0.5e-12)

# the output's rising crossings fall an eighth of its period after ck's, clear of the window's ends
START = 1 / (4 * FREQUENCY)


def sine(frequency, delay=0.0):
    return np.sin(2 * np.pi * frequency * (TIME - delay))


def square(frequency):
    return np.where(sine(frequency) >= 0, VDD, 0.0)


def run_data(ratio=1.0, drift=0.0, clk0=None, ck_delay=0.0):
    """A divider run with its output at ratio times half the input, offset in frequency by the share drift."""
    output = FREQUENCY / 2 * ratio * (1 + drift)
    swing = 0.12
    data = {
        "time": TIME,
        "ck": DC + 0.25 * sine(FREQUENCY, ck_delay),
        "clk0": square(output) if clk0 is None else clk0,
        "i(vdiv)": np.full_like(TIME, -1.2e-3),
        "i(vc2c)": np.full_like(TIME, -2.0e-3),
        "i(vdrv)": np.full_like(TIME, -4.0e-3),
        "cpu_seconds": 1.0,
    }
    data["ckb"] = 2 * DC - data["ck"]
    for number, (plus, minus) in enumerate(division.STAGES, start=1):
        middle = 0.40 + 0.01 * number
        wave = swing * sine(output, START + (number - 1) / (4 * output))
        data[plus], data[minus] = middle + wave, middle - wave
        data[f"xdiv.src{number}"] = np.full_like(TIME, 0.1 * number)
        data[f"@r.xdiv.rp{number}[i]"] = np.full_like(TIME, 10e-6 * number)
        data[f"@r.xdiv.rn{number}[i]"] = np.full_like(TIME, 20e-6 * number)
    return data


# judge

def test_clean_division():
    result = division.judge(run_data(), FREQUENCY, VDD, DC)
    assert result["divides"]
    assert result["fout"] == pytest.approx(FREQUENCY / 2, rel=1e-4)
    assert result["spread_deg"] < 0.5
    for number in range(1, 5):
        assert result[f"tail_ua_s{number}"] == pytest.approx(30.0 * number, rel=1e-6)
        assert result[f"vcm_s{number}"] == pytest.approx(0.40 + 0.01 * number, abs=1e-4)
        assert result[f"vsrc_s{number}"] == pytest.approx(0.1 * number, rel=1e-6)
    assert result["swing_v"] == pytest.approx(0.24, rel=0.01)
    assert result["power_mw"] == pytest.approx(0.84, rel=1e-6)
    assert result["c2c_power_mw"] == pytest.approx(0.35, rel=1e-6)
    assert result["drv_power_mw"] == pytest.approx(0.70, rel=1e-6)


def test_phase_at_the_ambiguous_quarter_still_divides():
    # ck's rising crossings sit a quarter output period either side of the output's, and the
    # slight drift moves the nearer one across so that the raw phase jumps by 180 degrees
    data = run_data(drift=2e-4, ck_delay=START + 1 / (2 * FREQUENCY) - 0.6e-12)
    result = division.judge(data, FREQUENCY, VDD, DC)
    assert result["divides"]
    assert result["spread_deg"] < 1


@pytest.mark.parametrize("ratio", [2.0, 0.5, 1.03, 0.97])
def test_wrong_output_period_fails(ratio):
    assert not division.judge(run_data(ratio=ratio), FREQUENCY, VDD, DC)["divides"]


@pytest.mark.parametrize("ratio", [2.0, 1.03, 0.97])
def test_free_running_output_frequency(ratio):
    result = division.judge(run_data(ratio=ratio), FREQUENCY, VDD, DC)
    assert result["fout"] == pytest.approx(FREQUENCY / 2 * ratio, rel=1e-4)


@pytest.mark.parametrize("drift, divides", [(2.2e-3, True), (-2.2e-3, True), (3.3e-3, False), (-3.3e-3, False)])
def test_phase_drift_limit(drift, divides):
    # seven output edges after settling give six phases, five periods of drift apart
    result = division.judge(run_data(drift=drift), FREQUENCY, VDD, DC)
    assert result["spread_deg"] == pytest.approx(5 * 360 * abs(drift), rel=0.02)
    assert result["divides"] == divides


@pytest.mark.parametrize("clk0", [square(FREQUENCY), square(FREQUENCY / 4), np.zeros_like(TIME)])
def test_clk0_at_the_wrong_rate_fails(clk0):
    assert not division.judge(run_data(clk0=clk0), FREQUENCY, VDD, DC)["divides"]


def test_flat_output_fails_without_a_frequency():
    data = run_data()
    data["i"] = data["ib"] = np.full_like(TIME, 0.4)
    result = division.judge(data, FREQUENCY, VDD, DC)
    assert not result["divides"]
    assert np.isnan(result["fout"])


def test_missing_vector_fails():
    data = run_data()
    del data["ib"]
    with pytest.raises(KeyError):
        division.judge(data, FREQUENCY, VDD, DC)


def test_empty_run_fails():
    data = {key: np.array([]) for key in run_data() if key != "cpu_seconds"}
    with pytest.raises(MeasureError):
        division.judge(data, FREQUENCY, VDD, DC)


# choose

def window(low, high, low_open=False, high_open=False):
    return {"low": low, "high": high, "low_open": low_open, "high_open": high_open}


def test_closed_window_takes_its_centre():
    assert division.choose({7.0: window(4, 10), 7.1: window(5, 12)}) == {7.0: 7, 7.1: 8}


def test_open_low_end_steps_down_from_the_high_edge():
    codes = division.choose({6.5: window(0, 5, low_open=True), 7.0: window(4, 10)})
    assert codes[6.5] == 2


def test_open_high_end_steps_up_from_the_low_edge():
    codes = division.choose({7.0: window(4, 10), 8.0: window(11, 15, high_open=True)})
    assert codes[8.0] == 14


def test_lone_edge_uses_the_nearest_full_window():
    windows = {6.5: window(0, 9, low_open=True), 6.6: window(3, 5), 7.5: window(4, 12),
               8.0: window(6, 15, high_open=True)}
    codes = division.choose(windows)
    assert codes[6.5] == 8
    assert codes[8.0] == 10


def test_lone_edge_stays_inside_the_trim_range():
    windows = {6.5: window(0, 2, low_open=True), 7.0: window(2, 12), 8.0: window(13, 15, high_open=True)}
    codes = division.choose(windows)
    assert codes[6.5] == 0
    assert codes[8.0] == 15


def test_without_a_full_window_the_controllers_width_is_taken():
    windows = {6.5: window(0, 7, low_open=True), 8.0: window(8, 15, high_open=True), 7.0: window(0, 15, True, True)}
    assert division.choose(windows) == {6.5: 1, 8.0: 14, 7.0: 9}


def test_a_window_open_at_both_ends_steps_down_from_the_top_code():
    windows = {6.5: window(0, 15, True, True), 7.5: window(3, 11)}
    assert division.choose(windows)[6.5] == 15 - 4
    assert division.choose({7.0: window(0, 15, True, True)}) == {7.0: 15 - division.TRIM_FULL_WIDTH // 2}


def test_no_window_gives_no_code():
    assert division.choose({7.0: None, 7.1: window(4, 10)}) == {7.0: None, 7.1: 7}


# predicted_trim

FREE_FAST = 5.1e9
SLOPE = 0.0141e-9


def input_for(trim):
    return 2 / (1 / FREE_FAST + SLOPE * trim) / 1e9


FREE = {0: FREE_FAST, 15: 1 / (1 / FREE_FAST + 15 * SLOPE)}


@pytest.mark.parametrize("trim", range(16))
def test_prediction_lands_on_the_code(trim):
    assert division.predicted_trim(FREE, input_for(trim)) == trim


@pytest.mark.parametrize("between, expected", [(6.4, 6), (6.6, 7)])
def test_prediction_rounds_to_the_nearer_code(between, expected):
    assert division.predicted_trim(FREE, input_for(between)) == expected


@pytest.mark.parametrize("ghz, expected", [(12.0, 0), (3.0, 15)])
def test_prediction_is_clamped(ghz, expected):
    assert division.predicted_trim(FREE, ghz) == expected


# searches

class FakeDivider:
    """Divides inside a window of codes per input frequency. Outside it the free-running output is
    fast below the window and slow above it, as a higher code adds capacitance."""

    def __init__(self, windows):
        self.windows = windows
        self.calls = []

    def run(self, ghz, trim, swing):
        assert 0 <= trim <= 15
        self.calls.append((ghz, trim))
        span = self.windows.get(ghz)
        half = ghz * 1e9 / 2
        if span is None:
            return {"divides": False, "fout": half * 1.2}
        low, high = span
        if trim < low:
            return {"divides": False, "fout": half * (1 + 0.03 * (low - trim))}
        if trim > high:
            return {"divides": False, "fout": half * (1 - 0.03 * (trim - high))}
        return {"divides": True, "fout": half}

    def divides(self, ghz, trim, swing):
        return self.run(ghz, trim, swing)["divides"]


SPANS = [(low, high) for low, high in itertools.combinations(range(-1, 17), 2) if high - low >= 2] \
    + [(code, code) for code in range(16)]


def clipped(span):
    low, high = span
    return max(low, 0), min(high, 15), low <= 0, high >= 15


def test_edge_finds_both_ends_from_any_start():
    for span in SPANS:
        low, high, low_open, high_open = clipped(span)
        for inside in range(low, high + 1):
            for guess in range(16):
                divider = FakeDivider({7.0: span})
                assert division.edge(divider, 7.0, 0.5, inside, guess, +1) == (high, high_open)
                assert division.edge(divider, 7.0, 0.5, inside, guess, -1) == (low, low_open)
                assert len(divider.calls) <= 14


@pytest.mark.parametrize("span, inside, step, edge", [((0, 0), 0, +1, (0, False)), ((3, 7), 7, +1, (7, False)),
                                                      ((3, 7), 3, -1, (3, False)), ((0, 4), 0, -1, (0, True))])
def test_edge_next_to_a_guess_on_it_takes_one_run(span, inside, step, edge):
    divider = FakeDivider({7.0: span})
    assert division.edge(divider, 7.0, 0.5, inside, inside, step) == edge
    assert len(divider.calls) <= 1


def test_find_dividing_reaches_any_window_within_five_runs():
    for span in SPANS:
        low, high, _, _ = clipped(span)
        for guess in range(16):
            divider = FakeDivider({7.0: span})
            trim = division.find_dividing(divider, 7.0, 0.5, guess)
            assert trim is not None and low <= trim <= high
            assert len(divider.calls) <= 5


def test_find_dividing_without_a_window():
    divider = FakeDivider({})
    assert division.find_dividing(divider, 7.0, 0.5, 8) is None
    assert len(divider.calls) <= 5


def test_first_dividing_guess_is_kept():
    divider = FakeDivider({7.0: (6, 9)})
    assert division.find_dividing(divider, 7.0, 0.5, 7) == 7
    assert divider.calls == [(7.0, 7)]


GRID = [round(6.5 + 0.1 * step, 1) for step in range(16)]
MOVING = {ghz: (step - 4, step + 3) for step, ghz in enumerate(GRID)}


def expected(spans):
    result = {}
    for ghz, span in spans.items():
        low, high, low_open, high_open = clipped(span)
        result[ghz] = {"low": low, "high": high, "low_open": low_open, "high_open": high_open}
    return result


class SimulatedDivider(division.Divider):
    """The bench's Divider with FakeDivider's windows in place of ngspice."""

    def __init__(self, windows):
        super().__init__("folder", "* corner", VDD, {"dc": DC})
        self.fake = FakeDivider(windows)

    def simulate(self, ghz, trim, swing):
        # judge gives numpy booleans
        result = dict(self.fake.run(ghz, trim, swing))
        if "divides" in result:
            result["divides"] = np.bool_(result["divides"])
        return result


def grid_search(divider, grid=GRID, swing=0.5, free=None):
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        return div.grid_windows(divider, pool, grid, swing, free or {})


# the window's edges fall by about a code every 0.2 GHz, one side up and the other down the trim range
FALLING = {ghz: (11 - step // 2, 17 - step // 2) for step, ghz in enumerate(GRID)}
RISING = {ghz: (-3 + step // 2, 6 + step // 2) for step, ghz in enumerate(GRID)}


@pytest.mark.parametrize("spans, share", [(MOVING, 1.0), (FALLING, 0.8), (RISING, 0.8)])
def test_grid_search_finds_every_window(spans, share):
    plain = SimulatedDivider(spans)
    assert grid_search(plain) == expected(spans)

    inferring = SimulatedDivider(spans)
    inferring.inferred_swing = 0.5
    assert grid_search(inferring) == expected(spans)

    # where an edge holds over neighbouring frequencies, the codes' runs there decide it
    assert len(inferring.fake.calls) <= share * len(plain.fake.calls)
    assert len(plain.fake.calls) <= 5 * len(GRID)


@pytest.mark.parametrize("spans, infer", [({6.5: (3, 8), 6.7: (5, 10)}, False), ({6.5: (3, 6), 6.7: (9, 13)}, True)])
def test_grid_search_marks_a_frequency_with_no_window(spans, infer):
    divider = SimulatedDivider(spans)
    divider.inferred_swing = 0.5 if infer else None
    windows = grid_search(divider, [6.5, 6.6, 6.7])
    assert windows[6.6] is None
    assert windows[6.5] == expected(spans)[6.5]
    assert windows[6.7] == expected(spans)[6.7]


def test_grid_search_runs_the_same_whatever_the_threads_timing():
    runs = []
    for delayed in (6.5, 8.0):
        class Slow(SimulatedDivider):
            def simulate(self, ghz, trim, swing):
                if ghz == delayed:
                    threading.Event().wait(0.01)
                return super().simulate(ghz, trim, swing)
        divider = Slow(FALLING)
        divider.inferred_swing = 0.5
        grid_search(divider)
        runs.append(sorted(divider.fake.calls))
    assert runs[0] == runs[1]


@pytest.mark.parametrize("size, levels", [(0, []), (1, [[0]]), (2, [[0, 1]]), (3, [[0, 2], [1]]),
                                          (16, [[0, 15], [7], [3, 11], [1, 5, 9, 13], [2, 4, 6, 8, 10, 12, 14]])])
def test_bisection_levels(size, levels):
    assert div.bisection_levels(list(range(size))) == levels


# verdicts taken from a code's other runs

@pytest.mark.parametrize("verdicts, ghz, verdict", [
    ({6.5: True, 7.5: True}, 7.0, True),
    ({6.5: True, 7.5: True}, 7.5, True),
    ({6.5: True, 7.5: True}, 8.0, None),
    ({6.5: True, 7.5: False}, 8.0, False),
    ({6.5: True, 7.5: False}, 7.0, None),
    ({7.5: True, 6.5: False}, 6.0, False),
    ({7.5: True, 6.5: False}, 7.0, None),
    ({7.5: False, 6.5: False}, 7.0, None),
    ({7.0: False, 8.0: True, 6.0: True}, 7.0, False),
    ({}, 7.0, None),
])
def test_implied_verdict(verdicts, ghz, verdict):
    assert division.implied_verdict(verdicts, ghz) is verdict
    assert division.implied_verdict(dict(reversed(list(verdicts.items()))), ghz) is verdict


def test_implied_verdict_takes_the_judge_verdicts():
    assert division.implied_verdict({6.5: np.True_, 7.5: np.True_, 8.0: np.False_}, 7.0) is True
    assert division.implied_verdict({6.5: np.True_, 7.5: np.False_}, 8.0) is False


def test_implied_verdict_refuses_a_broken_locking_range():
    with pytest.raises(MeasureError):
        division.implied_verdict({6.5: True, 7.0: False, 7.5: True}, 8.0)


@pytest.mark.parametrize("garbled", [None, "divides", 1, float("nan")])
def test_implied_verdict_refuses_a_garbled_verdict(garbled):
    with pytest.raises(MeasureError):
        division.implied_verdict({6.5: True, 7.0: garbled}, 6.8)


def test_divider_takes_implied_verdicts_at_its_swing_only():
    divider = SimulatedDivider({6.5: (2, 9), 7.5: (4, 12), 7.0: (3, 10)})
    divider.inferred_swing = 0.5
    assert divider.divides(6.5, 5, 0.5) and divider.divides(7.5, 5, 0.5)
    assert divider.divides(7.0, 5, 0.5)
    assert divider.fake.calls == [(6.5, 5), (7.5, 5)]
    assert divider.divides(7.0, 5, 0.25)
    assert divider.fake.calls[-1] == (7.0, 5)


def test_divider_without_a_verdict_fails():
    divider = SimulatedDivider({})
    divider.inferred_swing = 0.5
    divider.fake.run = lambda ghz, trim, swing: {"fout": 3.5e9}
    with pytest.raises(MeasureError):
        divider.divides(7.0, 5, 0.5)


def test_window_and_run_that_disagree_fail():
    divider = SimulatedDivider({7.0: (3, 10)})
    divider.inferred_swing = 0.5
    divider.record_window(7.0, 0.5, window(3, 6))
    divider.run(7.0, 8, 0.5)
    with pytest.raises(MeasureError):
        divider.divides(7.2, 8, 0.5)


def test_scope_hides_other_runs():
    divider = SimulatedDivider({6.5: (2, 9), 7.5: (4, 12), 7.0: (3, 10)})
    divider.inferred_swing = 0.5
    divider.divides(6.5, 5, 0.5)
    start = divider.known()
    divider.divides(7.5, 5, 0.5)
    with divider.seeing(start):
        assert divider.divides(7.0, 5, 0.5)
    assert divider.fake.calls == [(6.5, 5), (7.5, 5), (7.0, 5)]


# window edges beyond the grid

FULL, HALF = 0.6, 0.3


class BandFake(FakeDivider):
    """Divides at full swing inside span(mhz), a pair of codes that may run past the trim range, and
    at half swing only where the frequency lies in the band as well."""

    def __init__(self, span, band):
        super().__init__({})
        self.span, self.band = span, band

    def run(self, ghz, trim, swing):
        mhz = round(ghz * 1000)
        self.windows = {ghz: self.span(mhz)}
        result = super().run(ghz, trim, swing)
        if swing == HALF and not self.band[0] <= mhz <= self.band[1]:
            return {"divides": False, "fout": result["fout"] * 1.1}
        return result


class BandDivider(SimulatedDivider):
    def __init__(self, span, band=(0, 10 ** 6), infer=True):
        super().__init__({})
        self.fake = BandFake(span, band)
        self.inferred_swing = FULL if infer else None


FREE_ENDS = {0: 5.1e9, 15: 2.45e9}


def search(divider, side):
    windows = grid_search(divider, GRID, FULL, FREE_ENDS)
    start, bound = (GRID[0], div.LOW_BOUND_MHZ) if side == "flow" else (GRID[-1], div.HIGH_BOUND_MHZ)
    return division.scoped(divider, div.window_edge)(divider, windows, start, bound, FULL, HALF, FREE_ENDS)


def sliding(mhz):
    centre = (12000 - mhz) // 400
    return centre - 4, centre + 4


@pytest.mark.parametrize("low, high, expected", [(5230, 9870, (5250, 5200, 9850, 9900)),
                                                 (6470, 8030, (6500, 6450, 8000, 8050)),
                                                 (4100, 12345, (4100, 4050, 12300, 12350))])
def test_outer_edge_brackets_a_known_band(low, high, expected):
    calls = []

    def passes(mhz):
        calls.append(mhz)
        return low <= mhz <= high

    assert div.outer_edge(passes, 6500, div.LOW_BOUND_MHZ) == expected[:2]
    down = len(calls)
    assert div.outer_edge(passes, 8000, div.HIGH_BOUND_MHZ) == expected[2:]

    # coarse steps to the first failure, then halvings of a step down to the fine one
    halvings = (div.COARSE_MHZ // div.FINE_MHZ).bit_length() - 1
    assert down <= -(-(6500 - low) // div.COARSE_MHZ) + 1 + halvings
    assert len(calls) - down <= -(-(high - 8000) // div.COARSE_MHZ) + 1 + halvings


def test_outer_edge_stops_at_the_bound():
    calls = []
    assert div.outer_edge(lambda mhz: calls.append(mhz) or True, 6500, div.LOW_BOUND_MHZ) == (div.LOW_BOUND_MHZ, None)
    assert calls[-1] == div.LOW_BOUND_MHZ and min(calls) == div.LOW_BOUND_MHZ
    assert div.outer_edge(lambda mhz: True, 8000, div.HIGH_BOUND_MHZ) == (div.HIGH_BOUND_MHZ, None)


def test_outer_edge_takes_a_short_last_step_to_the_bound():
    assert div.outer_edge(lambda mhz: mhz >= 6020, 6500, 6000) == (6050, 6000)
    assert div.outer_edge(lambda mhz: mhz <= 8610, 8000, 8700) == (8600, 8650)


@pytest.mark.parametrize("infer", [True, False])
def test_band_edges_with_the_calibrated_code(infer):
    divider = BandDivider(sliding, band=(5230, 9870), infer=infer)
    low, high = search(divider, "flow"), search(divider, "fhigh")
    assert (low["edge_ghz"], low["fail_ghz"]) == (5.25, 5.2)
    assert (high["edge_ghz"], high["fail_ghz"]) == (9.85, 9.9)

    # 9.85 GHz: window 1 to 9, centred; 5.25 GHz: window 12 up, half a full window above its low edge
    assert high["trim"] == 5
    assert low["trim"] == 15


def test_edge_search_infers_at_full_swing_only():
    plain, inferring = BandDivider(sliding, (5230, 9870), infer=False), BandDivider(sliding, (5230, 9870))
    for divider in (plain, inferring):
        search(divider, "flow")
        search(divider, "fhigh")
    halves = [sorted(call for call in divider.fake.calls if call[1] is not None and divider is not None)
              for divider in (plain, inferring)]
    assert len(inferring.fake.calls) < len(plain.fake.calls)
    assert halves[0] and halves[1]


def test_window_leaving_the_trim_range_ends_the_band():
    # the window's high edge reaches code 0 at 10.0 GHz, and its low edge passes 15 below 5.65 GHz
    def falling(mhz):
        high = (10000 - mhz) // 200
        return high - 6, high

    divider = BandDivider(falling)
    high = search(divider, "fhigh")
    assert (high["edge_ghz"], high["fail_ghz"], high["trim"]) == (10.0, 10.05, 0)
    low = search(divider, "flow")
    assert (low["edge_ghz"], low["fail_ghz"], low["trim"]) == (5.65, 5.6, 15)


def test_search_that_never_fails_reports_its_bound():
    divider = BandDivider(lambda mhz: (-10, 30))
    low, high = search(divider, "flow"), search(divider, "fhigh")
    assert (low["edge_ghz"], low["fail_ghz"]) == (div.LOW_BOUND_MHZ / 1000, None)
    assert (high["edge_ghz"], high["fail_ghz"]) == (div.HIGH_BOUND_MHZ / 1000, None)

    figures = div.edge_figures({"flow": low, "fhigh": high}, GRID)
    assert figures["flow_ghz"] == 2.5 and figures["flow_is_bound"] == 1
    assert figures["fhigh_ghz"] == 16.0 and figures["fhigh_is_bound"] == 1
    assert "flow_fail_ghz" not in figures and "fhigh_fail_ghz" not in figures


def test_edge_figures_name_the_first_failure():
    found = {"flow": {"edge_ghz": 5.25, "fail_ghz": 5.2, "trim": 15},
             "fhigh": {"edge_ghz": 9.85, "fail_ghz": 9.9, "trim": None}}
    figures = div.edge_figures(found, GRID)
    assert figures == {"flow_ghz": 5.25, "flow_is_bound": 0, "trim_flow": 15, "flow_fail_ghz": 5.2,
                       "fhigh_ghz": 9.85, "fhigh_is_bound": 0, "trim_fhigh": -1, "fhigh_fail_ghz": 9.9}


def test_unsearched_side_keeps_the_grid_extreme():
    figures = div.edge_figures({"fhigh": {"edge_ghz": 9.0, "fail_ghz": 9.05, "trim": 3}}, [6.7, 7.5, 8.0])
    assert figures["flow_ghz"] == 6.7 and figures["flow_is_bound"] == 0
    assert figures["fhigh_ghz"] == 9.0
    assert np.isnan(div.edge_figures({}, [])["flow_ghz"])


def test_nearby_guess_follows_the_trend():
    windows = {6.5: window(9, 15, high_open=True), 7.0: window(7, 13), 8.0: window(3, 9), 7.5: None}
    guess = div.nearby(windows, 8.8)
    assert (guess["low"], guess["high"]) == (0, 6)
    guess = div.nearby(windows, 5.7)
    assert (guess["low"], guess["high"]) == (12, 15)
    assert div.nearby({7.0: None}, 8.0) is None


@pytest.mark.parametrize("ghz, stop", [(8.0, 4.0e-9), (6.5, 4.0e-9), (4.0, 5.25e-9), (3.25, 6.0e-9)])
def test_runs_below_the_grid_keep_their_judged_periods(ghz, stop):
    assert division.stop_time(ghz) == pytest.approx(stop, abs=1e-13)


@pytest.mark.parametrize("ghz, step", [(2.5, 1.8e-12), (7.9, 1.8e-12), (8.0, 1.786e-12), (11.2, 1.276e-12),
                                       (13.7, 1.043e-12), (16.0, 1e-12)])
def test_step_keeps_seventy_steps_an_input_cycle(ghz, step):
    assert division.step_limit(ghz) == pytest.approx(step, rel=1e-3)
    assert division.step_limit(ghz, division.FINE_STEP) == pytest.approx(1e-12)
    assert 1 / (ghz * 1e9 * division.step_limit(ghz)) >= min(70, 1 / (ghz * 1e9 * division.FINE_STEP)) - 1e-9


def test_deck_carries_its_step_and_stop():
    wave = {"ck": np.sin(2 * np.pi * np.arange(64) / 64), "ckb": -np.sin(2 * np.pi * np.arange(64) / 64), "dc": DC}
    deck = division.divider_deck("driven", VDD, "* corner", 3, (13.65e9, 0.6, wave), division.STOP, division.PROBES, True,
                            division.step_limit(13.65))
    assert "tran 1p 4e-09 0 1.05p" in deck.splitlines()
    assert step_of(free_deck(True, division.FINE_STEP)) == pytest.approx(1e-12)


# operating-point and step retries

def fake_runs(monkeypatch, errors):
    """ngspice.run raising each of errors in turn (None runs), recording the decks it was given."""
    decks = []
    queue = list(errors)

    def run(deck, folder, name, stop=None):
        decks.append(deck)
        error = queue.pop(0)
        if error:
            raise division.ngspice.SimulationError(error)
        return {"deck": deck}
    monkeypatch.setattr(division.ngspice, "run", run)
    return decks


def free_deck(hint, step):
    return division.divider_deck("free", VDD, "* corner", 0, None, division.FREE_STOP, division.PROBES, hint, step)


def step_of(deck):
    line = next(line for line in deck.splitlines() if line.startswith("tran "))
    return float(line.split()[-1].removesuffix("p")) * 1e-12


def test_converging_deck_runs_once_with_its_nodeset(monkeypatch):
    decks = fake_runs(monkeypatch, [None])
    division.run_deck(free_deck, "folder", "free", division.FREE_STOP)
    assert len(decks) == 1 and ".nodeset" in decks[0]


@pytest.mark.parametrize("message", ["free: Error: Transient op failed, timestep too small (see free.log)",
                                     "free: Error: The operating point could not be simulated successfully."])
def test_missing_operating_point_retries_without_the_nodeset(monkeypatch, message):
    decks = fake_runs(monkeypatch, [message, None])
    result = division.run_deck(free_deck, "folder", "free", division.FREE_STOP)
    assert len(decks) == 2
    assert ".nodeset" in decks[0] and ".nodeset" not in decks[1]
    assert result["deck"] == decks[1]


def test_step_too_small_retries_at_the_fine_step(monkeypatch):
    decks = fake_runs(monkeypatch, ["free: Error: timestep too small; time = 2.1e-09, timestep = 1.25e-20", None])
    result = division.run_deck(free_deck, "folder", "free", division.FREE_STOP, division.COARSE_STEP)
    assert [step_of(deck) for deck in decks] == [pytest.approx(division.COARSE_STEP), pytest.approx(1e-12)]
    assert ".nodeset" in decks[1] and result["deck"] == decks[1]


def test_repeated_stop_time_is_dropped(monkeypatch):
    time = np.array([0.0, 1e-12, 2e-12, 3e-12, 3e-12])
    monkeypatch.setattr(division.ngspice, "run", lambda deck, folder, name, stop=None: {
        "time": time, "v(i)": np.arange(5.0), "cpu_seconds": 1.0})
    data = division.run_deck(free_deck, "folder", "free", 3e-12, division.COARSE_STEP)
    assert list(data["time"]) == [0.0, 1e-12, 2e-12, 3e-12]
    assert list(data["v(i)"]) == [0.0, 1.0, 2.0, 3.0] and data["cpu_seconds"] == 1.0


def test_step_too_small_at_the_fine_step_fails(monkeypatch):
    decks = fake_runs(monkeypatch, ["free: Error: timestep too small; time = 2.1e-09, timestep = 1.25e-20"])
    with pytest.raises(division.ngspice.SimulationError):
        division.run_deck(free_deck, "folder", "free", division.FREE_STOP, division.FINE_STEP)
    assert len(decks) == 1


def test_both_retries_in_turn(monkeypatch):
    decks = fake_runs(monkeypatch, ["free: Error: Transient op failed, timestep too small",
                                    "free: Error: timestep too small; time = 2.1e-09", None])
    division.run_deck(free_deck, "folder", "free", division.FREE_STOP, division.COARSE_STEP)
    assert [(".nodeset" in deck, step_of(deck)) for deck in decks] == [
        (True, pytest.approx(division.COARSE_STEP)), (False, pytest.approx(division.COARSE_STEP)), (False, pytest.approx(1e-12))]


@pytest.mark.parametrize("message", ["free: Error: no such vector v(i)", "free: exit code 1",
                                     "free: the transient stopped at 1e-09 s, before 4e-09 s"])
def test_other_failures_are_not_retried(monkeypatch, message):
    decks = fake_runs(monkeypatch, [message])
    with pytest.raises(division.ngspice.SimulationError):
        division.run_deck(free_deck, "folder", "free", division.FREE_STOP, division.COARSE_STEP)
    assert len(decks) == 1


def test_failed_retry_fails(monkeypatch):
    message = "free: Error: Transient op failed, timestep too small"
    decks = fake_runs(monkeypatch, [message, message])
    with pytest.raises(division.ngspice.SimulationError):
        division.run_deck(free_deck, "folder", "free", division.FREE_STOP)
    assert len(decks) == 2


@pytest.mark.parametrize("stalled", [0, 15])
def test_prediction_without_a_free_running_end_takes_the_middle_code(stalled):
    assert division.predicted_trim(FREE | {stalled: None}, input_for(3)) == division.MID_TRIM
    assert division.predicted_trim({0: FREE[0]} if stalled == 15 else {15: FREE[15]}, input_for(3)) == division.MID_TRIM


def test_stalled_ring_gives_none_and_other_failures_raise(monkeypatch):
    def flat(divider, trim):
        raise MeasureError("fewer than two rising crossings")
    monkeypatch.setattr(div, "free_running", flat)
    assert div.free_or_none(None, 15) is None

    def crashed(divider, trim):
        raise div.ngspice.SimulationError("div_free_t15: exit code 1")
    monkeypatch.setattr(div, "free_running", crashed)
    with pytest.raises(div.ngspice.SimulationError):
        div.free_or_none(None, 15)


def test_the_full_width_is_the_controllers():
    source = (pathlib.Path(__file__).resolve().parents[1] / "logic/weiqpll_ctrl.sv").read_text()
    found = re.search(r"parameter int TRIM_FULL_WIDTH = (\d+)", source)
    assert found and int(found.group(1)) == division.TRIM_FULL_WIDTH
