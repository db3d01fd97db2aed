import math

import numpy as np
import pytest

from bench import quad
from pllsim.measure import MeasureError

ROOT = quad.ROOT
VDD = 0.7
OUTPUT = 3.5e9
TIME = np.arange(0, 6e-9, 0.5e-12)
START = 1e-9


def analog_cells():
    cells = {}
    for name in ("bias", "vco", "div2", "c2c", "drv", "tspc_dff", *quad.SOURCES):
        cells.update(quad.read_subckts((ROOT / "analog" / f"{name}.sp").read_text()))
    return cells


def square(frequency, delay_deg=0.0, duty=0.5, edge=8e-12):
    period = 1 / frequency
    phase = np.mod(TIME - delay_deg / 360 * period, period)
    high = duty * period
    corners = [0, edge / 2, high - edge / 2, high + edge / 2, period - edge / 2, period]
    levels = [VDD / 2, VDD, VDD, 0, 0, VDD / 2]
    return np.interp(phase, corners, levels)


def run_data(delays=(0, 90, 180, 270), duties=(0.5,) * 4, ratio=1.0):
    data = {"time": TIME, "ck": 0.35 + 0.3 * np.sin(2 * np.pi * 2 * OUTPUT * TIME), "cpu_seconds": 1.0}
    data["ckb"] = 0.7 - data["ck"]
    for output, delay, duty in zip(quad.OUTPUTS, delays, duties):
        data[output] = square(OUTPUT * ratio, delay, duty)
    return data


# mismatch draws

def test_sigma_follows_the_area_formula():
    cells = analog_cells()
    # c2c input nmos: 64 fins of 21 nm
    expected = 1.2 / math.sqrt(64 * 0.0705 * 0.021) * 1e-3
    assert expected == pytest.approx(3.898e-3, rel=1e-3)
    values = []
    for seed in range(1500):
        mismatch = quad.Mismatch(cells, 1.2, np.random.default_rng(seed))
        mismatch.place("c2c", "xc2c0")
        draw = {entry["path"]: entry for entry in mismatch.draws}["xc2c0.nna"]
        assert draw["sigma"] == pytest.approx(expected, rel=1e-9)
        values.append(draw["delvtrand"])
    assert np.std(values) == pytest.approx(expected, rel=0.06)
    assert abs(np.mean(values)) < 0.1 * expected


def test_sigma_falls_with_length_and_fins():
    assert quad.sigma_volts(1.2, 1, 0.042) == pytest.approx(quad.sigma_volts(1.2, 1, 0.021) / math.sqrt(2))
    assert quad.sigma_volts(1.2, 16, 0.021) == pytest.approx(quad.sigma_volts(1.2, 4, 0.021) / 2)
    assert quad.device_size("N1 a b c d nmos_lvt nfin=12 l=42n".split()) == (12, pytest.approx(0.042))
    with pytest.raises(Exception):
        quad.device_size("N1 a b c d nmos_lvt nfin=12".split())


def test_every_instance_has_its_own_copy_and_draw():
    cells = analog_cells()
    mismatch, lines = quad.mismatched_blocks(cells, 1.2, 7)
    names = [line.split()[-1] for line in lines]
    assert len(names) == len(set(names))
    for cell in ("vco", "bias", "div2", "fbdiv", "pre"):
        assert any(name.startswith(cell + "_") for name in names)
    assert not any(name.split("_")[0] in quad.DROPPED for name in names)
    copies = [copy.splitlines()[0].split()[1] for copy in mismatch.copies]
    assert len(copies) == len(set(copies))

    draws = {entry["path"]: entry["delvtrand"] for entry in mismatch.draws}
    assert len(draws) == len(mismatch.draws)
    converters = [draws[f"xc2c{phase}.nna"] for phase in (0, 90, 180, 270)]
    drivers = [draws[f"xdrv{phase}.nnb"] for phase in (0, 90, 180, 270)]
    assert len(set(converters)) == 4 and len(set(drivers)) == 4
    flops = [path for path in draws if path.startswith("xfbdiv.xs1.")]
    assert flops and draws["xfbdiv.xs1.nn2"] != draws["xfbdiv.xs2.nn2"]
    # every transistor line of every copy carries its draw
    for copy in mismatch.copies:
        for line in copy.splitlines()[1:-1]:
            if line[0].lower() == "n":
                assert "delvtrand=" in line


