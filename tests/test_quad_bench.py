import math
import re

import numpy as np
import pytest

from bench import quad
from pllsim import division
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
    # a converter with a 64-fin input nmos of 21 nm, apart from the product's own sizes
    cells = quad.read_subckts(".subckt c2c vdd vss inp inn out\n"
                              "Nna bp ap vss vss nmos_lvt nfin=64 l=21n\n"
                              "Npa bp ap vdd vdd pmos_lvt nfin=80 l=21n\n"
                              ".ends c2c\n")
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
    path = quad.Path(analog_cells(), 1.2, 7)
    names = [name for _, name in path.placed]
    assert len(names) == len(set(names))
    for cell in ("vco", "bias", "div2", "c2c", "drv", "fbdiv", "pre", "phase_load"):
        assert any(name.startswith(cell + "_") for name in names)
    assert not any(name.split("_")[0] in quad.DROPPED for name in names)

    draws = {entry["path"]: entry["delvtrand"] for entry in path.mismatch.draws}
    assert len(draws) == len(path.mismatch.draws)
    converters = [draws[f"xc2c{phase}.nna"] for phase in (0, 90, 180, 270)]
    drivers = [draws[f"xdrv{phase}.nnb"] for phase in (0, 90, 180, 270)]
    assert len(set(converters)) == 4 and len(set(drivers)) == 4
    # every transistor line of every copy carries its draw
    for copy in path.mismatch.copies.values():
        for line in copy["body"]:
            if line[0].lower() == "n":
                assert "delvtrand=" in line


def test_draws_repeat_by_seed_and_vanish_without_one():
    cells = analog_cells()
    first = quad.Path(cells, 1.2, 3).mismatch.draws
    again = quad.Path(cells, 1.2, 3).mismatch.draws
    other = quad.Path(cells, 1.2, 4).mismatch.draws
    nominal = quad.Path(cells, 1.2, None).mismatch.draws
    assert first == again
    assert [entry["delvtrand"] for entry in first] != [entry["delvtrand"] for entry in other]
    assert all(entry["delvtrand"] == 0.0 for entry in nominal)


def test_blocks_left_out_keep_zero_and_the_others_keep_their_draws():
    cells = analog_cells()
    every = quad.Path(cells, 1.2, 5).mismatch.draws
    some = quad.Path(cells, 1.2, 5, quad.parse_blocks("bias, div2")).mismatch.draws
    assert [entry["path"] for entry in every] == [entry["path"] for entry in some]
    for full, part in zip(every, some):
        if part["block"] in ("bias", "div2"):
            assert part["delvtrand"] == full["delvtrand"] != 0.0
        else:
            assert part["delvtrand"] == 0.0
    blocks = {entry["block"] for entry in every}
    assert blocks == set(quad.BLOCKS)
    assert {entry["block"] for entry in every if entry["path"].startswith("xfbdiv.")} == {"load"}


def test_block_names_are_checked():
    assert quad.parse_blocks(None) == set(quad.BLOCKS)
    assert quad.parse_blocks("") == set(quad.BLOCKS)
    assert quad.parse_blocks("C2C,drv") == {"c2c", "drv"}
    with pytest.raises(MeasureError):
        quad.parse_blocks("bias,divider")


def test_input_stages_keep_only_the_devices_on_a_phase():
    path = quad.Path(analog_cells(), 1.2, 2)
    copies, lines = path.replay()
    instances = {line.split()[0].lower(): line.split() for line in lines}
    assert instances["xfbdiv"][1:-1] == ["vdd", "vss", "clk0"]
    assert instances["xpre"][1:-1] == ["vdd", "vss", "ck", "ckb", "clk180"]
    stage = path.mismatch.copies[instances["xfbdiv"][-1]]["body"]
    assert sorted(line.split()[0] for line in stage if line[0] in "Nn") == ["NNC", "NPC"]
    assert any(line.startswith("Cw_clkb") for line in stage)
    stage = path.mismatch.copies[instances["xpre"][-1]]["body"]
    assert sorted(line.split()[0] for line in stage if line[0] in "Nn") == ["NNH", "NNI", "NNJ", "NPH", "NPI", "NPJ"]
    assert {"xbias", "xdiv", "xc2c0", "xdrv270", "xload90b"} <= set(instances)
    assert "xosc" not in instances

    copies, lines = path.recording()
    instances = {line.split()[0].lower(): line.split() for line in lines}
    assert set(instances) == {"xbias", "xosc", "xdiv", "xpre"}
    assert instances["xpre"][1:-1] == ["vdd", "vss", "ck", "ckb"]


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
    assert (worst["spacing_worst_seed"], worst["spacing_worst_pair"], worst["spacing_worst_ghz"]) == (0, 90, 6.5)
    assert worst["duty_min_pct"] == pytest.approx(48.1)
    assert (worst["duty_min_seed"], worst["duty_min_output"], worst["duty_min_ghz"]) == (1, 0, 8.0)
    assert worst["duty_max_pct"] == pytest.approx(52.4)
    assert (worst["duty_max_seed"], worst["duty_max_output"], worst["duty_max_ghz"]) == (1, 270, 8.0)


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



def test_swapped_outputs_are_caught():
    data = run_data()
    data["clk90"], data["clk270"] = data["clk270"], data["clk90"]
    result = quad.measure_run(data, VDD, START)
    assert abs(result["spacing"]["clk0"]) == pytest.approx(180.0, abs=0.05)


# the replayed clock

WAVE_TIME = np.arange(quad.SAMPLES) / quad.SAMPLES
WAVE = {
    "ck": 0.35 + 0.28 * np.sin(2 * np.pi * WAVE_TIME) + 0.03 * np.sin(6 * np.pi * WAVE_TIME + 0.4),
    "i_ck": 1e-4 * np.cos(2 * np.pi * WAVE_TIME),
}
WAVE["ckb"] = 0.7 - WAVE["ck"]
WAVE["i_ckb"] = -WAVE["i_ck"]


def sine_value(lines, net, time):
    total = 0.0
    for line in lines:
        words = line.split()
        if not re.fullmatch(rf"v{net}\d+", words[0].lower()):
            continue
        offset, amplitude, frequency, delay, damping, phase = (float(word) for word in
                                                               " ".join(words[3:])[4:-1].split())
        assert delay == 0 and damping == 0
        total += offset + amplitude * np.sin(2 * np.pi * frequency * time + np.radians(phase))
    return total


