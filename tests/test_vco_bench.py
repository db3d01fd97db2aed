import threading

import numpy as np
import pytest

from bench import vco
from pllsim import measure, ngspice, oscillation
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


def chirp(frequencies, spans, vdd=VDD, step=1e-12):
    """Data of a band run whose ck runs at frequencies[j] from RETUNE before spans[j] to its end."""
    time = np.arange(0, spans[-1][1] + step / 2, step)
    rate = np.full_like(time, frequencies[0])
    for frequency, (start, _) in zip(frequencies[1:], spans[1:]):
        rate[time >= start - vco.RETUNE] = frequency
    phase = np.concatenate([[0.0], np.cumsum(rate[1:] * step)])
    ck = vdd / 2 * (1 + np.clip(3 * np.sin(2 * np.pi * phase), -1, 1))
    return {"time": time, "ck": ck, "ckb": vdd - ck, "xdiv.tail1": 0.42 + 0.1 * (ck - vdd / 2),
            "i(vvco)": np.full_like(time, -2e-3), "cpu_seconds": 12.0}


def test_windows_follow_one_another():
    spans = vco.windows(3)
    assert spans[0] == pytest.approx((vco.BAND_SETTLE, vco.BAND_SETTLE + vco.WINDOW))
    for (_, end), (start, stop) in zip(spans[:-1], spans[1:]):
        assert start - end == pytest.approx(vco.RETUNE)
        assert stop - start == pytest.approx(vco.WINDOW)


def pwl_value(source, moment):
    words = source[len("pwl("):-1].split()
    times = [float(word[:-1]) * 1e-12 if word.endswith("p") else float(word) for word in words[::2]]
    return float(np.interp(moment, times, [float(word) for word in words[1::2]]))


def test_a_stepped_source_holds_each_value_until_its_moment():
    source = vco.stepped([0.5, 0.35, 0.2], [1.5e-9, 2.75e-9])
    assert pwl_value(source, 0) == pytest.approx(0.5)
    assert pwl_value(source, 1.5e-9) == pytest.approx(0.5)
    assert pwl_value(source, 1.5e-9 + vco.RAMP) == pytest.approx(0.35)
    assert pwl_value(source, 2.75e-9) == pytest.approx(0.35)
    assert pwl_value(source, 5e-9) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        vco.stepped([0.5, 0.35], [])


def test_a_band_deck_holds_each_setting_through_its_window():
    settings = [(0.5, 0.35), (0.35, 0.35), (0.35, 0.4)]
    deck = vco.band_deck(11, settings, VDD, "* corner", "vco_band11", 1.5e-12)
    lines = {line.split()[0]: line for line in deck.splitlines() if line and not line.startswith("*")}
    coarse = lines["Vcoarse"].split(" 0 ", 1)[1]
    fine = lines["Vfine"].split(" 0 ", 1)[1]
    for (start, stop), (want_coarse, want_fine) in zip(vco.windows(3), settings):
        for moment in (start - vco.RETUNE + vco.RAMP, start, stop):
            assert pwl_value(coarse, moment) == pytest.approx(want_coarse)
            assert pwl_value(fine, moment) == pytest.approx(want_fine)
    assert f"tran 1.5e-12 {vco.windows(3)[-1][1]:g} 0 1.5e-12" in deck
    # the band bits hold from the start, and the ring starts at mid-supply with a kick
    assert [lines[f"Vband{bit}"] for bit in range(4)] == [
        "Vband0 bandsrc0 0 0.7", "Vband1 bandsrc1 0 0.7", "Vband2 bandsrc2 0 0.0", "Vband3 bandsrc3 0 0.7"]
    assert lines[".ic"] == ".ic v(xvco.p0)=0.25 v(xvco.n0)=0.45 v(xvco.p1)=0.35 v(xvco.n1)=0.35 v(ck)=0.35 v(ckb)=0.35"


def test_the_single_point_deck_keeps_its_cold_start():
    # the fit, model, drift and noise benches call deck and run_points, and their runs are left as they were
    deck = oscillation.deck(11, 0.35, 0.4, VDD, "* corner", "point")
    assert deck.startswith("* vco point band 11 coarse 0.35 fine 0.4\n* corner\n")
    assert "Vcoarse coarsesrc 0 0.35\n" in deck and "Vfine finesrc 0 0.4\n" in deck
    assert "Vband3 bandsrc3 0 pwl(0 0 10p 0 30p 0.7)" in deck
    assert "Vband2 bandsrc2 0 pwl(0 0 10p 0 30p 0.0)" in deck
    assert "\n.ic v(xvco.p0)=0 v(xvco.n0)=0.7\n" in deck
    assert f"tran 1e-12 {oscillation.STOP:g} 0 1e-12" in deck


