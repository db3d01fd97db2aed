import numpy as np
import pytest

from bench import vco
from pllsim.measure import MeasureError

VDD = 0.7
FREQUENCY = 7.0e9
PERIOD = 1 / FREQUENCY
TIME = np.arange(0, vco.STOP, 1e-12)


def square(time, delay, rising_first=True, edge=10e-12):
    phase = np.mod(time - delay, PERIOD)
    corners = [0, edge / 2, PERIOD / 2 - edge / 2, PERIOD / 2 + edge / 2, PERIOD - edge / 2, PERIOD]
    levels = [VDD / 2, VDD, VDD, 0, 0, VDD / 2]
    wave = np.interp(phase, corners, levels)
    return wave if rising_first else VDD - wave


def data(skew=0.0, tail_gain=0.9, drift=0.0):
    ck = square(TIME, 0.0)
    ckb = square(TIME, skew, rising_first=False)
    tail = 0.42 + tail_gain * (ck - VDD / 2) + drift * np.exp(-TIME / 1.5e-9)
    return {"time": TIME, "ck": ck, "ckb": ckb, "xdiv.tail1": tail,
            "i(vvco)": np.full_like(TIME, -2e-3), "cpu_seconds": 1.0}


def test_clean_clock():
    result = vco.measure_point(data(), VDD)
    assert result["frequency"] == pytest.approx(FREQUENCY, rel=1e-6)
    assert result["duty"] == pytest.approx(0.5, abs=1e-6)
    assert result["skew"] == pytest.approx(0.0, abs=1e-15)
    assert result["swing_ck"] == pytest.approx(VDD, abs=1e-3)
    assert result["supply_current"] == pytest.approx(2e-3)


@pytest.mark.parametrize("skew", [3e-12, -3e-12])
def test_skew_keeps_its_sign(skew):
    assert vco.measure_point(data(skew=skew), VDD)["skew"] == pytest.approx(skew, abs=1e-14)


def test_tail_swing_leaves_out_the_settling_drift():
    result = vco.measure_point(data(tail_gain=0.5, drift=0.3), VDD)
    assert result["swing_tail"] == pytest.approx(0.5 * VDD, rel=0.03)


def test_flat_clock_fails():
    flat = data()
    flat["ck"] = np.full_like(TIME, VDD)
    with pytest.raises(MeasureError):
        vco.measure_point(flat, VDD)


def test_missing_tail_fails():
    partial = data()
    del partial["xdiv.tail1"]
    with pytest.raises(KeyError):
        vco.measure_point(partial, VDD)


def test_overlap_takes_the_narrower_band_in_either_order():
    narrow, wide = (6.0, 6.6), (6.3, 7.5)
    assert vco.overlaps([narrow, wide]) == pytest.approx([0.5])
    assert vco.overlaps([wide, (7.2, 7.8)]) == pytest.approx([0.5])
    assert vco.overlaps([(7.2, 7.8), wide]) == pytest.approx([0.5])


def test_disjoint_bands_give_a_negative_overlap():
    assert vco.overlaps([(6.0, 6.5), (6.6, 7.1)])[0] == pytest.approx(-0.2)


def test_band_that_does_not_rise_fails():
    with pytest.raises(MeasureError):
        vco.overlaps([(6.0, 6.5), (7.0, 7.0)])