def test_draws_repeat_by_seed_and_vanish_without_one():
    cells = analog_cells()
    first = quad.mismatched_blocks(cells, 1.2, 3)[0].draws
    again = quad.mismatched_blocks(cells, 1.2, 3)[0].draws
    other = quad.mismatched_blocks(cells, 1.2, 4)[0].draws
    nominal = quad.mismatched_blocks(cells, 1.2, None)[0].draws
    assert first == again
    assert [entry["delvtrand"] for entry in first] != [entry["delvtrand"] for entry in other]
    assert all(entry["delvtrand"] == 0.0 for entry in nominal)


def test_ramped_blocks_take_the_load_supply():
    lines = quad.mismatched_blocks(analog_cells(), 1.2, None)[1]
    for line in lines:
        words = line.split()
        ramped = words[-1].split("_")[0] in quad.RAMPED
        assert ("vddload" in words) == ramped
        assert ("vdd" in words) != ramped


# spacing and duty

def test_clean_quadrature():
    result = quad.measure_run(run_data(), VDD, START)
    assert result["frequency"] == pytest.approx(2 * OUTPUT, rel=1e-4)
    for first in quad.OUTPUTS:
        assert result["spacing"][first] == pytest.approx(0.0, abs=0.02)
        assert result["duty"][first] == pytest.approx(50.0, abs=0.02)


def test_late_phase_shows_in_both_pairs_with_opposite_sign():
    result = quad.measure_run(run_data(delays=(0, 92, 180, 270)), VDD, START)
    assert result["spacing"]["clk0"] == pytest.approx(2.0, abs=0.02)
    assert result["spacing"]["clk90"] == pytest.approx(-2.0, abs=0.02)
    assert result["spacing"]["clk180"] == pytest.approx(0.0, abs=0.02)
    assert result["spacing"]["clk270"] == pytest.approx(0.0, abs=0.02)


def test_swapped_pair_is_far_from_quadrature():
    result = quad.measure_run(run_data(delays=(0, 270, 180, 90)), VDD, START)
    assert all(abs(error) == pytest.approx(180.0, abs=0.02) for error in result["spacing"].values())
    worst = quad.worst_cases([dict(result, seed=0, ghz=7.0)])
    assert worst["spacing_err_deg"] == pytest.approx(180.0, abs=0.02)


def test_duty_of_each_output():
    result = quad.measure_run(run_data(duties=(0.5, 0.46, 0.5, 0.53)), VDD, START)
    assert result["duty"]["clk90"] == pytest.approx(46.0, abs=0.05)
    assert result["duty"]["clk270"] == pytest.approx(53.0, abs=0.05)


def test_spacing_error_wraps():
    assert quad.spacing_error(92.0) == pytest.approx(2.0)
    assert quad.spacing_error(88.0) == pytest.approx(-2.0)
    assert quad.spacing_error(270.0) == pytest.approx(180.0)
    assert quad.spacing_error(359.0) == pytest.approx(-91.0)


# worst cases

RUNS = [
    {"seed": 0, "ghz": 6.5, "spacing": {"clk0": 0.5, "clk90": -2.5, "clk180": 0.1, "clk270": 0.2},
     "duty": {"clk0": 49.0, "clk90": 50.0, "clk180": 51.5, "clk270": 50.2}},
    {"seed": 1, "ghz": 8.0, "spacing": {"clk0": 1.0, "clk90": 0.3, "clk180": 2.0, "clk270": -0.4},
     "duty": {"clk0": 48.1, "clk90": 50.0, "clk180": 50.5, "clk270": 52.4}},
]


@pytest.mark.parametrize("runs", [RUNS, RUNS[::-1]])
def test_worst_cases_in_either_order(runs):
    worst = quad.worst_cases(runs)
    assert worst["spacing_err_deg"] == pytest.approx(2.5)
    assert (worst["spacing_worst_seed"], worst["spacing_worst_pair_deg"], worst["spacing_worst_ghz"]) == (0, 90, 6.5)
    assert worst["duty_min_pct"] == pytest.approx(48.1)
    assert (worst["duty_min_seed"], worst["duty_min_output_deg"], worst["duty_min_ghz"]) == (1, 0, 8.0)
    assert worst["duty_max_pct"] == pytest.approx(52.4)
    assert (worst["duty_max_seed"], worst["duty_max_output_deg"], worst["duty_max_ghz"]) == (1, 270, 8.0)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        quad.worst_cases([])
    with pytest.raises(MeasureError):
        quad.worst_cases([dict(RUNS[0], spacing={"clk0": float("nan")})])