def test_harmonic_source_repeats_the_recorded_period_at_the_target():
    frequency = 7.3e9
    lines = quad.harmonic_sources(WAVE, frequency, 1.0)
    assert len(lines) == 2 * quad.HARMONICS
    times = np.arange(quad.SAMPLES) / quad.SAMPLES / frequency
    expected = WAVE["ck"] + quad.SOURCE_OHMS * WAVE["i_ck"]
    values = np.array([sine_value(lines, "ck", time) for time in times])
    assert values == pytest.approx(expected, abs=1e-5)
    # exactly periodic, so continuous at the wrap
    later = np.array([sine_value(lines, "ck", time + 5 / frequency) for time in times])
    assert later == pytest.approx(values, abs=1e-9)
    orders = sorted(float(line.split()[5]) / frequency for line in lines if line.lower().startswith("vck") and
                    not line.lower().startswith("vckb"))
    assert orders == pytest.approx(list(range(1, quad.HARMONICS + 1)), abs=1e-9)
    # the sources form one series chain from cksrc to ground
    chain = [line.split()[1:3] for line in lines if line.lower().startswith("vck") and not line.lower().startswith("vckb")]
    assert chain[0][0] == "cksrc" and chain[-1][1] == "0"
    assert all(first[1] == second[0] for first, second in zip(chain, chain[1:]))


def test_source_resistance_scales_the_load_current():
    lines = quad.harmonic_sources(WAVE, 7.0e9, 1.15)
    value = sine_value(lines, "ck", 0.0)
    assert value == pytest.approx(WAVE["ck"][0] + quad.SOURCE_OHMS * 1.15 * WAVE["i_ck"][0], abs=1e-5)


def recording(frequency=6.6e9, stop=3e-9, step=1e-12):
    time = np.arange(0, stop, step)
    ck = 0.35 + 0.3 * np.sin(2 * np.pi * frequency * time)
    return {"time": time, "ck": ck, "ckb": 0.7 - ck, "i(vprobeck)": 1e-4 * np.cos(2 * np.pi * frequency * time),
            "i(vprobeckb)": -1e-4 * np.cos(2 * np.pi * frequency * time)}


