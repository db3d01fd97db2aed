import math
import pathlib

import numpy as np
import pytest

from pllsim import noise

CASES = pathlib.Path(__file__).parent / "cases"


# integration

def test_white_fm_shape_gives_closed_form_jitter():
    carrier = 3.5e9
    frequency = np.logspace(3, 9, 601)
    level = -90.0
    ssb = level - 20 * np.log10(frequency / 1e6)
    low, high = noise.BAND
    expected = math.sqrt(2 * 10 ** (level / 10) * 1e12 * (1 / low - 1 / high)) / (2 * math.pi * carrier)
    assert noise.jitter_from_phase_noise(frequency, ssb, carrier) == pytest.approx(expected, rel=2e-3)


def test_flat_phase_noise_gives_closed_form_jitter():
    carrier = 4.0e9
    frequency = np.array([1e3, 1e9])
    ssb = np.full(2, -120.0)
    band = (1e6, 101e6)
    expected = math.sqrt(2 * 1e-12 * 100e6) / (2 * math.pi * carrier)
    assert noise.jitter_from_phase_noise(frequency, ssb, carrier, band) == pytest.approx(expected, rel=1e-3)


def test_phase_noise_and_timing_psd_are_inverse():
    carrier = 3.5e9
    timing = np.array([1e-30, 4e-34])
    ssb = noise.phase_noise_dbc(timing, carrier)
    back = 2 * 10 ** (ssb / 10) / (2 * math.pi * carrier) ** 2
    assert back == pytest.approx(timing, rel=1e-9)


def test_sampled_edges_keep_their_variance_up_to_nyquist():
    rate = 250e6
    frequency = noise.frequency_grid((1.0, rate / 2))
    psd = noise.sampled_psd(frequency, (1e-12) ** 2, rate)
    assert noise.rms(frequency, psd, (1.0, rate / 2)) == pytest.approx(1e-12, rel=1e-6)


@pytest.mark.parametrize("frequency, psd", [
    ([1e3, 1e5], [1e-30, 1e-30]),
    ([1e3, 1e9], [1e-30, -1e-30]),
    ([1e9, 1e3], [1e-30, 1e-30]),
    ([1e3, 1e9], [1e-30, float("nan")]),
])
def test_bad_spectrum_fails(frequency, psd):
    with pytest.raises(noise.NoiseError):
        noise.rms(frequency, psd)


# loop

def plain_loop(**changes):
    values = dict(kf=1e9, kc=3.7e9, ip=33.6e-6, ii=2e-6, rp=45e3, crip=56e-15, cint=1.5e-12, n=28)
    values.update(changes)
    return noise.Loop(**values, sampled=False)


def test_first_order_loop_shapes_as_its_closed_form():
    # with a negligible integral path and ripple capacitor the loop is wc/s
    loop = plain_loop(ii=1e-18, crip=1e-24)
    wc = loop.kf * loop.ip * loop.rp / loop.n
    frequency = np.array([1e5, wc / (2 * math.pi), 1e8])
    ratio = (2 * math.pi * frequency / wc) ** 2
    shaping = loop.shaping(frequency)
    assert shaping["osc"] == pytest.approx(ratio / (1 + ratio), rel=1e-6)
    assert shaping["input"] == pytest.approx(1 / (1 + ratio), rel=1e-6)
    assert shaping["osc"][1] == pytest.approx(0.5, rel=1e-6)


def test_fine_current_reaches_the_output_as_charge_over_the_pump_current():
    # a current i into fine stands for a detector timing error of i/(Ip*fref), then low-passed
    loop = plain_loop(ii=1e-18, crip=1e-24)
    frequency = np.array([1e5, 1e7, 1e8])
    shaping = loop.shaping(frequency)
    expected = shaping["input"] / (loop.ip * loop.reference) ** 2
    assert shaping["fine"] == pytest.approx(expected, rel=1e-6)


def test_loop_bandwidth_follows_the_plan_at_tt():
    loop = plain_loop(kf=0.97e9, kc=3.69e9)
    frequency = noise.frequency_grid((1e6, 1e8), 400)
    closed = np.sqrt(loop.shaping(frequency)["input"])
    bandwidth = frequency[np.nonzero(closed < 1 / math.sqrt(2))[0][0]]
    assert 9e6 < bandwidth < 12e6


def test_sampling_adds_peaking():
    frequency = noise.frequency_grid((1e6, 1e8), 400)
    plain = plain_loop().shaping(frequency)["input"].max()
    sampled = noise.Loop(kf=1e9, kc=3.7e9, ip=33.6e-6, ii=2e-6, rp=45e3, crip=56e-15, cint=1.5e-12, n=28).shaping(frequency)
    assert sampled["input"].max() > plain