def test_a_window_measures_only_its_own_span():
    spans = vco.windows(2)
    run = chirp([5e9, 7e9], spans)
    for frequency, (start, stop) in zip([5e9, 7e9], spans):
        result = oscillation.measure_point(run, VDD, start, stop)
        assert result["frequency"] == pytest.approx(frequency, rel=1e-4)
        assert result["duty"] == pytest.approx(0.5, abs=1e-3)
    # the first window alone, taken up to the end of the run, mixes in the second point
    assert oscillation.measure_point(run, VDD, spans[0][0])["frequency"] > 5.5e9


def test_a_band_run_gives_each_point_its_window_and_file(monkeypatch, tmp_path):
    points = [(3, 0.5, 0.35), (3, 0.35, 0.35), (3, 0.2, 0.35)]
    frequencies = [6e9, 5.5e9, 5e9]
    spans = vco.windows(3)
    decks = []

    def simulate(deck, folder, name, stop=None, **kwargs):
        decks.append((deck, name, stop))
        return chirp(frequencies, spans)

    monkeypatch.setattr(vco.ngspice, "run", simulate)
    results = vco.run_band(points, tmp_path, "* corner", VDD, 1.5e-12)
    assert [(deck.splitlines()[0], name, stop) for deck, name, stop in decks] == [
        ("* vco band 3, coarse/fine 0.5/0.35, 0.35/0.35, 0.2/0.35 in turn", "vco_band03", spans[-1][1])]
    assert [(r["band"], r["coarse"], r["fine"]) for r in results] == points
    assert [r["frequency"] for r in results] == pytest.approx(frequencies, rel=1e-4)
    assert all(r["step"] == 1.5e-12 and r["cpu_seconds"] == pytest.approx(4.0) for r in results)

    # each point's file holds its window alone, in the layout that doc/plots.py reads
    for (band, coarse, fine), frequency, (start, stop) in zip(points, frequencies, spans):
        data = ngspice.read_wrdata(tmp_path / f"{vco.point_name(band, coarse, fine)}.dat")
        assert data["time"][0] >= start and data["time"][-1] <= stop
        assert measure.frequency(data["time"], data["ck"], VDD / 2) == pytest.approx(frequency, rel=1e-4)
        assert set(data) == {"time", "ck", "ckb", "xdiv.tail1", "i(vvco)"}


def test_a_band_deck_writes_ck_at_the_end_of_the_first_window():
    deck = vco.band_deck(2, [(0.5, 0.35), (0.2, 0.35)], VDD, "* corner", "vco_band02", 1.5e-12)
    assert f"stop when time > {vco.windows(2)[0][1]:.6e}" in deck
    assert "wrdata vco_band02_00.dat v(ck)\n" in deck
    assert "wrdata vco_band02.dat v(ck) v(ckb) v(xdiv.tail1) i(vvco)\n" in deck


@pytest.mark.parametrize("frequency, stopped", [(14e9, True), (12e9, False)])
def test_a_band_run_stops_after_a_first_window_with_too_few_steps(monkeypatch, frequency, stopped):
    step = vco.STEPS[0]
    points = [(14, 0.5, 0.35), (14, 0.35, 0.35)]
    spans = vco.windows(2)
    run = chirp([frequency, 0.9 * frequency], spans, step=step)

    def simulate(deck, folder, name, stop=None, watch=None, cancel=None, **kwargs):
        # the checkpoint's data reach a little past the first window
        watch({key: run[key][run["time"] <= spans[0][1] + 20e-12] for key in ("time", "ck")})
        if cancel.is_set():
            raise ngspice.Cancelled(f"{name}: cancelled", 3.0)
        return run

    monkeypatch.setattr(vco.ngspice, "run", simulate)
    if stopped:
        with pytest.raises(vco.CoarseStep) as caught:
            vco.run_band(points, "folder", "* corner", VDD, step)
        assert caught.value.fewest == int(1 / (frequency * step))
        assert caught.value.cpu_seconds == 3.0
    else:
        monkeypatch.setattr(vco, "write_window", lambda *args: None)
        results = vco.run_band(points, "folder", "* corner", VDD, step)
        assert results[0]["cycle_steps"] >= vco.CYCLE_STEPS


def test_a_band_stopped_for_too_few_steps_runs_again_finer(monkeypatch, capsys):
    coarse, fine = vco.STEPS
    table = [band(0, 4e9, 5e9), band(1, 12e9, 14e9), band(2, 5e9, 6e9)]
    runs = Bands({point: frequency for points in table for point, frequency in points})

    def stopping(points, folder, includes, vdd, step):
        if (points[0][0], step) == (1, coarse):
            runs.calls.append((1, coarse))
            raise vco.CoarseStep("vco_band01: too few steps", 47, 3.0)
        return runs(points, folder, includes, vdd, step)

    monkeypatch.setattr(vco, "run_band", stopping)
    results = vco.run_bands([[point for point, _ in points] for points in table], "folder", "", VDD, 1)
    assert [result["step"] for result in results] == [coarse, coarse, fine, fine, fine, fine]
    assert runs.calls == [(0, coarse), (1, coarse), (1, fine), (2, fine)]
    assert "band 1: 47 steps a period at a 1.5 ps step limit" in capsys.readouterr().err


