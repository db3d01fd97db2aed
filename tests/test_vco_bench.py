import numpy as np
import pytest

from bench import vco
from pllsim import ngspice, oscillation
from pllsim.measure import MeasureError

VDD = 0.7
FREQUENCY = 7.0e9
PERIOD = 1 / FREQUENCY
TIME = np.arange(0, oscillation.STOP, 1e-12)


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
    result = oscillation.measure_point(data(), VDD)
    assert result["frequency"] == pytest.approx(FREQUENCY, rel=1e-6)
    assert result["duty"] == pytest.approx(0.5, abs=1e-6)
    assert result["skew"] == pytest.approx(0.0, abs=1e-15)
    assert result["swing_ck"] == pytest.approx(VDD, abs=1e-3)
    assert result["supply_current"] == pytest.approx(2e-3)


@pytest.mark.parametrize("skew", [3e-12, -3e-12])
def test_skew_keeps_its_sign(skew):
    assert oscillation.measure_point(data(skew=skew), VDD)["skew"] == pytest.approx(skew, abs=1e-14)


def test_tail_swing_leaves_out_the_settling_drift():
    result = oscillation.measure_point(data(tail_gain=0.5, drift=0.3), VDD)
    assert result["swing_tail"] == pytest.approx(0.5 * VDD, rel=0.03)


def test_flat_clock_fails():
    flat = data()
    flat["ck"] = np.full_like(TIME, VDD)
    with pytest.raises(MeasureError):
        oscillation.measure_point(flat, VDD)


def test_missing_tail_fails():
    partial = data()
    del partial["xdiv.tail1"]
    with pytest.raises(KeyError):
        oscillation.measure_point(partial, VDD)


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


def test_steps_are_counted_per_period():
    coarse = data()
    keep = np.arange(TIME.size) % 2 == 0
    for key in ("time", "ck", "ckb", "xdiv.tail1", "i(vvco)"):
        coarse[key] = coarse[key][keep]
    assert oscillation.measure_point(data(), VDD)["cycle_steps"] == 142
    assert oscillation.measure_point(coarse, VDD)["cycle_steps"] == 71


def test_steps_need_a_whole_period():
    with pytest.raises(MeasureError):
        oscillation.fewest_steps(TIME, np.array([1e-9]))


class Runs:
    """Stands in for the simulator: a point's period holds period / step steps."""

    def __init__(self, frequency, stalls=()):
        self.frequency = frequency
        self.stalls = set(stalls)
        self.calls = []

    def __call__(self, points, folder, includes=None, vdd=None, workers=2, step=1e-12, stop=oscillation.STOP):
        assert stop == vco.SWEEP_STOP
        results = []
        for point in points:
            self.calls.append((point, step))
            if (point, step) in self.stalls:
                raise ngspice.SimulationError(f"{point}: doAnalyses: TRAN:  Timestep too small")
            steps = int(1 / (self.frequency[point] * step))
            results.append({"band": point[0], "coarse": point[1], "step": step, "cycle_steps": steps})
        return results


def band(number, low, high):
    return [((number, 0.5, 0.35), high), ((number, 0.2, 0.35), low)]


def simulate(monkeypatch, table, stalls=()):
    runs = Runs({point: frequency for points in table for point, frequency in points}, stalls)
    monkeypatch.setattr(vco, "run_points", runs)
    bands = [[point for point, _ in points] for points in table]
    return vco.run_bands(bands, "folder", "", VDD), runs


def test_each_band_takes_the_coarsest_step_that_holds(monkeypatch):
    coarse, fine = vco.STEPS
    assert 1 / (14e9 * coarse) < vco.CYCLE_STEPS <= 1 / (15e9 * fine)
    table = [band(0, 4e9, 5e9), band(1, 12e9, 14e9), band(2, 14e9, 15e9)]
    results, runs = simulate(monkeypatch, table)
    assert [result["step"] for result in results] == [coarse, coarse, fine, fine, fine, fine]

    # only the fastest point is run again, and the next band starts where this one ended
    assert [step for point, step in runs.calls if point[0] == 1] == [coarse, fine, fine]
    assert [step for point, step in runs.calls if point[0] == 2] == [fine, fine]


def test_a_stalled_run_repeats_its_band_one_step_finer(monkeypatch, capsys):
    coarse, fine = vco.STEPS
    table = [band(0, 4e9, 5e9), band(1, 4.5e9, 5.5e9), band(2, 5e9, 6e9)]
    results, runs = simulate(monkeypatch, table, stalls=[((1, 0.2, 0.35), coarse)])
    assert [result["step"] for result in results] == [coarse, coarse, fine, fine, fine, fine]
    assert [step for point, step in runs.calls if point[0] == 1] == [coarse, coarse, fine, fine]
    printed = capsys.readouterr().err
    assert "band 1: a run stalled" in printed
    assert "timestep too small" not in printed.lower()


def test_a_band_too_fast_for_the_finest_step_fails(monkeypatch):
    with pytest.raises(ngspice.SimulationError):
        simulate(monkeypatch, [band(0, 20e9, 25e9)])


def test_a_stall_at_the_finest_step_fails(monkeypatch):
    stalls = [((0, 0.5, 0.35), step) for step in vco.STEPS]
    with pytest.raises(ngspice.SimulationError):
        simulate(monkeypatch, [band(0, 4e9, 5e9)], stalls)


def test_other_errors_are_not_retried(monkeypatch):
    runs = Runs({(0, 0.5, 0.35): 5e9})

    def broken(points, *args, **kwargs):
        runs.calls.append(points)
        raise ngspice.SimulationError("no such vector ck")

    monkeypatch.setattr(vco, "run_points", broken)
    with pytest.raises(ngspice.SimulationError):
        vco.run_bands([[(0, 0.5, 0.35)]], "folder", "", VDD)
    assert len(runs.calls) == 1


def test_every_converter_drives_its_driver_into_a_lane_load():
    deck = oscillation.deck(8, 0.35, 0.35, 0.7, "* corner", "point")
    for phase in (0, 90, 180, 270):
        assert f"Xdrv{phase} vddload 0 p{phase} clk{phase} drv" in deck
        assert f"Clane{phase} clk{phase} 0 20f" in deck
    # the prescaler takes clk180 from its driver, as in weiqpll.sp
    assert "Xpre vddload 0 ck ckb clk180 vdiv odiv pre" in deck
