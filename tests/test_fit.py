import pytest

from pllsim import fit, oscillation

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