def test_missing_loop_parameter_fails():
    params = {"osc_kf_09": 1e9, "osc_kc_09": 3.7e9, "ip_up": 3e-5, "ip_dn": 3e-5, "ii_up": 2e-6, "rp": 45e3,
              "crip": 5.6e-14, "cint": 1.5e-12}
    with pytest.raises(noise.NoiseError, match="ii_dn"):
        noise.Loop.from_params(params, 9, 28)
    with pytest.raises(noise.NoiseError):
        noise.Loop(kf=1e9, kc=-1.0, ip=3e-5, ii=2e-6, rp=45e3, crip=5.6e-14, cint=1.5e-12, n=28)


# kicks

def kicked_record(steps, kick_times, period=142.857e-12, drift=2e-18, skew=0.6e-12, ringing=3e-13):
    """ck and ckb rising edges of an oscillator whose edges move by steps after each kick,
    with a slow drift of the period and a disturbance on the first edge after a kick."""
    count = 200
    n = np.arange(count)
    ck = 1e-9 + n * period + drift * n ** 2
    ckb = ck + period / 2 + skew
    edges = np.concatenate([ck, ckb])
    series = np.concatenate([np.zeros(count, int), np.ones(count, int)])
    for time, step in zip(kick_times, steps):
        edges = edges + np.where(edges > time, step, 0.0)
        soon = (edges > time) & (edges < time + period)
        edges = edges + np.where(soon, ringing, 0.0)
    return edges, series, period


def test_kick_steps_recovered_in_any_order_and_sign():
    rng = np.random.default_rng(7)
    steps = np.array([0.12e-12, -0.07e-12, 0.3e-12, -0.21e-12, 0.05e-12, -0.15e-12])
    times = 1.3e-9 + np.arange(steps.size) * 3 * 142.857e-12 + rng.uniform(0, 142e-12, steps.size)
    order = rng.permutation(steps.size)
    edges, series, period = kicked_record(steps, times)
    shuffled = rng.permutation(edges.size)
    found, residual = noise.kick_steps(edges[shuffled], series[shuffled], times[order], 1.2 * period)
    assert found == pytest.approx(steps[order], abs=1e-16)
    assert residual < 1e-16


def test_kick_steps_fail_when_kicks_are_too_close():
    steps = np.array([0.1e-12, 0.2e-12])
    times = np.array([1.3e-9, 1.35e-9])
    edges, series, period = kicked_record(steps, times)
    with pytest.raises(noise.NoiseError):
        noise.kick_steps(edges, series, times, 1.2 * period)


def test_kick_steps_fail_on_a_missing_or_garbled_record():
    with pytest.raises(noise.NoiseError):
        noise.kick_steps([], [], [1e-9], 1e-10)
    with pytest.raises(noise.NoiseError):
        noise.kick_steps([1e-9, float("nan")], [0, 0], [1e-9], 1e-10)


def test_periodic_interpolation_wraps():
    phases = np.array([0.9, 0.1, 0.5])
    values = np.array([2.0, 0.0, 1.0])
    assert noise.periodic(phases, values, [0.0, 1.0, 0.3, -0.7]) == pytest.approx([1.0, 1.0, 0.5, 0.5])


# combination

def test_white_noise_through_a_constant_sensitivity():
    sensitivity = np.full((1, 8), 2e-3 / 1e-15 * 1e-12)
    white = np.full((1, 8), 1e-24)
    psd = noise.oscillator_psd([1e6], sensitivity, white, np.zeros((1, 8)))
    assert psd[0] == pytest.approx(sensitivity[0, 0] ** 2 * 1e-24 / (2 * math.pi * 1e6) ** 2)


def test_flicker_follows_the_mean_of_the_sensitivity_and_white_its_rms():
    phases = (np.arange(16) + 0.5) / 16
    odd = np.sin(2 * math.pi * phases)[None, :] * 1e3
    shifted = odd + 1e3
    flicker = np.full((1, 16), 1e-17)
    white = np.full((1, 16), 1e-24)
    assert noise.oscillator_psd([1e3], odd, 0 * white, flicker)[0] == pytest.approx(0.0, abs=1e-40)
    expected = (1e3 ** 2 * 1e-17 / 1e3) / (2 * math.pi * 1e3) ** 2
    assert noise.oscillator_psd([1e3], shifted, 0 * white, flicker)[0] == pytest.approx(expected, rel=1e-9)
    rms_only = noise.oscillator_psd([1e3], odd, white, 0 * flicker)[0]
    assert rms_only == pytest.approx(0.5e6 * 1e-24 / (2 * math.pi * 1e3) ** 2, rel=1e-9)