def test_recorded_period_and_frequency():
    wave = quad.record_wave(recording())
    assert wave["frequency"] == pytest.approx(6.6e9, rel=1e-5)
    assert wave["period"] == pytest.approx(1 / 6.6e9, rel=1e-4)
    # the period starts at a rising crossing of ck - ckb
    assert wave["ck"][0] == pytest.approx(0.35, abs=2e-3)
    assert wave["ck"][quad.SAMPLES // 4] == pytest.approx(0.65, abs=2e-3)


def test_replay_error_of_an_exact_replay_is_small_and_a_wrong_one_shows():
    wave = quad.record_wave(recording())
    ghz = 8.0
    time = np.arange(0, 2e-9, 0.25e-12)
    ck = 0.35 + 0.3 * np.sin(2 * np.pi * ghz * 1e9 * time)
    data = {"time": time, "ck": ck, "ckb": 0.7 - ck}
    assert quad.replay_error(data, wave, ghz) < 2e-3
    assert quad.replay_skew(data, wave, ghz, VDD / 2) < 20e-15
    # ckb 0.5 ps late against ck shows as a skew, and a smaller swing as an error
    late = 0.7 - (0.35 + 0.3 * np.sin(2 * np.pi * ghz * 1e9 * (time - 0.5e-12)))
    assert quad.replay_skew(dict(data, ckb=late), wave, ghz, VDD / 2) == pytest.approx(0.25e-12, rel=0.05)
    assert quad.replay_skew(dict(data, ck=0.35 + 0.3 * np.sin(2 * np.pi * ghz * 1e9 * (time - 0.5e-12))), wave, ghz,
                            VDD / 2) == pytest.approx(0.25e-12, rel=0.05)
    data["ckb"] = 0.7 - 0.35 - 0.2 * np.sin(2 * np.pi * ghz * 1e9 * time)
    assert quad.replay_error(data, wave, ghz) > 0.05


def test_replay_skew_of_a_flat_node_fails():
    wave = quad.record_wave(recording())
    time = np.arange(0, 2e-9, 0.25e-12)
    data = {"time": time, "ck": np.full_like(time, 0.6), "ckb": np.full_like(time, 0.1)}
    with pytest.raises(MeasureError):
        quad.replay_skew(data, wave, 8.0, VDD / 2)


def boundary_wave(offset):
    """A recorded period whose ckb falls through half the supply offset after the period's start, wrapped,
    as when ck and ckb cross at exactly half the supply."""
    share = np.linspace(0.0, 1.0, 401)
    ck = 0.35 + 0.3 * np.sin(2 * np.pi * (share - offset))
    return {"share": share, "raw_ck": ck, "raw_ckb": 0.7 - ck}


@pytest.mark.parametrize("offset", [-1e-4, 1e-4, 0.0, 0.3])
def test_recorded_crossings_wrap_round_the_period(offset):
    wave = boundary_wave(offset)
    for net, edge, at in (("ck", "rise", offset), ("ck", "fall", offset + 0.5), ("ckb", "fall", offset),
                          ("ckb", "rise", offset + 0.5)):
        found = quad.recorded_crossings(wave, net, VDD / 2, edge, 1.0)
        assert found.size == 1
        assert found[0] == pytest.approx(np.mod(at, 1.0), abs=1e-6) or found[0] == pytest.approx(1.0, abs=1e-6)


def test_a_crossing_at_the_period_ends_is_found_once():
    # ckb already below half the supply at the start of the samples and still above it at their end
    for offset, end in ((-1e-4, -1), (1e-4, 0)):
        wave = boundary_wave(offset)
        wave["raw_ckb"][end] = 0.3501 if end else 0.3499
        assert quad.measure.crossings(wave["share"], wave["raw_ckb"], VDD / 2, "fall").size == 0
        found = quad.recorded_crossings(wave, "ckb", VDD / 2, "fall", 1.0)
        assert found.size == 1
        assert min(found[0], 1 - found[0]) < 1e-3


def test_replay_of_a_boundary_recording_passes_and_a_wrong_one_fails():
    ghz = 6.5
    period = 1 / (ghz * 1e9)
    wave = boundary_wave(-1e-4)
    wave["raw_ckb"][-1] = 0.3501
    time = np.arange(0, 2e-9, 0.25e-12)
    ck = 0.35 + 0.3 * np.sin(2 * np.pi * (time / period + 1e-4))
    data = {"time": time, "ck": ck, "ckb": 0.7 - ck}
    assert quad.replay_skew(data, wave, ghz, VDD / 2) < 20e-15
    # a replayed ckb that never falls through half the supply
    with pytest.raises(MeasureError, match="ckb has 0 "):
        quad.replay_skew(dict(data, ckb=np.full_like(time, 0.6)), wave, ghz, VDD / 2)
    # a recording that never crosses
    flat = dict(wave, raw_ckb=np.full_like(wave["share"], 0.6))
    with pytest.raises(MeasureError, match="0 in the recording"):
        quad.replay_skew(data, flat, ghz, VDD / 2)


def test_recording_without_load_current_fails():
    data = recording()
    del data["i(vprobeckb)"]
    with pytest.raises(MeasureError):
        quad.record_wave(data)


def test_recording_without_clock_fails():
    data = recording()
    data["ck"] = np.full_like(data["time"], 0.35)
    data["ckb"] = np.full_like(data["time"], 0.35)
    with pytest.raises(MeasureError):
        quad.record_wave(data)


# retuning under mismatch

POINT = {"band": 8, "coarse": 0.35, "curve": np.array([0.0, 4.4e9, 6.5e9]), "step": 1.065}


def fake_oscillator(scale, curvature=0.0):
    """A tuning map of 6.5% band steps and 4.4 GHz/V, scaled by mismatch; records each run."""
    probes = []

    def probe(band, coarse, full):
        probes.append((band, coarse, full))
        offset = coarse - 0.35
        return {"frequency": scale * 1.065 ** (band - 8) * (6.5e9 + 4.4e9 * offset + curvature * offset ** 2)}
    return probe, probes


def test_retune_keeps_the_band_for_a_small_shift():
    probe, probes = fake_oscillator(0.97)
    band, coarse, result = quad.retune(POINT, 6.5e9, probe)
    assert band == 8 and len(probes) == 2 and all(full for _, _, full in probes)
    assert result["frequency"] == pytest.approx(6.5e9, rel=quad.CLOCK_TOLERANCE)


def test_retune_ends_on_a_recording_only():
    probe, probes = fake_oscillator(1.0)
    band, coarse, result = quad.retune(POINT, 6.5e9, probe, first_full=False)
    assert [full for _, _, full in probes] == [False, True]
    assert probes[0][:2] == probes[1][:2] == (8, 0.35)
    probe, probes = fake_oscillator(0.95)
    quad.retune(POINT, 6.5e9, probe, first_full=False)
    assert [full for _, _, full in probes] == [False, True]


def test_retune_takes_the_slope_when_the_shape_differs():
    probe, probes = fake_oscillator(0.9, curvature=-4e10)
    band, coarse, result = quad.retune(POINT, 6.5e9, probe)
    assert len(probes) >= 3
    assert quad.on_target(result["frequency"], 6.5e9)
    assert result["frequency"] == pytest.approx(6.5e9, rel=1e-3)


@pytest.mark.parametrize("scale, band", [(0.86, 10), (1.15, 6)])
def test_retune_moves_the_band_the_right_way(scale, band):
    probe, probes = fake_oscillator(scale)
    found_band, coarse, result = quad.retune(POINT, 6.5e9, probe)
    assert found_band == band
    assert quad.COARSE_LIMITS[0] <= coarse <= quad.COARSE_LIMITS[1]
    assert quad.on_target(result["frequency"], 6.5e9)


@pytest.mark.parametrize("scale, band", [(0.97, 8), (0.86, 10), (1.15, 6)])
def test_retune_from_a_known_scale_starts_on_a_recording(scale, band):
    probe, probes = fake_oscillator(scale)
    found_band, coarse, result = quad.retune(POINT, 6.5e9, probe, first_full=False, scale=scale)
    assert all(full for _, _, full in probes)
    # a band move lands at vmid, so one more run solves the new band
    assert len(probes) == (1 if band == 8 else 2)
    assert found_band == band
    assert quad.on_target(result["frequency"], 6.5e9)


def test_retune_from_a_wrong_scale_still_reaches_the_target():
    for known, actual in ((0.95, 0.90), (0.90, 0.95)):
        probe, probes = fake_oscillator(actual)
        band, coarse, result = quad.retune(POINT, 6.5e9, probe, scale=known)
        assert quad.on_target(result["frequency"], 6.5e9)
        assert len(probes) >= 2


@pytest.mark.parametrize("scale, band, limit", [(0.2, 15, 0.5), (5.0, 0, 0.2)])
def test_retune_out_of_reach_stops_at_the_end_of_the_range(scale, band, limit):
    probe, probes = fake_oscillator(scale)
    with pytest.raises(quad.OutOfReach, match=f"band {band} at coarse {limit:g} V"):
        quad.retune(POINT, 6.5e9, probe)
    assert probes[-1][:2] == (band, limit)
    assert len(probes) <= quad.RETUNE_RUNS


def test_retune_that_never_settles_fails_after_its_runs():
    def probe(band, coarse, full):
        probes.append((band, coarse))
        return {"frequency": 6.5e9 * (1.02 if len(probes) % 2 else 0.98)}
    probes = []
    with pytest.raises(MeasureError, match="not within"):
        quad.retune(POINT, 6.5e9, probe)
    assert len(probes) == quad.RETUNE_RUNS


# the top band with a seed whose coarse gain is above the nominal curve's, so the scaled curve puts the
# target beyond 0.5 V although the seed reaches it near 0.45 V
TOP = dict(POINT, band=15)


def steep_oscillator(scale, gain):
    probes = []

    def probe(band, coarse, full):
        probes.append((band, coarse, full))
        return {"frequency": scale * 1.065 ** (band - 15) * (6.5e9 + gain * (coarse - 0.35))}
    return probe, probes


@pytest.mark.parametrize("known", [None, 0.9])
def test_retune_tries_the_coarse_limit_in_the_top_band(known):
    assert quad.solve(TOP["curve"], 6.5e9 / 0.9) is None
    probe, probes = steep_oscillator(0.9, 7.0e9)
    band, coarse, result = quad.retune(TOP, 6.5e9, probe, scale=known)
    assert band == 15 and quad.on_target(result["frequency"], 6.5e9)
    assert coarse == pytest.approx(0.35 + (6.5e9 / 0.9 - 6.5e9) / 7.0e9, abs=0.01)
    assert (15, 0.5) in [run[:2] for run in probes]
    # no run repeats another
    assert len({run[:2] for run in probes}) == len(probes)


def test_retune_tries_the_coarse_limit_in_the_bottom_band():
    bottom = dict(POINT, band=0)
    probes = []

    def probe(band, coarse, full):
        probes.append((band, coarse))
        return {"frequency": 1.12 * 1.065 ** band * (6.5e9 + 7.0e9 * (coarse - 0.35))}
    band, coarse, result = quad.retune(bottom, 6.5e9, probe)
    assert band == 0 and quad.on_target(result["frequency"], 6.5e9)
    assert (0, 0.2) in probes


def test_retune_bisects_when_the_slope_overshoots():
    # the secant on the last two runs below the target would leave the bracket of the runs around it
    history = [(15, 0.30, 6.0e9), (15, 0.50, 7.0e9), (15, 0.40, 6.2e9)]
    assert quad.bracket(history, 15, 6.5e9) == (0.40, 0.50)
    assert quad.bracket(history, 14, 6.5e9) == (None, None)
    assert quad.bracket(history[:1], 15, 6.5e9) == (0.30, None)

    def probe(band, coarse, full):
        probes.append(coarse)
        # flat near the bottom of the range and steep near the top
        return {"frequency": 6.0e9 + 0.9e9 * ((coarse - 0.2) / 0.3) ** 3}
    probes = []
    band, coarse, result = quad.retune(TOP, 6.5e9, probe, runs=12)
    assert quad.on_target(result["frequency"], 6.5e9)
    assert all(0.2 <= level <= 0.5 for level in probes)


def test_clock_check_is_tight():
    assert quad.on_target(6.5e9 * 1.0049, 6.5e9) and quad.on_target(6.5e9 * 0.9951, 6.5e9)
    assert not quad.on_target(6.5e9 * 1.0051, 6.5e9) and not quad.on_target(6.5e9 * 0.9949, 6.5e9)
    assert not quad.on_target(3.25e9, 6.5e9)


def test_solve_stays_inside_the_coarse_range():
    assert quad.solve(POINT["curve"], 6.5e9) == pytest.approx(0.35)
    assert quad.solve(POINT["curve"], 6.5e9 + 4.4e9 * 0.1) == pytest.approx(0.45)
    assert quad.solve(POINT["curve"], 6.5e9 + 4.4e9 * 0.2) is None


# the nominal trim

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


@pytest.mark.parametrize("codes, window", [
    (range(0, 14), {"low": 0, "high": 13, "low_open": True, "high_open": False}),
    (range(2, 9), {"low": 2, "high": 8, "low_open": False, "high_open": False}),
    (range(9, 16), {"low": 9, "high": 15, "low_open": False, "high_open": True}),
])
def test_window_search_finds_both_edges(codes, window):
    divider = FakeDivider(codes)
    assert quad.search_window(divider, 6.5) == window
    assert len(set(divider.tried)) <= 10


def test_window_search_without_a_dividing_code_gives_none():
    assert quad.search_window(FakeDivider([]), 6.5) is None


def test_division_pick_follows_the_calibration_rule():
    assert division.pick({"low": 2, "high": 9, "low_open": False, "high_open": False}, None) == 5
    assert division.pick({"low": 0, "high": 13, "low_open": True, "high_open": False}, None) == 13 - 6
    assert division.pick({"low": 0, "high": 13, "low_open": True, "high_open": False}, 8) == 9
    assert division.pick({"low": 0, "high": 4, "low_open": True, "high_open": False}, None) == 0
    assert division.pick({"low": 6, "high": 15, "low_open": False, "high_open": True}, None) == 12
    assert division.pick({"low": 0, "high": 15, "low_open": True, "high_open": True}, None) == 15 - 6
    assert division.pick({"low": 0, "high": 15, "low_open": True, "high_open": True}, 8) == 11
    assert division.pick(None, None) is None


def test_full_width_takes_a_closed_window_only():
    open_low = {"low": 0, "high": 13, "low_open": True, "high_open": False}
    closed = {"low": 3, "high": 11, "low_open": False, "high_open": False}
    assert quad.full_width({6.5: open_low, 7.25: None, 8.0: open_low}, 6.5) is None
    assert quad.full_width({6.5: open_low, 8.0: closed}, 6.5) == 8
    assert quad.full_width({6.5: closed, 8.0: open_low}, 8.0) == 8


@pytest.mark.parametrize("order", [(6.5, 7.25, 8.0), (8.0, 7.25, 6.5)])
def test_full_width_takes_the_nearest_closed_window(order):
    found = {6.5: {"low": 2, "high": 12, "low_open": False, "high_open": False},
             7.25: {"low": 0, "high": 9, "low_open": True, "high_open": False},
             8.0: {"low": 4, "high": 10, "low_open": False, "high_open": False}}
    windows = {ghz: found[ghz] for ghz in order}
    assert quad.full_width(windows, 6.5) == 10
    assert quad.full_width(windows, 8.0) == 6
    # 7.25 GHz lies as far from either, so the lower frequency's width is taken
    assert quad.full_width(windows, 7.25) == 10


# operating point of the replay

def test_level_is_read_from_the_printout(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(i) = 5.1723e-01\nv(ib) = 5.1700e-01\n")
    assert quad.read_level(path) == pytest.approx((0.51723, 0.517))
    assert quad.kick((0.51723, 0.517)).startswith(".ic v(i)=0.519")
    assert quad.kick((0.52, 0.51)) == ""


@pytest.mark.parametrize("text", ["", "v(i) = 5.1e-01\n", "v(i) = nan\nv(ib) = 0.5\n", "v(i) = 0.5x\nv(ib) = 0.5\n"])
def test_garbled_level_fails(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(quad.ngspice.SimulationError):
        quad.read_level(path)


def test_missing_level_fails(tmp_path):
    with pytest.raises(quad.ngspice.SimulationError):
        quad.read_level(tmp_path / "none.txt")


# shared runs

def test_a_shared_run_is_made_once_for_every_caller(tmp_path):
    runs = quad.Runs(tmp_path, VDD, 1.0)
    calls = []

    def make():
        calls.append(1)
        return {"frequency": 6.5e9}

    with quad.concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        found = list(pool.map(lambda _: runs.once(("band", 8), make)["frequency"], range(8)))
    assert found == [6.5e9] * 8
    assert len(calls) == 1
    assert runs.once(("band", 9), lambda: {"frequency": 7.0e9})["frequency"] == 7.0e9


def test_a_failed_shared_run_fails_every_caller(tmp_path):
    runs = quad.Runs(tmp_path, VDD, 1.0)

    def broken():
        raise quad.ngspice.SimulationError("timestep too small")

    for _ in range(2):
        with pytest.raises(quad.ngspice.SimulationError):
            runs.once(("band", 3), broken)


# processors, seeds and frequencies

@pytest.mark.parametrize("cpus, expected", [(1, 1), (2, 2), (4, 4), (8, 4)])
def test_workers_are_capped_at_the_usable_processors(monkeypatch, cpus, expected):
    monkeypatch.setattr(quad.os, "sched_getaffinity", lambda pid: set(range(cpus)))
    assert quad.workers() == expected


def test_seeds_and_frequencies_of_a_partial_run():
    assert quad.parse_seeds(None, 20) == list(range(20))
    assert quad.parse_seeds(" ", 20) == list(range(20))
    assert quad.parse_seeds("12, 9,12", 20) == [9, 12]
    assert quad.parse_seeds("20-39", 20) == list(range(20, 40))
    assert quad.parse_seeds("3, 25 - 27,1", 20) == [1, 3, 25, 26, 27]
    assert quad.parse_frequencies("") == [6.5, 7.25, 8.0]
    assert quad.parse_frequencies("8.0,6.5") == [6.5, 8.0]
    assert quad.parse_frequencies("8") == [8.0]
    assert quad.parse_frequencies("7.25") == [7.25]


@pytest.mark.parametrize("text", ["twelve", "-1", "3;4", ",", "39-20", "20-", "2-b"])
def test_garbled_seeds_fail(text):
    with pytest.raises(MeasureError):
        quad.parse_seeds(text, 20)


@pytest.mark.parametrize("text", ["7.0", "fast", "6.5;8.0"])
def test_garbled_frequencies_fail(text):
    with pytest.raises(MeasureError):
        quad.parse_frequencies(text)


# start from the settled bias cell

BIAS_PRINTOUT = """vbn = 3.7791658793e-01
vbp = 2.5266099181e-01
vmid = 3.3352183078e-01
vtail = 4.1929932457e-01
ipump = 4.2425515309e-01
xbias.cn = 3.7791657897e-01
xbias.cp = 2.4535158508e-01
n.xbias.n1#di = 1.4692126814e-08
ck = 3.3e-01
"""


def test_bias_levels_are_read_from_the_printout():
    levels = quad.read_bias_levels(BIAS_PRINTOUT)
    assert levels["vbn"] == pytest.approx(0.37791658793)
    assert levels["xbias.cp"] == pytest.approx(0.24535158508)
    # internal device nodes and nodes outside the bias cell are left out
    assert set(levels) == {"vbn", "vbp", "vmid", "vtail", "ipump", "xbias.cn", "xbias.cp"}


@pytest.mark.parametrize("text", ["", BIAS_PRINTOUT.replace("vtail", "vtal"), BIAS_PRINTOUT.replace("3.7791658793e-01", "nan"),
                                  "\n".join(line for line in BIAS_PRINTOUT.splitlines() if "xbias" not in line)])
def test_garbled_bias_printout_fails(text):
    with pytest.raises(quad.ngspice.SimulationError):
        quad.read_bias_levels(text)


def bias_run(drift_node=None, drift=0.0):
    time = np.linspace(0, quad.BIAS_SETTLE, 4001)
    data = {"time": time}
    for node, level in quad.read_bias_levels(BIAS_PRINTOUT).items():
        data[node] = level + 0.05 * np.exp(-time / 1e-9)
        if node == drift_node:
            data[node] = data[node] + drift * time / quad.BIAS_SETTLE
    return data


def test_settled_bias_levels_are_the_last_ones():
    levels = quad.read_bias_levels(BIAS_PRINTOUT)
    found = quad.settled_levels(bias_run(), levels)
    assert found["vbn"] == pytest.approx(levels["vbn"], abs=1e-6)
    # the pump servo may still move, since the phases never see it
    assert quad.settled_levels(bias_run("ipump", 0.02), levels)["ipump"] == pytest.approx(levels["ipump"] + 0.02, abs=1e-6)


@pytest.mark.parametrize("node", ["vbn", "vtail", "xbias.cn"])
def test_a_bias_cell_still_moving_fails(node):
    levels = quad.read_bias_levels(BIAS_PRINTOUT)
    with pytest.raises(quad.ngspice.SimulationError, match=node.replace(".", r"\.")):
        quad.settled_levels(bias_run(node, 0.02), levels)
    data = bias_run()
    del data[node]
    with pytest.raises(quad.ngspice.SimulationError, match="holds no"):
        quad.settled_levels(data, levels)


def test_bias_start_holds_the_levels_and_turns_the_operating_point_into_a_transient():
    start = quad.bias_start({"vbn": 0.31888, "xbias.cn": 0.29348})
    assert start == ".ic v(vbn)=0.318880 v(xbias.cn)=0.293480"
    deck = "* deck\nXbias vdd vss en vbn bias\n.options method=trap\n" + quad.operating_point("x_op") + "\n.end\n"
    held = quad.from_bias(deck, start)
    assert held.index(start) < held.index(".options method=trap")
    assert "\nop\n" not in held and "tran 1p 1p\nprint v(i)[0] v(ib)[0] > x_op.op" in held
    transient = "* deck\n.options method=trap\n.control\ntran 2p 3e-09 0 2p\n.endc\n.end\n"
    assert quad.from_bias(transient, start).count("tran 2p 3e-09 0 2p") == 1
    with pytest.raises(quad.ngspice.SimulationError):
        quad.from_bias("* deck\n.end\n", start)


def test_level_of_a_transient_start_is_read(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(i)[0] = 5.1723e-01\nv(ib)[0] = 5.1700e-01\n")
    assert quad.read_level(path) == pytest.approx((0.51723, 0.517))


# reruns

def fake_runs(monkeypatch, errors):
    """ngspice.run replaced by one that raises the listed errors in turn, then succeeds; records each deck."""
    decks = []

    def run(text, folder, name, stop=None):
        decks.append(text)
        if len(decks) <= len(errors):
            raise quad.ngspice.SimulationError(errors[len(decks) - 1])
        return {"cpu_seconds": 1.0}
    monkeypatch.setattr(quad.ngspice, "run", run)
    return decks


def deck_maker(hinted):
    return lambda hint: ("hinted\n" if hint and hinted else "") + "tran 2p 3e-09 0 2p\n"


OP_FAILED = "Error: Transient op failed, timestep too small"


def test_a_deck_without_a_hint_is_not_run_twice_on_a_failed_operating_point(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [OP_FAILED])
    with pytest.raises(quad.ngspice.SimulationError, match="op failed"):
        quad.run_stepped(deck_maker(False), tmp_path, "x", 3e-9, [])
    assert len(decks) == 1


def test_a_hinted_deck_runs_again_without_its_hint(monkeypatch, tmp_path):
    decks, retries = fake_runs(monkeypatch, [OP_FAILED]), []
    quad.run_stepped(deck_maker(True), tmp_path, "x", 3e-9, retries)
    assert decks[0].startswith("hinted") and not decks[1].startswith("hinted")
    assert retries == ["x without nodeset"]


def test_a_failed_operating_point_is_not_rerun_at_the_finer_step(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [OP_FAILED, OP_FAILED])
    with pytest.raises(quad.ngspice.SimulationError):
        quad.run_stepped(deck_maker(True), tmp_path, "x", 3e-9, [])
    assert len(decks) == 2 and all("tran 2p" in deck for deck in decks)


def test_a_step_too_small_runs_again_at_the_finer_step(monkeypatch, tmp_path):
    decks, retries = fake_runs(monkeypatch, ["doAnalyses: TRAN:  Timestep too small; trouble with node xosc.p0"]), []
    quad.run_stepped(deck_maker(False), tmp_path, "x", 3e-9, retries)
    assert "tran 1p 3e-09 0 1p" in decks[-1]
    assert retries == ["x at 1p"]


def test_a_failed_operating_point_starts_again_from_the_settled_bias_cell(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [OP_FAILED])
    runs = quad.Runs(tmp_path, VDD, 1.0)
    monkeypatch.setattr(runs, "bias_levels", lambda path: {"vbn": 0.31888})
    make = lambda hint: "* deck\n.options method=trap\n.control\ntran 2p 3e-09 0 2p\n.endc\n.end\n"
    runs.run(make, "x", 3e-9, path=object())
    assert ".ic v(vbn)=0.318880\n.options method=trap" in decks[-1]
    assert runs.retries == ["x from the settled bias cell"]
    # without a path, or on another error, the failure stands
    fake_runs(monkeypatch, [OP_FAILED])
    with pytest.raises(quad.ngspice.SimulationError):
        runs.run(make, "y", 3e-9)
    fake_runs(monkeypatch, ["Error: unknown model type"])
    with pytest.raises(quad.ngspice.SimulationError):
        runs.run(make, "z", 3e-9, path=object())


# divider tail current

def test_tail_transistors_return_through_the_probe():
    path = quad.Path(analog_cells(), 1.2, 2)
    copies, lines = path.replay()
    divider = next(line.split() for line in lines if line.lower().startswith("xdiv "))
    assert divider[-2] == quad.TAIL_NET
    copy = path.mismatch.copies[divider[-1]]
    assert copy["ports"][-1] == quad.TAIL_PORT
    moved = sorted(line.split()[0] for line in copy["body"] if line.split()[3] == quad.TAIL_PORT)
    assert moved == ["Nt1", "Nt2", "Nt3", "Nt4"]
    # the draws are those of the divider's own copy
    plain = path.mismatch.copies[divider[-1][:-len("_tail")]]["body"]
    assert [line.split()[-1] for line in copy["body"]] == [line.split()[-1] for line in plain]
    # the recording and the whole path keep the divider as it is
    for _, found in (path.recording(), path.whole()):
        assert not any(quad.TAIL_NET in line.split() for line in found)


def test_a_divider_without_tails_on_vtail_fails():
    cells = quad.read_subckts(".subckt div2 vdd vss ck ckb vtail i\nR1 vdd i 800\n"
                              "Nt1 i ck vss vss nmos_lvt nfin=56 l=42n\n.ends div2\n")
    mismatch = quad.Mismatch(cells, 1.2, None)
    name = mismatch.place("div2", "xdiv")
    with pytest.raises(quad.ngspice.SimulationError, match="no tail"):
        mismatch.tail_return(name)


def current_run(mean, ripple, stop=3e-9, step=0.7e-12, ghz=7.25):
    time = np.arange(0.0, stop + step / 2, step)
    return {"time": time, quad.TAIL_PROBE: mean + ripple * np.sin(2 * np.pi * ghz * 1e9 * time)}


def test_mean_tail_current_of_a_known_signal():
    period = 1 / 7.25e9
    data = current_run(450e-6, 300e-6)
    start, stop = 3e-9 - 16 * period, 3e-9
    assert quad.mean_current(data, quad.TAIL_PROBE, start, stop) == pytest.approx(450e-6, rel=2e-4)
    # uneven steps and ends between samples: a ramp averages to its middle
    time = np.sort(np.concatenate([np.linspace(0, 1e-9, 37), [0.123e-9, 0.1231e-9]]))
    ramp = {"time": time, "i": 1e-3 + 2e5 * time}
    assert quad.mean_current(ramp, "i", 0.2e-9, 0.9e-9) == pytest.approx(1e-3 + 2e5 * 0.55e-9, rel=1e-9)


def test_a_reversed_or_missing_tail_current_fails():
    period = 1 / 7.25e9
    start, stop = 3e-9 - 16 * period, 3e-9
    with pytest.raises(MeasureError, match="no tail current"):
        quad.mean_current(current_run(-450e-6, 100e-6), quad.TAIL_PROBE, start, stop)
    with pytest.raises(MeasureError, match="no tail current"):
        quad.mean_current(current_run(0.0, 0.0), quad.TAIL_PROBE, start, stop)
    with pytest.raises(MeasureError, match="holds no"):
        quad.mean_current({"time": np.arange(10.0)}, quad.TAIL_PROBE, 1.0, 2.0)
    # a window the run does not cover, a garbled value and an empty window
    with pytest.raises(MeasureError, match="covers"):
        quad.mean_current(current_run(450e-6, 0.0), quad.TAIL_PROBE, start, stop + period)
    garbled = current_run(450e-6, 0.0)
    garbled[quad.TAIL_PROBE][-3] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        quad.mean_current(garbled, quad.TAIL_PROBE, start, stop)
    with pytest.raises(MeasureError):
        quad.mean_current(current_run(450e-6, 0.0), quad.TAIL_PROBE, stop, start)


TAILS = [
    {"seed": 3, "ghz": 6.5, "tail_a": 420e-6},
    {"seed": 4, "ghz": 6.5, "tail_a": 410e-6},
    {"seed": 3, "ghz": 8.0, "tail_a": 480e-6},
    {"seed": 4, "ghz": 8.0, "tail_a": 600e-6},
]
NOMINAL_TAILS = {6.5: 400e-6, 8.0: 500e-6}


@pytest.mark.parametrize("runs", [TAILS, TAILS[::-1]])
def test_tail_spread_takes_the_largest_departure_in_either_order(runs):
    spread = quad.tail_spread(runs, NOMINAL_TAILS)
    assert spread["spread_pct"] == pytest.approx(20.0)
    assert (spread["seed"], spread["ghz"]) == (4, 8.0)
    # departures of 5 and 2.5% at 6.5 GHz, -4 and 20% at 8.0 GHz
    assert spread["sigma_by_ghz"][6.5] == pytest.approx(2.5 / math.sqrt(2))
    assert spread["sigma_by_ghz"][8.0] == pytest.approx(24 / math.sqrt(2))
    assert spread["sigma_pct"] == pytest.approx(24 / math.sqrt(2))


@pytest.mark.parametrize("runs", [TAILS[:2], TAILS[1::-1]])
def test_tail_spread_keeps_the_sign_of_a_low_seed(runs):
    low = [dict(runs[0], tail_a=300e-6 if runs[0]["seed"] == 4 else runs[0]["tail_a"]),
           dict(runs[1], tail_a=300e-6 if runs[1]["seed"] == 4 else runs[1]["tail_a"])]
    spread = quad.tail_spread(low, NOMINAL_TAILS)
    assert spread["spread_pct"] == pytest.approx(-25.0)
    assert spread["seed"] == 4


def test_tail_spread_without_a_reference_or_a_current_fails():
    with pytest.raises(MeasureError, match="no tail current"):
        quad.tail_spread(TAILS, {6.5: 400e-6})
    with pytest.raises(MeasureError, match="no tail current"):
        quad.tail_spread(TAILS, {6.5: 400e-6, 8.0: 0.0})
    with pytest.raises(MeasureError, match="no tail current"):
        quad.tail_spread([{"seed": 3, "ghz": 6.5}], NOMINAL_TAILS)
    with pytest.raises(MeasureError, match="no run"):
        quad.tail_spread([], NOMINAL_TAILS)
    # a single seed has no spread to take
    assert quad.tail_spread(TAILS[:1], NOMINAL_TAILS)["sigma_pct"] is None


def test_spacing_rms_over_every_frequency():
    runs = [{"ghz": ghz, "spacing": {"clk0": error, "clk90": -error, "clk180": 0.0, "clk270": 0.0}}
            for ghz, error in ((6.5, 1.0), (7.25, 3.0), (8.0, 2.0))]
    assert quad.spacing_rms(runs) == pytest.approx(math.sqrt((2 * 1 + 2 * 9 + 2 * 4) / 12))
    assert quad.spacing_rms(runs[1:2]) == pytest.approx(math.sqrt(18 / 4))
    assert quad.spacing_rms(runs[::-1]) == quad.spacing_rms(runs)
    with pytest.raises(MeasureError):
        quad.spacing_rms([])
    with pytest.raises(MeasureError):
        quad.spacing_rms([{"spacing": {"clk0": float("nan")}}])


# recovery of seeds that do not simulate

def banded_oscillator(scale, gap=1.0):
    """6.5% band steps and a coarse gain of 4.4 GHz/V, with gap above 1 widening every band step."""
    probes = []

    def probe(band, coarse, full):
        probes.append((band, coarse, full))
        return {"frequency": scale * (1.065 * gap) ** (band - 8) * (6.5e9 + 4.4e9 * (coarse - 0.35))}
    return probe, probes


def test_bisection_lands_on_a_known_curve():
    probe, probes = banded_oscillator(1.0)
    band, coarse, result = quad.bisect_retune(6.5e9 * 1.06, probe, 8)
    assert band == 8 and quad.on_target(result["frequency"], 6.5e9 * 1.06)
    assert coarse == pytest.approx(0.35 + 0.06 * 6.5e9 / 4.4e9, abs=0.008)
    assert all(full for _, _, full in probes) and probes[0][:2] == (8, 0.35)
    # a bracket from the retune's runs is bisected at once
    probe, probes = banded_oscillator(1.0)
    history = [(8, 0.40, probe(8, 0.40, True)["frequency"]), (8, 0.45, probe(8, 0.45, True)["frequency"])]
    probes.clear()
    band, coarse, result = quad.bisect_retune(6.5e9 * 1.06, probe, 8, history)
    assert probes[0][1] == pytest.approx(0.425) and quad.on_target(result["frequency"], 6.5e9 * 1.06)


@pytest.mark.parametrize("scale, band, limit", [(0.87, 9, 0.5), (1.14, 7, 0.2)])
def test_bisection_changes_band_at_the_coarse_limits(scale, band, limit):
    probe, probes = banded_oscillator(scale)
    found, coarse, result = quad.bisect_retune(6.5e9, probe, 8)
    assert found == band and quad.on_target(result["frequency"], 6.5e9)
    assert (8, limit) in [run[:2] for run in probes]
    assert len(probes) <= quad.BISECT_RUNS


@pytest.mark.parametrize("scale, band, limit", [(0.3, 15, 0.5), (3.0, 0, 0.2)])
def test_bisection_stops_at_the_end_of_the_band_range(scale, band, limit):
    probe, probes = banded_oscillator(scale)
    with pytest.raises(quad.OutOfReach, match=f"band {band} at coarse {limit:g} V"):
        quad.bisect_retune(6.5e9, probe, 14 if band == 15 else 1, runs=30)


def test_bisection_stops_where_the_target_falls_between_bands():
    # every band step of 40% leaves a gap that coarse cannot close
    probe, probes = banded_oscillator(1.0, gap=1.4 / 1.065)
    with pytest.raises(quad.OutOfReach, match=r"falls between band 8 at coarse 0.5 V \(7.16"):
        quad.bisect_retune(6.5e9 * 1.18, probe, 8)


def test_bisection_gives_up_after_its_runs():
    probe, probes = banded_oscillator(1.0)
    with pytest.raises(MeasureError, match="after 3 runs of bisection"):
        quad.bisect_retune(6.5e9 * 1.06, probe, 8, runs=3)
    assert len(probes) == 3


class Recorder:
    def __init__(self):
        self.recoveries = []

    def recover(self, name, text):
        self.recoveries.append(f"{name} {text}")


def test_an_unsettled_retune_is_bisected_and_counted():
    # a curved tuning map that the retune does not reach in two runs
    probe, probes = fake_oscillator(0.9, curvature=-4e10)
    with pytest.raises(quad.NotSettled):
        quad.retune(POINT, 6.5e9, probe, runs=2)
    probe, probes = fake_oscillator(0.9, curvature=-4e10)
    runs = Recorder()
    band, coarse, result = quad.tune(runs, "quad_6500mhz_s22", POINT, 6.5e9, probe, runs=2)
    assert quad.on_target(result["frequency"], 6.5e9) and len(probes) > 2
    assert len(runs.recoveries) == 1 and runs.recoveries[0].startswith("quad_6500mhz_s22 the clock is not within")
    assert quad.recovered(runs.recoveries) == [(6500, 22)]
    # a retune that lands needs no recovery, and a seed out of reach is not bisected
    runs = Recorder()
    quad.tune(runs, "t", POINT, 6.5e9, fake_oscillator(0.97)[0])
    assert runs.recoveries == []
    with pytest.raises(quad.OutOfReach):
        quad.tune(runs, "t", POINT, 6.5e9, fake_oscillator(0.2)[0])
    assert runs.recoveries == []


def test_recovered_runs_are_named_by_frequency_and_seed():
    entries = ["quad_6500mhz_s22_b01_c3719_p at 0.5p", "quad_6500mhz_s22_t07 x", "quad_7250mhz_s103 y",
               "quad_8000mhz_nominal_t07 z", "quad_6500mhz_band_b01_c4500_p w"]
    assert quad.recovered(entries) == [(6500, 22), (7250, 103)]
    assert quad.recovered([]) == []


STEP_TOO_SMALL = "doAnalyses: TRAN:  Timestep too small; trouble with node xosc.p0"


def test_a_step_too_small_at_1_ps_runs_again_at_half_a_picosecond(monkeypatch, tmp_path):
    decks, retries, recoveries = fake_runs(monkeypatch, [STEP_TOO_SMALL] * 2), [], []
    quad.run_stepped(deck_maker(False), tmp_path, "x", 3e-9, retries, recoveries)
    assert [deck.split()[1] for deck in decks] == ["2p", "1p", "0.5p"]
    assert retries == ["x at 1p"] and recoveries == ["x at 0.5p"]
    # it gives up after the finest step, and without a list of recoveries after 1 ps
    decks = fake_runs(monkeypatch, [STEP_TOO_SMALL] * 3)
    with pytest.raises(quad.ngspice.SimulationError, match="Timestep too small"):
        quad.run_stepped(deck_maker(False), tmp_path, "x", 3e-9, [], [])
    assert len(decks) == 3
    decks = fake_runs(monkeypatch, [STEP_TOO_SMALL] * 2)
    with pytest.raises(quad.ngspice.SimulationError):
        quad.run_stepped(deck_maker(False), tmp_path, "x", 3e-9, [])
    assert len(decks) == 2


def test_a_start_without_an_operating_point_keeps_the_initial_conditions():
    text = "* deck\n.ic v(vbn)=0.318880\n.control\ntran 2p 3e-09 0 2p\nwrdata x.dat v(ck)\n.endc\n"
    found = quad.without_operating_point(text, 5e-9)
    assert "\ntran 2p 8.000000e-09 5.000000e-09 2p uic\nwrdata" in found and ".ic v(vbn)=0.318880" in found
    with pytest.raises(quad.ngspice.SimulationError):
        quad.without_operating_point("* deck\n.control\nop\n.endc\n", 5e-9)
    with pytest.raises(quad.ngspice.SimulationError):
        quad.without_operating_point(found, 5e-9)


def test_an_early_start_is_moved_back_by_its_lead():
    time = np.arange(0.0, 8.0001e-9, 0.5e-9)
    data = quad.shifted({"time": time, "v(ck)": time * 2, "cpu_seconds": 3.0}, 5e-9)
    assert data["time"][0] == 0.0 and data["time"][-1] == pytest.approx(3e-9)
    assert data["v(ck)"][0] == pytest.approx(10e-9) and data["cpu_seconds"] == 3.0
    with pytest.raises(MeasureError):
        quad.shifted({"v(ck)": time}, 5e-9)


def test_a_failed_settled_start_runs_without_an_operating_point_then_gives_up(monkeypatch, tmp_path):
    decks = []

    def run(text, folder, name, stop=None):
        decks.append((text, stop))
        if len(decks) <= 2:
            raise quad.ngspice.SimulationError(OP_FAILED)
        return {"time": np.linspace(0, stop, 11), "cpu_seconds": 1.0}
    monkeypatch.setattr(quad.ngspice, "run", run)
    runs = quad.Runs(tmp_path, VDD, 1.0)
    monkeypatch.setattr(runs, "bias_levels", lambda path: {"vbn": 0.31888})
    make = lambda hint: "* deck\n.options method=trap\n.control\ntran 2p 3e-09 0 2p\n.endc\n.end\n"
    data = runs.run(make, "quad_6500mhz_s22_b01_c3719", 3e-9, path=object())
    assert "uic" not in decks[1][0] and ".ic v(vbn)=0.318880" in decks[1][0]
    assert "tran 2p 8.000000e-09 5.000000e-09 2p uic" in decks[2][0] and ".ic v(vbn)=0.318880" in decks[2][0]
    assert decks[2][1] == pytest.approx(8e-9) and data["time"][-1] == pytest.approx(3e-9)
    assert runs.retries == ["quad_6500mhz_s22_b01_c3719 from the settled bias cell"]
    assert len(runs.recoveries) == 1 and "without one" in runs.recoveries[0]

    # a replay starts whole periods early, so its sources keep their phase
    decks.clear()
    runs.run(make, "quad_7250mhz_s22_t07", 3e-9, path=object(), period=0.3e-9)
    assert "tran 2p 8.100000e-09 5.100000e-09 2p uic" in decks[2][0]

    # the finer steps still apply to that start, and it gives up after them
    decks = fake_runs(monkeypatch, [OP_FAILED, OP_FAILED, STEP_TOO_SMALL, STEP_TOO_SMALL, STEP_TOO_SMALL])
    with pytest.raises(quad.ngspice.SimulationError, match="Timestep too small"):
        runs.run(make, "y", 3e-9, path=object())
    assert [deck.split("\ntran ")[1].split()[0] for deck in decks[2:]] == ["2p", "1p", "0.5p"]
    assert all("uic" in deck for deck in decks[2:])
    decks = fake_runs(monkeypatch, [OP_FAILED] * 3)
    with pytest.raises(quad.ngspice.SimulationError, match="op failed"):
        runs.run(make, "z", 3e-9, path=object())
    assert len(decks) == 3


def test_a_grazing_recording_is_checked_at_the_middle_of_its_swing(tmp_path):
    ghz = 6.5
    period = 1 / (ghz * 1e9)
    share = np.linspace(0.0, 1.0, 401)
    # ckb's trough reaches half the supply only in the replay, which lies 0.3 mV below the recording
    wave = {"share": share, "raw_ck": 0.35 + 0.3 * np.sin(2 * np.pi * share),
            "raw_ckb": 0.4502 - 0.1 * np.sin(2 * np.pi * share)}
    time = np.arange(0, 2e-9, 0.25e-12)
    data = {"time": time, "ck": 0.35 + 0.3 * np.sin(2 * np.pi * time / period),
            "ckb": 0.4499 - 0.1 * np.sin(2 * np.pi * time / period)}
    with pytest.raises(MeasureError, match="ckb has 2 rise crossings"):
        quad.replay_skew(data, wave, ghz, VDD / 2)
    runs = quad.Runs(tmp_path, VDD, 1.0)
    # the offset moves ckb's crossings of its middle level by 0.3 mV over its slope there
    slope = 0.1 * 2 * np.pi * ghz * 1e9
    assert runs.checked_skew("quad_7250mhz_s27_t07", data, wave, ghz) == pytest.approx(0.3e-3 / slope, rel=0.05)
    assert quad.recovered(runs.recoveries) == [(7250, 27)]
    # a replay that misses the recording still fails at the middle of the swing
    with pytest.raises(MeasureError):
        runs.checked_skew("x", dict(data, ckb=np.full_like(time, 0.4)), wave, ghz)
