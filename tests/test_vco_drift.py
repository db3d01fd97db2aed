import pathlib

import numpy as np
import pytest

from bench import vco_drift
from bench.vco_drift import TableError
from pllsim.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 0.7
VMID = VDD / 2
GAIN = 0.5
FIRST_PERIOD = 1 / 9.0e9
BAND_STEP = (1 / 6.0e9 - FIRST_PERIOD) / 15
COLD, HOT = -40, 125


def band_frequency(band):
    return 1 / (FIRST_PERIOD + BAND_STEP * band)


def table(hot_drift=0.04, warm_drift=0.01):
    """Bands evenly spaced in period, linear in coarse, and scaled by a share for each temperature."""
    shares = {COLD: 0.0, 25: warm_drift, HOT: hot_drift}
    return {("tt", VDD, temperature, band, coarse):
            band_frequency(band) * (1 + GAIN * (coarse - VMID)) * (1 + shares[temperature])
            for temperature in vco_drift.TEMPERATURES for band in vco_drift.BANDS for coarse in vco_drift.COARSE}


def test_curve_gives_unmeasured_bands():
    curves = vco_drift.curve(table(), "tt", VDD, COLD)
    assert curves[5](VMID) == pytest.approx(band_frequency(5), rel=1e-9)
    assert curves[12](0.5) == pytest.approx(band_frequency(12) * (1 + GAIN * 0.15), rel=1e-9)


def test_search_picks_the_band_at_the_target():
    curves = vco_drift.curve(table(), "tt", VDD, COLD)
    assert vco_drift.search(curves, band_frequency(6), VMID) == [6]


def test_count_error_can_pick_either_neighbour():
    curves = vco_drift.curve(table(), "tt", VDD, COLD)
    between = np.sqrt(band_frequency(6) * band_frequency(7))
    assert vco_drift.search(curves, between, VMID) == [6, 7]


@pytest.mark.parametrize("share, bands", [(0.3, [6, 7]), (0.1, [7])])
def test_each_count_can_err_on_its_own(share, bands):
    curves = vco_drift.curve(table(), "tt", VDD, COLD)
    target = band_frequency(7) + share * (band_frequency(6) - band_frequency(7))
    assert vco_drift.search(curves, target, VMID) == bands


def test_cold_calibration_runs_hot_below_vmid():
    locking, holding = vco_drift.hold_case(table(), "tt", VDD, COLD, HOT, targets=[band_frequency(6)])
    assert locking == pytest.approx((VMID, VMID), abs=1e-3)
    assert holding == pytest.approx((VMID + (1 / 1.04 - 1) / GAIN,) * 2, abs=1e-3)


def test_hot_calibration_runs_cold_above_vmid():
    locking, holding = vco_drift.hold_case(table(), "tt", VDD, HOT, COLD, targets=[band_frequency(6) * 1.04])
    assert locking == pytest.approx((VMID, VMID), abs=1e-3)
    assert holding == pytest.approx((VMID + 0.04 / GAIN,) * 2, abs=1e-3)


def test_drift_is_against_the_warm_band():
    change = vco_drift.drift(table(), "tt", VDD, 8)
    assert change[COLD] == pytest.approx(1 / 1.01 - 1)
    assert change[25] == pytest.approx(0.0, abs=1e-12)
    assert change[HOT] == pytest.approx(1.04 / 1.01 - 1)


@pytest.mark.parametrize("hot_drift, holds", [(0.02, 1), (0.2, 0), (-0.2, 0)])
def test_verdict_follows_the_drift(hot_drift, holds, capsys):
    figures = vco_drift.analyse(table(hot_drift=hot_drift))
    assert figures["holds_reach"] == holds
    assert "| tt | 0.700 | 0 | 9.090 |" in capsys.readouterr().out


def test_band_out_of_reach_is_infinite():
    curves = vco_drift.curve(table(), "tt", VDD, COLD)
    assert vco_drift.coarse_for(curves[0], 20e9) == np.inf
    assert vco_drift.coarse_for(curves[0], 1e9) == -np.inf


def test_band_past_its_peak_gives_the_lower_crossing():
    peak_at_052 = np.poly1d([-1e10, 3.4e9, 7e9])

    def band(coarse):
        return peak_at_052(coarse - VMID)

    assert vco_drift.coarse_for(band, 7.285e9) == pytest.approx(0.50, abs=2e-3)
    assert vco_drift.coarse_for(band, 7.3e9) == np.inf


def test_falling_band_fails():
    with pytest.raises(MeasureError):
        vco_drift.coarse_for(np.poly1d([-1e9, 7e9]), 7e9)


def test_missing_point_fails():
    partial = table()
    del partial[("tt", VDD, HOT, 8, 0.35)]
    with pytest.raises(TableError):
        vco_drift.curve(partial, "tt", VDD, HOT)


def test_table_round_trip(tmp_path):
    rows = [{"process": key[0], "vdd": key[1], "temperature": key[2], "band": key[3], "coarse": key[4],
             "frequency": value} for key, value in table().items()]
    vco_drift.write_table(rows, tmp_path / "frequencies.csv")
    assert vco_drift.read_table(tmp_path / "frequencies.csv") == pytest.approx(table())


@pytest.mark.parametrize("case, message", [
    ("drift_garbled.csv", "line 4"),
    ("drift_no_frequency.csv", "header"),
    ("drift_repeated.csv", "repeated"),
    ("drift_not_finite.csv", "positive"),
    ("drift_empty.csv", "no rows"),
])
def test_bad_table_fails(case, message):
    with pytest.raises(TableError, match=message):
        vco_drift.read_table(CASES / case)


def test_corners_come_from_the_limits_file():
    params = vco_drift.process_params()
    assert params["ss"]["rscale"] == pytest.approx(1.15)
    assert params["ff"]["cscale"] == pytest.approx(0.90)