def test_two_devices_add_in_power():
    one = noise.oscillator_psd([1e6], np.ones((1, 4)), np.full((1, 4), 2.0), np.zeros((1, 4)))
    two = noise.oscillator_psd([1e6], np.ones((2, 4)), np.full((2, 4), 2.0), np.zeros((2, 4)))
    assert two[0] == pytest.approx(2 * one[0])


def test_edge_variance_of_a_known_edge():
    # 2 fF moving 0.7 V in 20 ps, white noise 1e-23 A^2/Hz over the 10 ps up to the crossing
    variance = noise.edge_variance(1e-23, 2e-15, 0.7, 0.7 / 20e-12)
    assert variance == pytest.approx(1e-23 / 2 * 10e-12 / (2e-15 * 0.7 / 20e-12) ** 2)
    assert math.sqrt(variance) == pytest.approx(10.1e-15, rel=0.01)
    with pytest.raises(noise.NoiseError):
        noise.edge_variance(1e-23, 0.0, 0.7, 1.0)


def test_edge_variance_settles_on_a_resistive_node():
    # 2 fF against 2 mS settles within 1 ps, so a 10 ps window gives white / (4 G C)
    slope = 0.7 / 20e-12
    settled = noise.edge_variance(1e-23, 2e-15, 0.7, slope, 2e-3)
    assert settled == pytest.approx(1e-23 / (4 * 2e-3 * 2e-15) / slope ** 2, rel=1e-6)
    slow = noise.edge_variance(1e-23, 2e-15, 0.7, slope, 1e-9)
    assert slow == pytest.approx(noise.edge_variance(1e-23, 2e-15, 0.7, slope), rel=1e-3)


def test_averaged_white_noise_of_a_50_ohm_source():
    # 4kTR of 50 Ohm at 300 K averaged over 10 ps is about 0.2 mV rms
    psd = 4 * noise.BOLTZMANN * 300 * 50
    assert math.sqrt(noise.averaged_variance(psd, 10e-12)) == pytest.approx(2.03e-4, rel=0.01)
    with pytest.raises(noise.NoiseError):
        noise.averaged_variance(psd, 0.0)


def test_spectrum_fit_separates_white_and_flicker():
    frequency = np.logspace(3, 9, 7)
    density = np.sqrt(4e-24 + 3e-18 / frequency)
    white, flicker = noise.fit_spectrum(frequency, density)
    assert white == pytest.approx(4e-24, rel=1e-2)
    assert flicker == pytest.approx(3e-18, rel=1e-2)


# netlists and files

def test_netlist_is_flattened_with_ngspice_names():
    text = """
.subckt inner vdd vss a y
Np y a vdd vdd pmos_lvt nfin=2 l=21n $ comment
Nn y a mid vss nmos_lvt nfin=2 l=21n
Rs mid vss {1k*rscale}
Cw mid vss {cwire}
.ends inner
.subckt outer vdd vss in out
Xa vdd vss in out inner
.ends outer
"""
    library = noise.read_library([text])
    devices, resistors, capacitors = noise.flatten(library, "outer", "xo", ["vdd", "0", "in", "out"])
    assert [(d["name"], d["d"], d["g"], d["s"]) for d in devices] == [
        ("xo.xa.np", "out", "in", "vdd"), ("xo.xa.nn", "out", "in", "xo.xa.mid")]
    assert (resistors[0]["a"], resistors[0]["b"]) == ("xo.xa.mid", "0")
    assert noise.component_value(resistors[0]["value"], {"rscale": 1.15}) == pytest.approx(1150.0)
    assert noise.component_value(capacitors[0]["value"], {"cwire": 0.15e-15}) == pytest.approx(0.15e-15)
    with pytest.raises(noise.NoiseError):
        noise.flatten(library, "outer", "xo", ["vdd", "0", "in"])
    with pytest.raises(noise.NoiseError):
        noise.component_value("{1q*rscale}", {"rscale": 1.0})


def test_spectra_file_is_read_by_name():
    table = noise.read_spectra_file(CASES / "noise_spectra.txt")
    assert table["frequency_hz"][0] == pytest.approx(1e4)
    assert table["total"][-1] == pytest.approx(-140.0)


@pytest.mark.parametrize("name", ["noise_spectra_garbled.txt", "noise_spectra_no_names.txt", "noise_absent.txt"])
def test_bad_spectra_file_fails(name):
    with pytest.raises(noise.NoiseError):
        noise.read_spectra_file(CASES / name)


