import math
import pathlib
import tomllib

import numpy as np
import pytest

from pllsim import phase, reportconfig
from pllsim.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
RATE = 4.0e9


def pair(delay_deg, rate=RATE, periods=12, points=400):
    time = np.arange(periods * points) / (points * rate)
    first = np.sin(2 * np.pi * rate * time)
    second = np.sin(2 * np.pi * rate * time - np.radians(delay_deg))
    return time, first, second


@pytest.mark.parametrize("delay", [30.0, -30.0, 75.0, -120.0])
def test_known_phase_both_orders(delay):
    time, first, second = pair(delay)
    rates, phases = phase.locking_phases(time, first, second)
    assert np.allclose(phases, delay, atol=0.05)
    assert np.allclose(rates, RATE, rtol=1e-4)
    _, swapped = phase.locking_phases(time, second, first)
    assert np.allclose(swapped, -delay, atol=0.05)


def test_rate_and_phase_scale():
    # a factor of 2 in either would put these off by 100%
    time, first, second = pair(40.0, rate=2 * RATE)
    rates, phases = phase.locking_phases(time, first, second)
    assert np.allclose(rates, 2 * RATE, rtol=1e-4)
    assert phase.mean_phase(phases) == pytest.approx(40.0, abs=0.05)


def test_falling_edge_is_not_taken():
    # the second signal inverted crosses zero rising half a period later
    time, first, second = pair(20.0)
    _, phases = phase.locking_phases(time, first, -second)
    assert phase.mean_phase(phases) == pytest.approx(-160.0, abs=0.05)


@pytest.mark.parametrize("garble", ["nan", "few", "backwards", "flat"])
def test_garbled_input_raises(garble):
    time, first, second = pair(30.0)
    if garble == "nan":
        second[100] = np.nan
    elif garble == "few":
        time, first, second = time[:500], first[:500], second[:500]
    elif garble == "backwards":
        time[200], time[201] = time[201], time[200]
    else:
        second = np.full_like(second, 0.3)
    with pytest.raises(MeasureError):
        phase.locking_phases(time, first, second)


def test_mean_and_relative_wrap():
    assert phase.mean_phase([179.0, -179.0]) == pytest.approx(180.0, abs=1e-9)
    assert phase.relative(170.0, -170.0) == pytest.approx(-20.0)
    assert phase.relative(-170.0, 170.0) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        phase.mean_phase([])
    with pytest.raises(MeasureError):
        phase.relative(float("nan"), 0.0)


def test_slope_takes_nearest_points_in_either_order():
    line = [(x, 3.0 * x) for x in (8.0, 9.0, 10.0, 11.0)]
    far = [(2.0, 50.0), (20.0, -50.0)]
    assert phase.slope(line + far, 9.5, 4) == pytest.approx(3.0)
    assert phase.slope(far[::-1] + line[::-1], 9.5, 4) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        phase.slope(line[:1], 9.5, 2)
    with pytest.raises(MeasureError):
        phase.slope([(9.0, 1.0), (9.0, 2.0)], 9.0, 2)
    with pytest.raises(MeasureError):
        phase.slope(line + [(9.5, float("nan"))], 9.5, 3)


def test_predicted_slopes():
    fself = 5.0e9
    # phi = 2 dw/w0 with w the output, half the input: 1/fself radians per hertz of input
    assert phase.thesis_slope(fself) == pytest.approx(math.degrees(1 / fself))
    # arctan(x) - pi/4 at x = 1 has slope 1/2, and x = f_in / (2 fself)
    assert phase.paper_slope(fself) == pytest.approx(math.degrees(1 / (4 * fself)))
    assert phase.thesis_slope(fself) / phase.paper_slope(fself) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        phase.thesis_slope(0.0)


def test_lowest_dividing_either_order():
    assert phase.lowest_dividing({0.1: None, 0.2: (1, 2), 1.0: (0, 3)}) == 0.2
    assert phase.lowest_dividing({1.0: (0, 3), 0.2: (1, 2), 0.1: None}) == 0.2
    with pytest.raises(MeasureError):
        phase.lowest_dividing({0.1: None})


def test_report_config_adds_one_bench(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    written = tomllib.loads(reportconfig.text(reportconfig.CONFIG))
    project = tomllib.loads(reportconfig.CONFIG.read_text())
    assert written["name"] == reportconfig.NAME
    assert written["bench"][:-1] == project["bench"]
    assert written["bench"][-1]["name"] == "divider_report"
    broken = tmp_path / "broken.toml"
    broken.write_text("[models]\n")
    with pytest.raises(reportconfig.ReportConfigError):
        reportconfig.text(broken)
