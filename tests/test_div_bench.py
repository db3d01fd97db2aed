import itertools

import numpy as np
import pytest

from bench import div
from pllsim.measure import MeasureError

VDD = 0.7
FREQUENCY = 7.0e9
DC = 0.4
TIME = np.arange(0, div.STOP, 0.5e-12)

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
    for number, (plus, minus) in enumerate(div.STAGES, start=1):
        middle = 0.40 + 0.01 * number
        wave = swing * sine(output, START + (number - 1) / (4 * output))
        data[plus], data[minus] = middle + wave, middle - wave
        data[f"xdiv.src{number}"] = np.full_like(TIME, 0.1 * number)
        data[f"@r.xdiv.rp{number}[i]"] = np.full_like(TIME, 10e-6 * number)
        data[f"@r.xdiv.rn{number}[i]"] = np.full_like(TIME, 20e-6 * number)
    return data


# judge

def test_clean_division():
    result = div.judge(run_data(), FREQUENCY, VDD, DC)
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
    result = div.judge(data, FREQUENCY, VDD, DC)
    assert result["divides"]
    assert result["spread_deg"] < 1


@pytest.mark.parametrize("ratio", [2.0, 0.5, 1.03, 0.97])
def test_wrong_output_period_fails(ratio):
    assert not div.judge(run_data(ratio=ratio), FREQUENCY, VDD, DC)["divides"]


@pytest.mark.parametrize("ratio", [2.0, 1.03, 0.97])
def test_free_running_output_frequency(ratio):
    result = div.judge(run_data(ratio=ratio), FREQUENCY, VDD, DC)
    assert result["fout"] == pytest.approx(FREQUENCY / 2 * ratio, rel=1e-4)


@pytest.mark.parametrize("drift, divides", [(2.2e-3, True), (-2.2e-3, True), (3.3e-3, False), (-3.3e-3, False)])
def test_phase_drift_limit(drift, divides):
    # seven output edges after settling give six phases, five periods of drift apart
    result = div.judge(run_data(drift=drift), FREQUENCY, VDD, DC)
    assert result["spread_deg"] == pytest.approx(5 * 360 * abs(drift), rel=0.02)
    assert result["divides"] == divides


@pytest.mark.parametrize("clk0", [square(FREQUENCY), square(FREQUENCY / 4), np.zeros_like(TIME)])
def test_clk0_at_the_wrong_rate_fails(clk0):
    assert not div.judge(run_data(clk0=clk0), FREQUENCY, VDD, DC)["divides"]


def test_flat_output_fails_without_a_frequency():
    data = run_data()
    data["i"] = data["ib"] = np.full_like(TIME, 0.4)
    result = div.judge(data, FREQUENCY, VDD, DC)
    assert not result["divides"]
    assert np.isnan(result["fout"])


def test_missing_vector_fails():
    data = run_data()
    del data["ib"]
    with pytest.raises(KeyError):
        div.judge(data, FREQUENCY, VDD, DC)


def test_empty_run_fails():
    data = {key: np.array([]) for key in run_data() if key != "cpu_seconds"}
    with pytest.raises(MeasureError):
        div.judge(data, FREQUENCY, VDD, DC)


# choose

def window(low, high, low_open=False, high_open=False):
    return {"low": low, "high": high, "low_open": low_open, "high_open": high_open}


def test_closed_window_takes_its_centre():
    assert div.choose({7.0: window(4, 10), 7.1: window(5, 12)}) == {7.0: 7, 7.1: 8}


def test_open_low_end_steps_down_from_the_high_edge():
    codes = div.choose({6.5: window(0, 5, low_open=True), 7.0: window(4, 10)})
    assert codes[6.5] == 2


def test_open_high_end_steps_up_from_the_low_edge():
    codes = div.choose({7.0: window(4, 10), 8.0: window(11, 15, high_open=True)})
    assert codes[8.0] == 14


def test_lone_edge_uses_the_nearest_full_window():
    windows = {6.5: window(0, 9, low_open=True), 6.6: window(3, 5), 7.5: window(4, 12),
               8.0: window(6, 15, high_open=True)}
    codes = div.choose(windows)
    assert codes[6.5] == 8
    assert codes[8.0] == 10


def test_lone_edge_stays_inside_the_trim_range():
    windows = {6.5: window(0, 2, low_open=True), 7.0: window(2, 12), 8.0: window(13, 15, high_open=True)}
    codes = div.choose(windows)
    assert codes[6.5] == 0
    assert codes[8.0] == 15


def test_without_a_full_window_the_found_span_is_centred():
    windows = {6.5: window(0, 6, low_open=True), 8.0: window(9, 15, high_open=True), 7.0: window(0, 15, True, True)}
    assert div.choose(windows) == {6.5: 3, 8.0: 12, 7.0: 7}


def test_no_window_gives_no_code():
    assert div.choose({7.0: None, 7.1: window(4, 10)}) == {7.0: None, 7.1: 7}


# predicted_trim

FREE_FAST = 5.1e9
SLOPE = 0.0141e-9


def input_for(trim):
    return 2 / (1 / FREE_FAST + SLOPE * trim) / 1e9


FREE = {0: FREE_FAST, 15: 1 / (1 / FREE_FAST + 15 * SLOPE)}