def test_device_sweep_with_a_missing_row_fails(tmp_path):
    path = tmp_path / "sweep_spectra.dat"
    path.write_text("\n".join(f"{10 ** (3 + k):.3e} 1e-12" for k in range(noise.NOISE_POINTS - 1)) + "\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(path, 1)
    path.write_text("1e3 1e-12\n1e4 junk\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(path, 1)


def test_lock_point_picks_the_nearest_band_and_solves_for_coarse():
    params = {"vmid": 0.35, "osc_f_08": 6.65e9, "osc_f_09": 6.95e9, "osc_f_10": 7.40e9,
              "osc_kc_09": 3.7e9, "osc_kc2_09": -3.4e9, "osc_kf_09": 0.97e9}
    band, coarse, fine = noise.lock_point(params, 28)
    shift = coarse - 0.35
    assert band == 9 and fine == 0.35
    assert 6.95e9 + 3.7e9 * shift - 3.4e9 * shift ** 2 == pytest.approx(7.0e9, rel=1e-9)
    reordered = dict(reversed(list(params.items())))
    assert noise.lock_point(reordered, 28) == (band, coarse, fine)
    params["osc_f_10"] = 7.04e9
    params.update({"osc_kc_10": 3.9e9, "osc_kf_10": 1.0e9})
    assert noise.lock_point(params, 28)[0] == 10
    with pytest.raises(noise.NoiseError):
        noise.lock_point({"vmid": 0.35}, 28)


def test_kick_plan_spreads_its_kicks_and_groups_the_linearity_kicks():
    period = 1 / 7e9
    plan, stop = noise.kick_plan(period)
    assert 20 <= len(plan) <= 50
    times = [kick["time"] for kick in plan]
    assert times == sorted(times) and stop > times[-1]
    assert min(np.diff(times)) > 2 * period
    group = [kick for kick in plan if kick["role"] == "linearity0"]
    assert [kick["charge"] for kick in group] == [noise.KICK_CHARGE, -noise.KICK_CHARGE, 2 * noise.KICK_CHARGE]
    fractions = [(kick["time"] - noise.SETTLE) / period % 1.0 for kick in group]
    assert max(fractions) - min(fractions) < 1e-6
    ring = [(kick["time"] - noise.SETTLE) / period % 1.0 for kick in plan if kick["node"] in noise.RING]
    assert np.histogram(ring, bins=4, range=(0, 1))[0].min() >= 2


def test_linearity_separates_the_second_order_part():
    # a = 400, b q = 20: the q kick reads 420, the -q kick 380, and the 2q kick 440
    q = noise.KICK_CHARGE
    kicks = [{"role": "linearity0", "charge": q, "sensitivity": 420.0, "phase": 0.99},
             {"role": "linearity0", "charge": -q, "sensitivity": 380.0, "phase": 0.01},
             {"role": "linearity0", "charge": 2 * q, "sensitivity": 450.0, "phase": 0.98},
             {"role": "isf", "charge": q, "sensitivity": 1.0, "phase": 0.5}]
    second, miss, spread = noise.linearity(kicks, 200.0)
    assert second == pytest.approx(0.1)
    assert miss == pytest.approx(0.05)
    assert spread == pytest.approx(0.03)
    swapped = [dict(kicks[0], sensitivity=380.0), dict(kicks[1], sensitivity=420.0)] + kicks[2:]
    assert noise.linearity(swapped, 200.0)[0] == pytest.approx(0.1)
    worse = [dict(kick, role="linearity1", sensitivity=kick["sensitivity"] * 2 - 400.0) for kick in kicks[:3]]
    assert noise.linearity(kicks + worse, 200.0)[0] == pytest.approx(0.2)
    assert noise.linearity(worse + kicks, 200.0)[0] == pytest.approx(0.2)
    with pytest.raises(noise.NoiseError):
        noise.linearity(kicks[1:], 200.0)


def test_budget_refuses_bad_input_before_simulating(tmp_path, monkeypatch):
    params = {"vmid": 0.35, "osc_f_09": 6.95e9, "osc_kc_09": 3.7e9, "osc_kf_09": 0.97e9, "ip_up": 3.36e-5,
              "ip_dn": 3.36e-5, "ii_up": 2e-6, "ii_dn": 2e-6, "rp": 45e3, "crip": 5.6e-14, "cint": 1.5e-12,
              "pfd_reset": 88e-12}
    with pytest.raises(noise.NoiseError):
        noise.budget(tmp_path, params, mults=(26, 27))
    with pytest.raises(noise.NoiseError):
        noise.budget(tmp_path, params, mults=(28, 28))
    with pytest.raises(noise.NoiseError):
        noise.budget(tmp_path, params, mults=())
    with pytest.raises(noise.NoiseError, match="pfd_reset"):
        noise.budget(tmp_path, {key: value for key, value in params.items() if key != "pfd_reset"})
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(noise.ngspice.SimulationError):
        noise.budget(tmp_path, params)


def test_repeated_last_time_point_is_dropped():
    data = {"time": np.array([0.0, 1.0, 2.0, 2.0]), "ck": np.array([0.0, 0.7, 0.0, 0.0]), "cpu_seconds": 1.0}
    kept = noise.increasing(data)
    assert kept["time"].tolist() == [0.0, 1.0, 2.0] and kept["ck"].size == 3 and kept["cpu_seconds"] == 1.0


# worst multiplier, bias noise and the loop at a coarse point

@pytest.mark.parametrize("jitters, worst", [
    ({26: 2.1, 28: 2.6, 30: 2.4, 32: 2.5}, 28),
    ({32: 2.5, 30: 2.4, 28: 2.6, 26: 2.1}, 28),
    ({26: 3.0, 28: 2.6, 30: 2.4, 32: 2.5}, 26),
    ({26: 2.5, 32: 2.5}, 32),
])
def test_worst_multiplier_is_the_largest_jitter_in_any_order(jitters, worst):
    assert noise.worst_multiplier(jitters) == worst


@pytest.mark.parametrize("jitters", [{}, {28: float("nan"), 32: 2.0}, {28: -1.0}])
def test_worst_multiplier_of_no_or_bad_figures_fails(jitters):
    with pytest.raises(noise.NoiseError):
        noise.worst_multiplier(jitters)


def test_vbn_gain_from_two_points_in_either_order():
    low = {"frequency": 6.85e9, "vbn": 0.3640}
    high = {"frequency": 7.17e9, "vbn": 0.3860}
    assert noise.vbn_gain(low, high) == pytest.approx(0.32e9 / 0.022, rel=1e-9)
    assert noise.vbn_gain(high, low) == pytest.approx(0.32e9 / 0.022, rel=1e-9)


@pytest.mark.parametrize("low, high", [
    ({"frequency": 6.85e9, "vbn": 0.364}, {"frequency": 7.17e9, "vbn": 0.36405}),
    ({"frequency": 7.17e9, "vbn": 0.364}, {"frequency": 6.85e9, "vbn": 0.386}),
    ({"frequency": 6.85e9}, {"frequency": 7.17e9, "vbn": 0.386}),
    ({"frequency": float("nan"), "vbn": 0.364}, {"frequency": 7.17e9, "vbn": 0.386}),
])
def test_vbn_gain_of_a_flat_falling_or_garbled_pair_fails(low, high):
    with pytest.raises(noise.NoiseError):
        noise.vbn_gain(low, high)


def spectra_sources(**changes):
    sources = {"white": np.full((1, 4), 1e-24), "flicker": np.full((1, 4), 1e-18), "sensitivity": np.full((1, 4), 1e-3),
               "prop": (1e-24, 1e-18), "int": (1e-25, 1e-19), "vbn": (4e-16, 2e-10), "kvbn": 14e9, "carrier": 7e9,
               "reference": 1e-28, "detector": 1e-27, "buffer": 1e-28, "output_period": 1 / 3.5e9}
    return sources | changes


def test_bias_noise_reaches_the_output_through_the_oscillator_gain_and_high_pass():
    frequency = noise.frequency_grid((1e4, 1e8), 50)
    loop = plain_loop()
    spectra, _ = noise.source_spectra(frequency, loop, spectra_sources(), 6.4e-11 * 250e6, 45e3, 300.0)
    expected = (14e9 / 7e9) ** 2 * (4e-16 + 2e-10 / frequency) / (2 * math.pi * frequency) ** 2
    assert np.allclose(spectra["bias"], expected * loop.shaping(frequency)["osc"], rtol=1e-12)
    doubled, _ = noise.source_spectra(frequency, loop, spectra_sources(kvbn=28e9), 6.4e-11 * 250e6, 45e3, 300.0)
    assert np.allclose(doubled["bias"], 4 * spectra["bias"], rtol=1e-12)


def test_ten_times_the_flicker_leaves_the_white_noise():
    frequency = noise.frequency_grid((1e4, 1e8), 50)
    loop = plain_loop()
    plain, free = noise.source_spectra(frequency, loop, spectra_sources(), 0.016, 45e3, 300.0)
    louder, louder_free = noise.source_spectra(frequency, loop, spectra_sources(), 0.016, 45e3, 300.0, 10.0)
    white_only, white_free = noise.source_spectra(frequency, loop, spectra_sources(flicker=np.zeros((1, 4)),
                                                  vbn=(4e-16, 0.0)), 0.016, 45e3, 300.0)
    assert np.allclose(louder_free - white_free, 10 * (free - white_free), rtol=1e-9)
    assert np.allclose(louder["bias"] - white_only["bias"], 10 * (plain["bias"] - white_only["bias"]), rtol=1e-9)
    for source in ("rp", "ref", "pfd_fb", "div_buf"):
        assert np.array_equal(louder[source], plain[source])


def test_loop_at_a_coarse_point_takes_its_own_gains():
    params = {"vmid": 0.35, "osc_kf_09": 1e9, "osc_kfc_09": -0.8e9, "osc_kfc2_09": 0.0, "osc_kc_09": 3.7e9,
              "osc_kc2_09": -2e9, "ip_up": 3e-5, "ip_dn": 3e-5, "ii_up": 2e-6, "ii_dn": 2e-6, "rp": 45e3,
              "crip": 5.6e-14, "cint": 1.5e-12}
    at_vmid = noise.Loop.from_params(params, 9, 28)
    low = noise.Loop.from_params(params, 9, 28, coarse=0.2)
    assert (at_vmid.kf, at_vmid.kc) == (1e9, 3.7e9)
    assert low.kf == pytest.approx(1e9 + 0.8e9 * 0.15, rel=1e-12)
    assert low.kc == pytest.approx(3.7e9 + 2 * 2e9 * 0.15, rel=1e-12)
    with pytest.raises(noise.NoiseError):
        noise.Loop.from_params({key: value for key, value in params.items() if key != "osc_kfc2_09"}, 9, 28, coarse=0.2)


def test_kick_plan_without_linearity_groups_is_shorter_and_keeps_the_rest():
    period = 1 / 7e9
    full, full_stop = noise.kick_plan(period)
    bare, bare_stop = noise.kick_plan(period, 0)
    assert not any(kick["role"].startswith("linearity") for kick in bare)
    assert len(full) - len(bare) == 3 * noise.LINEARITY_GROUPS
    assert full_stop - bare_stop == pytest.approx(3 * noise.LINEARITY_GROUPS * noise.RING_SPACING * period, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.linearity(bare, 1.0)


def test_vbn_point_reruns_once_at_half_step(monkeypatch, tmp_path):
    decks = []

    def fake_run(deck, folder, name, stop=None):
        decks.append(deck)
        if len(decks) == 1:
            raise noise.ngspice.SimulationError(f"{name}: doAnalyses: TRAN:  Timestep too small; time = 7.7e-10")
        time = np.linspace(0, noise.VBN_STOP, 2201)
        return {"time": time, "ck": 0.35 + 0.35 * np.sin(2 * np.pi * 7e9 * time), "vbn": np.full(time.size, 0.38),
                "cpu_seconds": 1.0}

    monkeypatch.setattr(noise.ngspice, "run", fake_run)
    monkeypatch.setattr(noise, "vbn_deck", lambda setup, current, vdd, includes, name, step=noise.VBN_STEP: f"step {step:.3g}")
    point = noise.vbn_point(tmp_path, {"name": "m28"}, -3e-6, [], {"vdd": 0.7})
    assert decks == [f"step {noise.VBN_STEP:.3g}", f"step {noise.VBN_STEP / 2:.3g}"]
    assert point["frequency"] == pytest.approx(7e9, rel=1e-3)


def test_vbn_point_passes_other_errors(monkeypatch, tmp_path):
    def fake_run(deck, folder, name, stop=None):
        raise noise.ngspice.SimulationError(f"{name}: exit code 1")

    monkeypatch.setattr(noise.ngspice, "run", fake_run)
    monkeypatch.setattr(noise, "vbn_deck", lambda *args, **kwargs: "deck")
    with pytest.raises(noise.ngspice.SimulationError):
        noise.vbn_point(tmp_path, {"name": "m28"}, 3e-6, [], {"vdd": 0.7})


# detector run

def square(time, rises, width=200e-12):
    return np.where(np.any([(time >= rise) & (time < rise + width) for rise in rises], axis=0), 0.7, 0.0)


def test_last_rise_is_the_latest_edge():
    time = np.linspace(0, 7.5e-9, 7501)
    data = {"time": time, "fb": square(time, [2.63e-9, 6.63e-9])}
    assert noise.last_rise(data, "fb", after=noise.SECOND_REFERENCE) == pytest.approx(6.6305e-9, abs=2e-12)
    assert noise.last_rise(data, "fb", before=5e-9) == pytest.approx(2.6305e-9, abs=2e-12)


def test_last_rise_before_the_second_reference_edge_fails():
    time = np.linspace(0, 7.5e-9, 7501)
    data = {"time": time, "fb": square(time, [3.7e-9])}
    with pytest.raises(noise.NoiseError, match="not after"):
        noise.last_rise(data, "fb", after=noise.SECOND_REFERENCE)
    with pytest.raises(noise.NoiseError, match="never rises"):
        noise.last_rise({"time": time, "fb": np.zeros_like(time)}, "fb")


def test_detector_run_covers_the_second_reference_cycle():
    assert noise.SECOND_REFERENCE == pytest.approx(6e-9)
    assert noise.SECOND_REFERENCE + 0.7e-9 < noise.PFD_STOP <= 10e-9


def detector_library():
    cells = ("bias", "cp_prop", "cp_int", "tspc_dff", "pfd", "fbdiv")
    return noise.read_library([(noise.ROOT / "analog" / f"{cell}.sp").read_text() for cell in cells])


def fake_detector_runs(monkeypatch, outcomes):
    steps = []

    def fake_run(deck, folder, name, stop=None):
        steps.append(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[4])
        outcome = outcomes[len(steps) - 1]
        if isinstance(outcome, Exception):
            outcome.cpu_seconds = 3.0
            raise outcome
        return {"time": np.array([0.0, stop]), "cpu_seconds": outcome}

    monkeypatch.setattr(noise.ngspice, "run", fake_run)
    monkeypatch.setattr(noise.ngspice, "corner_includes", lambda: "* corner")
    return steps


def test_detector_runs_at_two_picoseconds(monkeypatch, tmp_path):
    steps = fake_detector_runs(monkeypatch, [5.0])
    setup, data = noise.detector_run(tmp_path, detector_library(), 28, "* corner", {"vdd": 0.7})
    assert steps == ["2e-12"]
    assert setup["name"] == "detector_m28"
    assert data["cpu_seconds"] == 5.0


def test_detector_run_stopped_at_two_picoseconds_runs_again_at_one(monkeypatch, tmp_path):
    stopped = noise.ngspice.SimulationError("detector_m28: doAnalyses: TRAN:  Timestep too small; time = 3.1e-09")
    steps = fake_detector_runs(monkeypatch, [stopped, 11.0])
    _, data = noise.detector_run(tmp_path, detector_library(), 28, "* corner", {"vdd": 0.7})
    assert steps == ["2e-12", "1e-12"]
    assert data["cpu_seconds"] == 14.0


def test_detector_run_passes_other_errors(monkeypatch, tmp_path):
    steps = fake_detector_runs(monkeypatch, [noise.ngspice.SimulationError("detector_m28: exit code 1"), 4.0])
    with pytest.raises(noise.ngspice.SimulationError, match="exit code"):
        noise.detector_run(tmp_path, detector_library(), 28, "* corner", {"vdd": 0.7})
    assert steps == ["2e-12"]


def test_detector_run_stopped_at_one_picosecond_fails(monkeypatch, tmp_path):
    stopped = [noise.ngspice.SimulationError("detector_m28: Timestep too small") for _ in range(2)]
    steps = fake_detector_runs(monkeypatch, stopped)
    with pytest.raises(noise.ngspice.SimulationError, match="(?i)timestep too small"):
        noise.detector_run(tmp_path, detector_library(), 28, "* corner", {"vdd": 0.7})
    assert steps == ["2e-12", "1e-12"]



# glitches of a kick that lands on a crossing

GLITCH_PERIOD = 1 / (28 * noise.REFERENCE)
GLITCH_STEPS = (0.21e-12, -0.13e-12, 0.3e-12, 0.17e-12, -0.24e-12, 0.09e-12)
GLITCH_FRACTIONS = (0.3, 0.8, 0.55, None, 0.1, 0.65)
RING_LAGS = {"p0": 1 / 6, "n0": 4 / 6, "p1": 2 / 6, "n1": 5 / 6}


def glitch_record(glitch=True, step=0.05e-12):
    """A ring at multiplier 28 whose edges move by GLITCH_STEPS after six kicks, on ck and ckb in turn. The fourth
    kick's pulse peaks 1 ps after ckb's falling crossing, and with glitch ckb is pushed back over its mid-level for
    about a picosecond there, as at ss, 0.665 V and -40 C."""
    period = GLITCH_PERIOD
    origin = 2e-9
    kicks, shift = [], 0.0
    for index, (moved, fraction) in enumerate(zip(GLITCH_STEPS, GLITCH_FRACTIONS)):
        if fraction is None:
            # ck rises, and ckb falls, at whole cycles of (t - shift) / period
            crossing = (round((origin + 3 * index * period - shift) / period) + 0) * period + shift
            kicks.append(crossing + 1e-12)
        else:
            kicks.append(origin + (3 * index + fraction) * period)
        shift += moved
    time = np.arange(0.0, kicks[-1] + 5 * period, step)
    shift = sum(np.where(time >= kick, moved, 0.0) for kick, moved in zip(kicks, GLITCH_STEPS))
    cycles = (time - shift) / period

    def wave(lag=0.0):
        return 0.35 + 0.35 * np.tanh(6 * np.sin(2 * np.pi * (cycles - lag)))

    data = {"time": time, "ck": wave(), "ckb": wave(0.5)}
    data.update({noise.global_node(node): wave(lag) for node, lag in RING_LAGS.items()})
    if glitch:
        data["ckb"] = data["ckb"] + 0.2 * np.exp(-((time - kicks[3] + 0.3e-12) / 0.3e-12) ** 2)
    plan = [{"node": ("ck", "ckb")[index % 2], "charge": noise.KICK_CHARGE, "time": kick, "role": "isf"}
            for index, kick in enumerate(kicks)]
    return data, {"plan": plan, "period": period}, kicks


def test_glitch_record_holds_one_glitch_on_ckb():
    data, _, kicks = glitch_record()
    clean, _, _ = glitch_record(glitch=False)
    both = noise.crossing_times(data, "ckb", "both", start=noise.SETTLE / 2)
    extra = both[~np.isin(both, noise.crossing_times(clean, "ckb", "both", start=noise.SETTLE / 2))]
    assert extra.size == 3
    assert np.all(np.abs(extra - kicks[3]) < 1.5e-12)
    assert np.ptp(extra) < 0.1 * GLITCH_PERIOD


def test_glitch_does_not_shift_the_kick_steps():
    data, setup, _ = glitch_record()
    clean, _, _ = glitch_record(glitch=False)
    found = [kick["step"] for kick in noise.analyse_kicks(data, setup)[0]]
    expected = [kick["step"] for kick in noise.analyse_kicks(clean, setup)[0]]
    assert found == pytest.approx(expected, abs=1e-17)
    assert found == pytest.approx(GLITCH_STEPS, abs=0.02e-12)
    for node in ("ck", "ckb"):
        assert np.array_equal(noise.crossing_times(data, node, "rise", noise.SETTLE / 2, 0.1 * GLITCH_PERIOD),
                              noise.crossing_times(clean, node, "rise", noise.SETTLE / 2))


def test_glitch_counted_as_an_edge_shifts_a_step(monkeypatch):
    """The record bites: taken as edges, the glitch's crossings move a step by a sizeable share of a period."""
    data, setup, _ = glitch_record()
    monkeypatch.setattr(noise, "GLITCH_SHARE", 1e-6)
    found = np.array([kick["step"] for kick in noise.analyse_kicks(data, setup)[0]])
    assert np.max(np.abs(found - np.array(GLITCH_STEPS))) > 0.1 * GLITCH_PERIOD


def test_clean_record_keeps_its_crossings():
    data, _, _ = glitch_record(glitch=False)
    for node in ("ck", "ckb", "xvco.p0"):
        for edge in ("rise", "fall", "both"):
            plain = noise.crossing_times(data, node, edge, noise.SETTLE / 2)
            assert np.array_equal(noise.crossing_times(data, node, edge, noise.SETTLE / 2, 0.1 * GLITCH_PERIOD), plain)


@pytest.mark.parametrize("times, rising, kept", [
    ([1.0, 2.0, 2.05, 2.1, 3.0], [1, 0, 1, 0, 1], [1.0, 2.1, 3.0]),
    ([1.0, 2.0, 2.05, 3.0], [1, 0, 1, 0], [1.0, 3.0]),
    ([1.0, 1.5, 2.0], [1, 0, 1], [1.0, 1.5, 2.0]),
    ([], [], []),
])
def test_close_crossings_drop_in_pairs_from_the_earliest(times, rising, kept):
    found, directions, dropped = noise.without_glitches(np.array(times) * 1e-9, np.array(rising, bool), 0.1e-9)
    assert found == pytest.approx(np.array(kept) * 1e-9, abs=0)
    assert found.size + dropped.size == len(times) and directions.size == found.size


@pytest.mark.parametrize("times, gap", [([2.0, 1.0], 0.1e-9), ([1.0, float("nan")], 0.1e-9), ([1.0, 2.0], 0.0),
                                        ([1.0, 2.0], float("nan"))])
def test_glitch_filter_of_garbled_crossings_fails(times, gap):
    with pytest.raises(noise.NoiseError):
        noise.without_glitches(np.array(times) * 1e-9, np.ones(len(times), bool), gap)


@pytest.mark.parametrize("change", ["empty", "nan", "short", "before"])
def test_crossings_of_a_garbled_or_empty_record_fail(change):
    data, setup, _ = glitch_record(glitch=False, step=0.5e-12)
    if change == "empty":
        data = {key: np.array([]) for key in data}
    elif change == "nan":
        data["ckb"] = np.where(data["time"] > 3e-9, np.nan, data["ckb"])
    elif change == "short":
        data["ck"] = data["ck"][:-5]
    else:
        data = {key: values[data["time"] < 0.5e-9] for key, values in data.items()}
    with pytest.raises((noise.NoiseError, noise.measure.MeasureError)):
        noise.analyse_kicks(data, setup)