# failed runs

def test_missing_waveform_fails():
    data = run_data()
    del data["clk180"]
    with pytest.raises(MeasureError):
        quad.measure_run(data, VDD, START)


def test_flat_waveform_fails():
    data = run_data()
    data["clk270"] = np.full_like(TIME, VDD)
    with pytest.raises(MeasureError):
        quad.measure_run(data, VDD, START)


def test_garbled_waveform_fails():
    data = run_data()
    data["clk90"] = data["clk90"].copy()
    data["clk90"][4000] = np.nan
    with pytest.raises(MeasureError):
        quad.measure_run(data, VDD, START)


@pytest.mark.parametrize("ratio", [2.0, 0.5, 1.05])
def test_divider_not_dividing_fails(ratio):
    with pytest.raises(MeasureError, match="divide"):
        quad.measure_run(run_data(ratio=ratio), VDD, START)


def test_one_output_at_another_rate_fails():
    data = run_data()
    data["clk90"] = square(OUTPUT / 3, 90)
    with pytest.raises(MeasureError, match="clk90"):
        quad.measure_run(data, VDD, START)


def test_garbled_netlist_fails():
    with pytest.raises(Exception):
        quad.device_size("N1 a b c d nmos_lvt nfin=4 l=21q".split())
    with pytest.raises(Exception):
        quad.read_subckts("+ continued first\n.subckt x a\n.ends x\n")


# retuning under mismatch

POINT = {"band": 8, "coarse": 0.35, "curve": np.array([0.0, 4.4e9, 6.5e9]), "step": 1.065}


def fake_oscillator(scale):
    """A tuning map of 6.5% band steps and 4.4 GHz/V, scaled by mismatch; records each probe."""
    probes = []

    def probe(band, coarse):
        probes.append((band, coarse))
        return scale * 1.065 ** (band - 8) * (6.5e9 + 4.4e9 * (coarse - 0.35))
    return probe, probes


def test_retune_keeps_the_band_for_a_small_shift():
    probe, probes = fake_oscillator(0.97)
    band, coarse = quad.retune(POINT, 6.5e9, probe)
    assert band == 8 and len(probes) == 1
    assert probe(band, coarse) == pytest.approx(6.5e9, rel=1e-6)


@pytest.mark.parametrize("scale, band", [(0.86, 10), (1.15, 6)])
def test_retune_moves_the_band_the_right_way(scale, band):
    probe, probes = fake_oscillator(scale)
    found_band, coarse = quad.retune(POINT, 6.5e9, probe)
    assert found_band == band
    assert quad.COARSE_LIMITS[0] <= coarse <= quad.COARSE_LIMITS[1]
    assert probe(found_band, coarse) == pytest.approx(6.5e9, rel=0.01)


def test_retune_out_of_reach_fails():
    probe, _ = fake_oscillator(0.2)
    with pytest.raises(MeasureError):
        quad.retune(POINT, 6.5e9, probe)


def test_solve_stays_inside_the_coarse_range():
    assert quad.solve(POINT["curve"], 6.5e9) == pytest.approx(0.35)
    assert quad.solve(POINT["curve"], 6.5e9 + 4.4e9 * 0.1) == pytest.approx(0.45)
    assert quad.solve(POINT["curve"], 6.5e9 + 4.4e9 * 0.2) is None


# trim calibration on a seed's own path

class FakeDivider:
    """Divides at the codes of window, and otherwise runs fast below it and slow above it."""

    def __init__(self, codes):
        self.codes = set(codes)
        self.tried = []

    def run(self, ghz, trim, swing):
        self.tried.append(trim)
        divides = trim in self.codes
        fout = ghz * 1e9 / 2 * (1.0 if divides else (1.1 if not self.codes or trim < min(self.codes) else 0.9))
        return {"divides": divides, "fout": fout}

    def divides(self, ghz, trim, swing):
        return self.run(ghz, trim, swing)["divides"]


KNOWN = {"low": 4, "high": 10, "low_open": False, "high_open": False, "trim": 7}