def test_a_band_run_holds_one_band():
    with pytest.raises(ValueError):
        vco.run_band([(3, 0.5, 0.35), (4, 0.5, 0.35)], "folder", "", VDD, 1.5e-12)


class Bands:
    """Stands in for run_band: a point's period holds period / step steps."""

    def __init__(self, frequency, stalls=()):
        self.frequency = frequency
        self.stalls = set(stalls)
        self.calls = []
        self.lock = threading.Lock()

    def __call__(self, points, folder, includes, vdd, step):
        band = points[0][0]
        with self.lock:
            self.calls.append((band, step))
        if (band, step) in self.stalls:
            raise ngspice.SimulationError(f"vco_band{band:02d}: doAnalyses: TRAN:  Timestep too small")
        return [{"band": band, "coarse": point[1], "step": step, "cycle_steps": int(1 / (self.frequency[point] * step))}
                for point in points]


def band(number, low, high):
    return [((number, 0.5, 0.35), high), ((number, 0.2, 0.35), low)]


def simulate(monkeypatch, table, stalls=(), workers=1):
    runs = Bands({point: frequency for points in table for point, frequency in points}, stalls)
    monkeypatch.setattr(vco, "run_band", runs)
    bands = [[point for point, _ in points] for points in table]
    return vco.run_bands(bands, "folder", "", VDD, workers), runs


def test_each_band_takes_the_coarsest_step_that_holds(monkeypatch):
    coarse, fine = vco.STEPS
    assert 1 / (14e9 * coarse) < vco.CYCLE_STEPS <= 1 / (15e9 * fine)
    table = [band(0, 4e9, 5e9), band(1, 12e9, 14e9), band(2, 14e9, 15e9)]
    results, runs = simulate(monkeypatch, table)
    assert [result["step"] for result in results] == [coarse, coarse, fine, fine, fine, fine]

    # the band runs again one step finer, and the next band starts where this one ended
    assert runs.calls == [(0, coarse), (1, coarse), (1, fine), (2, fine)]


def test_a_band_started_beside_a_slower_one_checks_its_own_steps(monkeypatch):
    coarse, fine = vco.STEPS
    table = [band(0, 4e9, 5e9), band(1, 12e9, 14e9), band(2, 14e9, 15e9), band(3, 5e9, 6e9)]
    results, runs = simulate(monkeypatch, table, workers=2)
    assert [result["band"] for result in results] == [0, 0, 1, 1, 2, 2, 3, 3]
    assert [result["step"] for result in results] == [coarse, coarse, fine, fine, fine, fine, fine, fine]
    assert sorted(runs.calls).count((2, fine)) == 1


def test_a_stalled_run_repeats_its_band_one_step_finer(monkeypatch, capsys):
    coarse, fine = vco.STEPS
    table = [band(0, 4e9, 5e9), band(1, 4.5e9, 5.5e9), band(2, 5e9, 6e9)]
    results, runs = simulate(monkeypatch, table, stalls=[(1, coarse)])
    assert [result["step"] for result in results] == [coarse, coarse, fine, fine, fine, fine]
    assert runs.calls == [(0, coarse), (1, coarse), (1, fine), (2, fine)]
    printed = capsys.readouterr().err
    assert "band 1: a run stalled" in printed
    assert "timestep too small" not in printed.lower()


def test_a_band_too_fast_for_the_finest_step_fails(monkeypatch):
    with pytest.raises(ngspice.SimulationError):
        simulate(monkeypatch, [band(0, 20e9, 25e9)])


def test_a_stall_at_the_finest_step_fails(monkeypatch):
    stalls = [(0, step) for step in vco.STEPS]
    with pytest.raises(ngspice.SimulationError):
        simulate(monkeypatch, [band(0, 4e9, 5e9)], stalls)


def test_other_errors_are_not_retried(monkeypatch):
    calls = []

    def broken(points, *args, **kwargs):
        calls.append(points)
        raise ngspice.SimulationError("no such vector ck")

    monkeypatch.setattr(vco, "run_band", broken)
    with pytest.raises(ngspice.SimulationError):
        vco.run_bands([[(0, 0.5, 0.35)]], "folder", "", VDD)
    assert len(calls) == 1


def test_every_converter_drives_its_driver_into_a_lane_load():
    deck = oscillation.deck(8, 0.35, 0.35, 0.7, "* corner", "point")
    for phase in (0, 90, 180, 270):
        assert f"Xdrv{phase} vddload 0 p{phase} clk{phase} drv" in deck
        assert f"Clane{phase} clk{phase} 0 20f" in deck
    # the prescaler takes clk180 from its driver, as in weiqpll.sp
    assert "Xpre vddload 0 ck ckb clk180 vdiv odiv pre" in deck
