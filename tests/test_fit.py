import pytest

from pllsim import division, fit, oscillation

# bands 120 MHz apart, except a wider step between 6 and 7
BANDS = [6.2e9 + 120e6 * band + (200e6 if band > 6 else 0.0) for band in range(16)]


@pytest.fixture
def asked(monkeypatch):
    calls = []

    def run_points(points, folder, includes=None, vdd=None, workers=2):
        assert len(points) == 1 and workers == 1
        band, coarse, fine = points[0]
        assert coarse == fine == fit.VMID
        calls.append(band)
        return [{"frequency": BANDS[band], "cpu_seconds": 1.0}]

    monkeypatch.setattr(oscillation, "run_points", run_points)
    return calls


def search(target):
    band, seen = fit.band_search("folder", target)
    assert seen == {number: BANDS[number] for number in seen}
    return band


@pytest.mark.parametrize("band", range(16))
def test_target_on_a_band(asked, band):
    assert search(BANDS[band]) == band
    assert len(asked) == len(set(asked)) <= 5


@pytest.mark.parametrize("band", range(15))
def test_target_nearer_the_lower_band(asked, band):
    assert search(BANDS[band] + 0.3 * (BANDS[band + 1] - BANDS[band])) == band


@pytest.mark.parametrize("band", range(15))
def test_target_nearer_the_upper_band(asked, band):
    assert search(BANDS[band] + 0.7 * (BANDS[band + 1] - BANDS[band])) == band + 1


def test_steps_toward_band_nine(asked):
    assert search(BANDS[9]) == 9
    assert asked == [8, 12, 10, 9]


def test_fifth_step_takes_the_neighbour_above(asked):
    assert search(BANDS[6] + 0.6 * (BANDS[7] - BANDS[6])) == 7
    assert asked == [8, 4, 6, 7]


def test_below_band_zero(asked):
    assert search(BANDS[0] - 300e6) == 0
    assert asked == [8, 4, 2, 1, 0]


def test_above_band_fifteen(asked):
    assert search(BANDS[15] + 300e6) == 15
    assert asked == [8, 12, 14, 15]



def test_nearest_band_picks_the_closer_neighbour():
    from pllsim.fit import nearest_band
    bands = {band: 4.0e9 + 0.5e9 * band for band in range(16)}
    assert nearest_band(bands.get, 7.0e9) == 6
    assert nearest_band(bands.get, 7.1e9) == 6
    assert nearest_band(bands.get, 7.4e9) == 7
    assert nearest_band(bands.get, 20e9) == 15
    assert nearest_band(bands.get, 1e9) == 0


# the divider's trim search

class FakeDivider:
    """Codes low to high divide. A code below the window runs free faster than half the input, one above it slower,
    as the ring does with too little or too much capacitance."""

    def __init__(self, low, high, ghz=7.0):
        self.low, self.high, self.ghz = low, high, ghz
        self.asked = []

    def run(self, ghz, trim, swing):
        self.asked.append(trim)
        divides = self.low <= trim <= self.high
        fout = ghz * 1e9 / 2 * (1.1 if trim < self.low else 0.9)
        return {"divides": divides, "fout": float("nan") if divides else fout}

    def divides(self, ghz, trim, swing):
        return self.run(ghz, trim, swing)["divides"]


def old_search(divider, guess):
    """division.calibrated_trims for one frequency, with its guess from the free-running runs."""
    inside = division.find_dividing(divider, 7.0, 0.6, guess)
    if inside is None:
        inside = next((code for code in sorted(range(16), key=lambda code: (abs(code - guess), code))
                       if divider.divides(7.0, code, 0.6)), None)
    if inside is None:
        return None
    high, high_open = division.edge(divider, 7.0, 0.6, inside, inside + 1, +1)
    low, low_open = division.edge(divider, 7.0, 0.6, inside, inside - 1, -1)
    return {"low": low, "high": high, "low_open": low_open, "high_open": high_open}