@pytest.mark.parametrize("trim", range(16))
def test_prediction_lands_on_the_code(trim):
    assert div.predicted_trim(FREE, input_for(trim)) == trim


@pytest.mark.parametrize("between, expected", [(6.4, 6), (6.6, 7)])
def test_prediction_rounds_to_the_nearer_code(between, expected):
    assert div.predicted_trim(FREE, input_for(between)) == expected


@pytest.mark.parametrize("ghz, expected", [(12.0, 0), (3.0, 15)])
def test_prediction_is_clamped(ghz, expected):
    assert div.predicted_trim(FREE, ghz) == expected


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
                assert div.edge(divider, 7.0, 0.5, inside, guess, +1) == (high, high_open)
                assert div.edge(divider, 7.0, 0.5, inside, guess, -1) == (low, low_open)
                assert len(divider.calls) <= 14


def test_find_dividing_reaches_any_window_within_five_runs():
    for span in SPANS:
        low, high, _, _ = clipped(span)
        for guess in range(16):
            divider = FakeDivider({7.0: span})
            trim = div.find_dividing(divider, 7.0, 0.5, guess)
            assert trim is not None and low <= trim <= high
            assert len(divider.calls) <= 5


def test_find_dividing_without_a_window():
    divider = FakeDivider({})
    assert div.find_dividing(divider, 7.0, 0.5, 8) is None
    assert len(divider.calls) <= 5


def test_first_dividing_guess_is_kept():
    divider = FakeDivider({7.0: (6, 9)})
    assert div.find_dividing(divider, 7.0, 0.5, 7) == 7
    assert divider.calls == [(7.0, 7)]


GRID = [round(6.5 + 0.1 * step, 1) for step in range(16)]
MOVING = {ghz: (step - 4, step + 3) for step, ghz in enumerate(GRID)}


def expected(spans):
    result = {}
    for ghz, span in spans.items():
        low, high, low_open, high_open = clipped(span)
        result[ghz] = {"low": low, "high": high, "low_open": low_open, "high_open": high_open}
    return result


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_follows_a_moving_window(order):
    grid = GRID[::order]
    divider = FakeDivider(MOVING)
    windows = div.sweep(divider, grid, 0.5, 3 if order > 0 else 12)
    assert windows == expected(MOVING)

    # following the last window costs about five runs a frequency
    assert len(set(divider.calls)) <= 6 * len(grid)


def test_sweep_marks_a_frequency_with_no_window():
    spans = {6.5: (3, 8), 6.7: (5, 10)}
    divider = FakeDivider(spans)
    windows = div.sweep(divider, [6.5, 6.6, 6.7], 0.5, 5)
    assert windows[6.6] is None
    assert windows[6.5] == expected(spans)[6.5]
    assert windows[6.7] == expected(spans)[6.7]


# operating-point retry

def fake_runs(monkeypatch, errors):
    """ngspice.run raising each of errors in turn (None runs), recording the decks it was given."""
    decks = []
    queue = list(errors)

    def run(deck, folder, name, stop=None):
        decks.append(deck)
        error = queue.pop(0)
        if error:
            raise div.ngspice.SimulationError(error)
        return {"deck": deck}
    monkeypatch.setattr(div.ngspice, "run", run)
    return decks


def free_deck(hint):
    return div.divider_deck("free", VDD, "* corner", 0, None, div.FREE_STOP, div.PROBES, hint)


def test_converging_deck_runs_once_with_its_nodeset(monkeypatch):
    decks = fake_runs(monkeypatch, [None])
    div.run_deck(free_deck, "folder", "free", div.FREE_STOP)
    assert len(decks) == 1 and ".nodeset" in decks[0]


@pytest.mark.parametrize("message", ["free: Error: Transient op failed, timestep too small (see free.log)",
                                     "free: Error: The operating point could not be simulated successfully."])
def test_missing_operating_point_retries_without_the_nodeset(monkeypatch, message):
    decks = fake_runs(monkeypatch, [message, None])
    result = div.run_deck(free_deck, "folder", "free", div.FREE_STOP)
    assert len(decks) == 2
    assert ".nodeset" in decks[0] and ".nodeset" not in decks[1]
    assert result["deck"] == decks[1]


@pytest.mark.parametrize("message", ["free: Error: no such vector v(i)", "free: exit code 1",
                                     "free: the transient stopped at 1e-09 s, before 4e-09 s"])
def test_other_failures_are_not_retried(monkeypatch, message):
    decks = fake_runs(monkeypatch, [message])
    with pytest.raises(div.ngspice.SimulationError):
        div.run_deck(free_deck, "folder", "free", div.FREE_STOP)
    assert len(decks) == 1


def test_failed_retry_fails(monkeypatch):
    message = "free: Error: Transient op failed, timestep too small"
    decks = fake_runs(monkeypatch, [message, message])
    with pytest.raises(div.ngspice.SimulationError):
        div.run_deck(free_deck, "folder", "free", div.FREE_STOP)
    assert len(decks) == 2


@pytest.mark.parametrize("stalled", [0, 15])
def test_prediction_without_a_free_running_end_takes_the_middle_code(stalled):
    assert div.predicted_trim(FREE | {stalled: None}, input_for(3)) == div.MID_TRIM
    assert div.predicted_trim({0: FREE[0]} if stalled == 15 else {15: FREE[15]}, input_for(3)) == div.MID_TRIM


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