@pytest.mark.parametrize("codes, trim", [(range(2, 7), 4), (range(5, 7), 5), (range(9, 14), 11)])
def test_calibration_takes_the_window_centre(codes, trim):
    found, window = quad.calibrate(FakeDivider(codes), 6.5, KNOWN)
    assert (window["low"], window["high"]) == (min(codes), max(codes))
    assert not window["low_open"] and not window["high_open"]
    assert found == trim


def test_calibration_from_a_lone_edge_takes_half_the_known_width():
    found, window = quad.calibrate(FakeDivider(range(0, 5)), 6.5, KNOWN)
    assert window == {"low": 0, "high": 4, "low_open": True, "high_open": False}
    assert found == 4 - 3
    found, window = quad.calibrate(FakeDivider(range(12, 16)), 6.5, KNOWN)
    assert window["high_open"] and not window["low_open"]
    assert found == 15


def test_lone_edge_without_a_known_width_takes_the_default():
    assert quad.pick({"low": 0, "high": 9, "low_open": True, "high_open": False}, None) == 9 - quad.TRIM_FULL_WIDTH // 2
    assert quad.pick({"low": 6, "high": 15, "low_open": False, "high_open": True}, None) == 12
    assert quad.pick({"low": 10, "high": 15, "low_open": False, "high_open": True}, None) == 15


def test_no_dividing_code_gives_none():
    divider = FakeDivider([])
    assert quad.calibrate(divider, 6.5, KNOWN) == (None, None)
    assert len(set(divider.tried)) <= 8


def test_seed_divider_runs_each_code_once():
    calls = []
    divider = quad.SeedDivider(lambda trim: calls.append(trim) or {"divides": trim == 3, "fout": 1.0})
    assert divider.divides(6.5, 3, None) and not divider.divides(6.5, 4, None)
    assert divider.divides(6.5, 3, None)
    assert calls == [3, 4]


def test_judge_tells_division_and_steers():
    verdict = quad.judge(run_data(), VDD, START)
    assert verdict["divides"] and verdict["result"]["spacing"]["clk0"] == pytest.approx(0, abs=0.5)
    fast = quad.judge(run_data(ratio=1.2), VDD, START)
    slow = quad.judge(run_data(ratio=0.8), VDD, START)
    assert not fast["divides"] and not slow["divides"]
    assert fast["fout"] == pytest.approx(1.2 * OUTPUT, rel=0.01)
    assert slow["fout"] == pytest.approx(0.8 * OUTPUT, rel=0.01)


def test_judge_of_a_missing_waveform_fails():
    data = run_data()
    del data["clk90"]
    with pytest.raises(MeasureError):
        quad.judge(data, VDD, START)


# settled-state start

def write_raw(path, names, rows, kinds=None):
    kinds = kinds or ["time", *(["voltage"] * (len(names) - 1))]
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes())


def test_state_is_the_last_point_of_the_nodes(tmp_path):
    names = ["time", "v(ck)", "v(xosc.p0)", "v(n.xosc.n1#di)", "vsupply#branch"]
    write_raw(tmp_path / "run.raw", names, [[0, 0.1, 0.2, 0.3, 1e-3], [1e-12, 0.6, 0.5, 0.4, 2e-3]],
              ["time", "voltage", "voltage", "voltage", "current"])
    assert quad.read_state(tmp_path / "run.raw") == {"ck": 0.6, "xosc.p0": 0.5}


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(ck)"], [[0, 0.1], [1e-12, 0.6]])
    path.write_bytes(path.read_bytes()[:-4])
    with pytest.raises(quad.ngspice.SimulationError):
        quad.read_state(path)
    path.write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(quad.ngspice.SimulationError):
        quad.read_state(path)


def test_initial_conditions_leave_the_held_nets_to_their_sources():
    state = {"ck": 0.61, "xosc.p0": 0.2, "coarse": 0.33, "coarsesrc": 0.33, "band2": 0.7, "vdd": 0.7, "fine": 0.3,
             "trim0src": 0.0, "xdiv.s2p": 0.45}
    text = " ".join(quad.initial_conditions(state, 0.41))
    assert "v(ck)=0.61" in text and "v(xosc.p0)=0.2" in text and "v(xdiv.s2p)=0.45" in text
    assert "v(coarse)=0.41" in text and f"v(fine)={quad.VMID:g}" in text
    for held in ("coarsesrc", "band2", "vdd", "trim0src"):
        assert f"v({held})" not in text