def new_search(divider):
    def find_inside():
        inside = division.find_dividing(divider, 7.0, 0.6, division.MID_TRIM)
        if inside is None:
            inside = next((code for code in range(1, 15) if divider.divides(7.0, code, 0.6)), None)
        return inside
    return fit.trim_window(lambda code: divider.divides(7.0, code, 0.6), find_inside)


WINDOWS = [(low, high) for low in range(16) for high in range(low, 16)]


def controller_code(low, high):
    """weiqpll_trim_cal's pick with its full width of 12 codes, written out."""
    if low > 0 and high < 15:
        return (low + high) // 2
    if low == 0:
        return max(0, high - 6)
    return min(15, low + 6)


@pytest.mark.parametrize("low, high", WINDOWS)
def test_the_trim_window_and_code_are_the_div_benchs_from_any_guess(low, high):
    found = new_search(FakeDivider(low, high))
    assert found == {"low": low, "high": high, "low_open": low == 0, "high_open": high == 15}
    for guess in range(16):
        assert old_search(FakeDivider(low, high), guess) == found
    assert division.choose({7.0: found})[7.0] == controller_code(low, high)


@pytest.mark.parametrize("high", range(16))
def test_a_window_open_at_code_zero_takes_at_most_six_runs(high):
    divider = FakeDivider(0, high)
    new_search(divider)
    assert divider.asked[:2] == [0, 15]
    assert len(set(divider.asked)) <= 6


def test_a_window_open_at_both_ends_takes_the_two_ends_alone():
    divider = FakeDivider(0, 15)
    assert new_search(divider)["high"] == 15
    assert divider.asked == [0, 15]


def test_no_dividing_code_gives_no_window():
    divider = FakeDivider(16, 16)
    assert new_search(divider) is None
    assert set(divider.asked) == set(range(16))


@pytest.mark.parametrize("inside, beyond, edge", [(0, 15, 9), (15, 0, 4), (6, 0, 4), (6, 15, 9), (9, 10, 9), (4, 3, 4)])
def test_last_dividing_bisects_toward_the_failing_code(inside, beyond, edge):
    divider = FakeDivider(4, 9)
    assert fit.last_dividing(lambda code: divider.divides(7.0, code, 0.6), inside, beyond) == edge


@pytest.mark.parametrize("low, high, code", [(0, 14, 8), (0, 5, 0), (0, 15, 9), (3, 11, 7), (4, 15, 10)])
def test_divider_trim_picks_the_controllers_code_at_the_target(monkeypatch, low, high, code):
    divider = FakeDivider(low, high)
    divider.results = {}
    swings = []

    def delivered(folder, includes, vdd, largest):
        assert largest == division.FINE_STEP
        return {}, divider, 0.6, 0.3

    def run(ghz, trim, swing):
        swings.append((ghz, swing))
        return FakeDivider.run(divider, ghz, trim, swing)

    monkeypatch.setattr(division, "delivered", delivered)
    monkeypatch.setattr(divider, "run", run)
    monkeypatch.setattr(fit.ngspice, "corner_includes", lambda: "")
    monkeypatch.setattr(fit.ngspice, "corner_param", lambda name: "0.7")
    assert fit.divider_trim("folder", 7.0e9) == code
    assert set(swings) == {(7.0, 0.6)}


def test_divider_trim_fails_when_no_code_divides(monkeypatch):
    divider = FakeDivider(16, 16)
    divider.results = {}
    monkeypatch.setattr(division, "delivered", lambda folder, includes, vdd, largest: ({}, divider, 0.6, 0.3))
    monkeypatch.setattr(fit.ngspice, "corner_includes", lambda: "")
    monkeypatch.setattr(fit.ngspice, "corner_param", lambda name: "0.7")
    with pytest.raises(fit.measure.MeasureError):
        fit.divider_trim("folder", 7.0e9)
