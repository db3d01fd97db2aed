import math

import numpy as np
import pytest

from bench import pfdcp
from pllsim import characterise
from pllsim.measure import MeasureError

VDD = 0.7
PERIOD = 4e-9
REFERENCE = 250e6


def pulse_train(time, starts, widths, edge=10e-12):
    corners, levels = [0.0], [0.0]
    for start, width in zip(starts, widths):
        corners += [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners, levels)


# minimum_pulses

@pytest.mark.parametrize("up_width, dn_width", [(95e-12, 88e-12), (88e-12, 95e-12)])
def test_minimum_pulse_is_the_shorter_of_up_and_down(up_width, dn_width):
    starts = 1e-9 + PERIOD * np.arange(3)
    time = np.arange(0, 13e-9, 1e-12)
    up = pulse_train(time, starts, [up_width] * 3)
    dn = pulse_train(time, starts + 3e-12, [dn_width] * 3)
    found = pfdcp.minimum_pulses(time, up, dn, VDD / 2, starts - PERIOD / 2, PERIOD)
    assert found == pytest.approx(np.full(3, 88e-12), abs=0.1e-12)


def test_minimum_pulse_with_no_down_pulse_fails():
    starts = 1e-9 + PERIOD * np.arange(2)
    time = np.arange(0, 9e-9, 1e-12)
    up = pulse_train(time, starts, [90e-12] * 2)
    with pytest.raises(MeasureError):
        pfdcp.minimum_pulses(time, up, np.zeros_like(time), VDD / 2, starts - PERIOD / 2, PERIOD)


def test_minimum_pulse_with_no_window_fails():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(MeasureError):
        pfdcp.minimum_pulses(time, time * 0, time * 0, VDD / 2, [], PERIOD)


# cycle_charges and pump currents

@pytest.mark.parametrize("current", [33.6e-6, -1.7e-6])
def test_cycle_charge_of_a_known_pulse(current):
    time = np.arange(0, 12.5e-9, 1e-12)
    centres = np.array([2e-9, 6e-9, 10e-9])
    wave = current * (pulse_train(time, centres + 20e-12, [50e-12] * 3) / VDD)
    charges = pfdcp.cycle_charges(time, wave, centres, PERIOD)
    assert charges == pytest.approx(np.full(3, current * 50e-12), rel=2e-3)


def test_cycle_charge_outside_the_run_fails():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(MeasureError):
        pfdcp.cycle_charges(time, np.zeros_like(time), [3e-9], PERIOD)


def test_cycle_charge_of_a_garbled_current_fails():
    time = np.arange(0, 8e-9, 1e-12)
    current = np.zeros_like(time)
    current[100] = np.nan
    with pytest.raises(MeasureError):
        pfdcp.cycle_charges(time, current, [4e-9], PERIOD)


@pytest.mark.parametrize("amplitude", [33.6e-6, 1.67e-6])
def test_pump_current_from_a_known_charge(amplitude):
    # a 1 ns pulse of amplitude carries amplitude * 1 ns; the baseline leak is taken out
    time = np.arange(0, 8e-9, 2e-12)
    current = 2e-9 + amplitude * np.interp(time, [0, 1.99e-9, 2.01e-9, 2.99e-9, 3.01e-9, 8e-9], [0, 0, 1, 1, 0, 0])
    found = characterise.pulse_current(time, current, (1.5e-9, 4e-9), (0.5e-9, 1.5e-9), 1e-9)
    assert found == pytest.approx(amplitude, rel=1e-3)
    assert found != pytest.approx(2 * amplitude, rel=0.2)


# worst_mismatch

@pytest.mark.parametrize("order", [1, -1])
def test_worst_mismatch_in_either_order(order):
    currents = {"int at 0.200 V": (1.70e-6, 1.72e-6), "prop at 0.351 V": (33.5e-6, 34.2e-6),
                "int at 0.500 V": (1.62e-6, 1.60e-6)}
    currents = dict(list(currents.items())[::order])
    worst, label, shares = pfdcp.worst_mismatch(currents)
    assert label == "prop at 0.351 V"
    assert worst == pytest.approx(100 * 0.7 / 33.85, rel=1e-6)
    assert shares["int at 0.500 V"] == pytest.approx(100 * 0.02 / 1.61, rel=1e-6)
    assert shares["int at 0.200 V"] < 0


@pytest.mark.parametrize("up, down", [(1.0e-6, 1.1e-6), (1.1e-6, 1.0e-6)])
def test_worst_mismatch_is_unsigned_whichever_current_is_larger(up, down):
    worst, _, _ = pfdcp.worst_mismatch({"a": (up, down), "b": (1.0e-6, 1.01e-6)})
    assert worst == pytest.approx(100 * 0.1 / 1.05, rel=1e-6)


@pytest.mark.parametrize("currents", [{}, {"a": (1e-6, float("nan"))}, {"a": (1e-6, -1e-6)}, {"a": (0.0, 0.0)}])
def test_worst_mismatch_of_garbled_currents_fails(currents):
    with pytest.raises(MeasureError):
        pfdcp.worst_mismatch(currents)


# dead_zone

PHASES = np.array([0, 2.5, -2.5, 5, -5, 7.5, -7.5, 10, -10, 15, -15, 20, -20, 25, -25]) * 1e-12
SLOPE = 34e-6


def transfer(phases, zone, offset=0.0):
    return offset + SLOPE * np.sign(phases) * np.maximum(np.abs(phases) - zone, 0.0)


def test_dead_zone_of_a_linear_transfer_is_zero():
    assert pfdcp.dead_zone(PHASES, transfer(PHASES, 0.0, offset=-60e-18)) == 0.0


@pytest.mark.parametrize("zone", [5e-12, 7.5e-12, 8.8e-12, 14e-12])
def test_dead_zone_of_a_transfer_with_one(zone):
    found = pfdcp.dead_zone(PHASES, transfer(PHASES, zone))
    assert found == pytest.approx(zone, abs=1.3e-12)


def test_dead_zone_takes_the_wider_side():
    charges = np.where(PHASES > 0, transfer(PHASES, 10e-12), transfer(PHASES, 5e-12))
    assert pfdcp.dead_zone(PHASES, charges) == pytest.approx(10e-12, abs=1.3e-12)
    assert pfdcp.dead_zone(-PHASES, -charges) == pytest.approx(10e-12, abs=1.3e-12)


def test_dead_zone_of_a_falling_transfer_fails():
    with pytest.raises(MeasureError):
        pfdcp.dead_zone(PHASES, -transfer(PHASES, 0.0))


def test_dead_zone_with_points_missing_fails():
    keep = np.abs(PHASES) < 12e-12
    with pytest.raises(MeasureError):
        pfdcp.dead_zone(PHASES[keep], transfer(PHASES[keep], 0.0))


def test_dead_zone_of_a_garbled_transfer_fails():
    charges = transfer(PHASES, 0.0)
    charges[3] = np.nan
    with pytest.raises(MeasureError):
        pfdcp.dead_zone(PHASES, charges)


def test_transfer_slope_is_the_pump_current():
    slope, sides = pfdcp.transfer_slope(PHASES, transfer(PHASES, 0.0, offset=1e-16))
    assert slope == pytest.approx(SLOPE, rel=1e-9)
    assert sides == pytest.approx([SLOPE, SLOPE], rel=1e-9)


# zero_crossing

@pytest.mark.parametrize("sign", [1, -1])
def test_zero_crossing_of_an_offset_transfer(sign):
    charges = sign * (1.67e-6 * (PHASES - 2.4e-12))
    assert pfdcp.zero_crossing(PHASES, charges) == pytest.approx(2.4e-12, abs=1e-15)


def test_zero_crossing_that_never_comes_fails():
    with pytest.raises(MeasureError):
        pfdcp.zero_crossing(PHASES, 1e-18 + np.abs(PHASES))


# ripple_harmonics and spur

def ripple(time, amplitude, harmonic=1, phase=0.0):
    return 0.35 + amplitude * np.cos(2 * math.pi * harmonic * REFERENCE * time + phase)


def test_ripple_harmonic_of_a_cosine():
    time = np.arange(0, 12e-9, 0.5e-12)
    found = pfdcp.ripple_harmonics(time, ripple(time, 80e-6, 2, 0.3), 4e-9, PERIOD, 4)
    assert abs(found[1]) == pytest.approx(80e-6, rel=1e-4)
    assert abs(found[0]) < 1e-9
    assert np.angle(found[1]) == pytest.approx(0.3 + 2 * math.pi * 2 * REFERENCE * 4e-9 % (2 * math.pi), abs=1e-3)


def test_ripple_leaves_out_a_drift():
    time = np.arange(0, 12e-9, 0.5e-12)
    found = pfdcp.ripple_harmonics(time, ripple(time, 50e-6) + 1e3 * time * 1e-3, 4e-9, PERIOD, 3)
    assert abs(found[0]) == pytest.approx(50e-6, rel=1e-3)


def test_ripple_outside_the_run_fails():
    time = np.arange(0, 6e-9, 1e-12)
    with pytest.raises(MeasureError):
        pfdcp.ripple_harmonics(time, ripple(time, 1e-6), 4e-9, PERIOD, 3)


def test_ripple_of_a_garbled_signal_fails():
    time = np.arange(0, 12e-9, 1e-12)
    signal = ripple(time, 1e-6)
    signal[5] = np.inf
    with pytest.raises(MeasureError):
        pfdcp.ripple_harmonics(time, signal, 4e-9, PERIOD, 3)


def test_spur_of_a_known_fine_ripple():
    # 84 uV on fine at 1 GHz/V moves the oscillator by 84 kHz, beta / 2 = 84e3 / (2 * 250e6)
    time = np.arange(0, 12e-9, 0.5e-12)
    fine = pfdcp.ripple_harmonics(time, ripple(time, 84e-6), 4e-9, PERIOD, 5)
    coarse = pfdcp.ripple_harmonics(time, np.full_like(time, 0.35), 4e-9, PERIOD, 5)
    level, harmonic = pfdcp.spur(coarse, fine, 5e9, 1e9)
    assert harmonic == 1
    assert level == pytest.approx(20 * math.log10(84e3 / 500e6), abs=0.5)
    assert level == pytest.approx(-75.5, abs=0.5)


def test_spur_divides_by_the_harmonic():
    # the same ripple at the second harmonic gives half the phase deviation, 6 dB lower
    time = np.arange(0, 12e-9, 0.5e-12)
    flat = pfdcp.ripple_harmonics(time, np.full_like(time, 0.35), 4e-9, PERIOD, 3)
    first = pfdcp.spur(flat, pfdcp.ripple_harmonics(time, ripple(time, 84e-6, 1), 4e-9, PERIOD, 3), 5e9, 1e9)[0]
    second, harmonic = pfdcp.spur(flat, pfdcp.ripple_harmonics(time, ripple(time, 84e-6, 2), 4e-9, PERIOD, 3),
                                  5e9, 1e9)
    assert harmonic == 2
    assert first - second == pytest.approx(20 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("phase, expected", [(0.0, 2.0), (math.pi, 0.0)])
def test_spur_adds_the_paths_as_phasors(phase, expected):
    # 20 uV on coarse at 5 GHz/V equals 100 uV on fine at 1 GHz/V, so in phase they double and opposed they
    # cancel down to the fine path's 1 uV of extra ripple
    time = np.arange(0, 12e-9, 0.5e-12)
    coarse = pfdcp.ripple_harmonics(time, ripple(time, 20e-6, 1, phase), 4e-9, PERIOD, 2)
    fine = pfdcp.ripple_harmonics(time, ripple(time, 101e-6), 4e-9, PERIOD, 2)
    level, _ = pfdcp.spur(coarse, fine, 5e9, 1e9)
    deviation = (expected * 100.5e3 if expected else 1e3)
    assert level == pytest.approx(20 * math.log10(deviation / 500e6), abs=0.5)


def test_spur_with_a_gain_not_positive_fails():
    with pytest.raises(MeasureError):
        pfdcp.spur(np.ones(3) * 1e-6, np.ones(3) * 1e-6, 5e9, -1e9)


def test_spur_of_no_ripple_fails():
    with pytest.raises(MeasureError):
        pfdcp.spur(np.zeros(3), np.zeros(3), 5e9, 1e9)


# ring_frequency

def ring(time, frequency, start=0.0):
    return np.where(time >= start, VDD / 2 * (1 + np.sin(2 * math.pi * frequency * (time - start))), 0.0)


def test_ring_frequency_of_a_known_ring():
    time = np.arange(0, 10e-9, 0.5e-12)
    found = pfdcp.ring_frequency(time, ring(time, 7.75e9), 4e-9, 8e-9, VDD / 2, 7.7e9, 0.03)
    assert found == pytest.approx(7.75e9, rel=1e-3)


@pytest.mark.parametrize("frequency, expected", [(7.75e9, 3.875e9), (3.875e9, 7.75e9)])
def test_ring_frequency_off_by_a_factor_of_two_fails(frequency, expected):
    time = np.arange(0, 10e-9, 0.5e-12)
    with pytest.raises(MeasureError):
        pfdcp.ring_frequency(time, ring(time, frequency), 4e-9, 8e-9, VDD / 2, expected, 0.03)


def test_ring_frequency_of_a_ring_that_starts_late_fails():
    time = np.arange(0, 10e-9, 0.5e-12)
    with pytest.raises(MeasureError):
        pfdcp.ring_frequency(time, ring(time, 7.75e9, 6e-9), 4e-9, 8e-9, VDD / 2, 7.75e9, 0.03)


def test_ring_frequency_of_a_stopped_ring_fails():
    time = np.arange(0, 10e-9, 0.5e-12)
    with pytest.raises(MeasureError):
        pfdcp.ring_frequency(time, np.full_like(time, VDD), 4e-9, 8e-9, VDD / 2, 7.75e9, 0.03)


# oscillator_load

@pytest.mark.parametrize("band, levels", [(11, ["{vdd}", "{vdd}", "0", "{vdd}"]), (4, ["0", "0", "{vdd}", "0"])])
def test_oscillator_load_sets_the_band_bits(band, levels):
    lines = "\n".join(pfdcp.oscillator_load(band)).splitlines()
    assert [line.split()[-1] for line in lines if line.startswith("Vband")] == levels
    assert any(line.startswith("Xosc vddosc vss coarse fine vbn band0 band1 band2 band3 ck ckb") for line in lines)


# ring_average

def test_ring_average_takes_out_the_ring_and_keeps_the_ripple():
    time = np.arange(0, 12e-9, 0.5e-12)
    signal = ripple(time, 84e-6) + 1e-3 * np.sin(2 * math.pi * 7.76e9 * time)
    raw = abs(pfdcp.ripple_harmonics(time, signal, 4e-9, PERIOD, 1)[0])
    averaged = pfdcp.ring_average(time, signal, 1 / 7.76e9)
    found = abs(pfdcp.ripple_harmonics(*averaged, 4e-9, PERIOD, 1)[0]) / np.sinc(REFERENCE / 7.76e9)
    assert found == pytest.approx(84e-6, rel=0.01)
    assert abs(raw - 84e-6) > 5e-6


def test_ring_average_of_a_garbled_signal_fails():
    time = np.arange(0, 12e-9, 0.5e-12)
    signal = ripple(time, 84e-6)
    signal[7] = np.nan
    with pytest.raises(MeasureError):
        pfdcp.ring_average(time, signal, 1 / 7.76e9)


def test_ring_average_wider_than_the_run_fails():
    time = np.arange(0, 1e-9, 0.5e-12)
    with pytest.raises(MeasureError):
        pfdcp.ring_average(time, ripple(time, 84e-6), 0.6e-9)


# detector runs that stop on a step too small

@pytest.fixture
def lock_deck(tmp_path, monkeypatch):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / variable
        path.write_text("* corner\n")
        monkeypatch.setenv(variable, str(path))
    return pfdcp.detector_deck("pfdcp_lock", [1e-12] * 12, 0.35, 0.35, band=7)


def fake_runs(monkeypatch, failing, message="doAnalyses: TRAN:  Timestep too small; time = 1.79871e-08, timestep = 1.25e-20"):
    """A fake simulation that fails with message under the step limits in failing, each run taking 100 CPU s.
    Returns the limits tried and the lines logged."""
    tried, logged = [], []

    def simulate(deck, folder, name, stop=None):
        line = [line for line in deck.splitlines() if line.startswith("tran ")]
        assert len(line) == 1 and line[0].endswith(" uic")
        tried.append(line[0].split()[4])
        if tried[-1] in failing:
            error = characterise.ngspice.SimulationError(f"{name}: {message}")
            error.cpu_seconds = 100.0
            raise error
        return {"time": np.array([0.0, stop]), "cpu_seconds": 100.0}

    monkeypatch.setattr(characterise, "simulate", simulate)
    monkeypatch.setattr(characterise, "log", logged.append)
    return tried, logged


def test_detector_deck_runs_first_under_two_picoseconds(monkeypatch, lock_deck):
    deck, stop = lock_deck
    tried, logged = fake_runs(monkeypatch, set())
    data = pfdcp.simulate_detector(deck, ".", "pfdcp_lock", stop)
    assert tried == ["2e-12"] and not logged
    assert data["cpu_seconds"] == 100.0
    assert f"\ntran 1p {stop:.6e} 0 1p uic\n" in deck
    assert f"{stop:.6e}" == "4.900000e-08"


def test_detector_run_stopped_at_two_picoseconds_runs_again_at_one(monkeypatch, lock_deck):
    deck, stop = lock_deck
    tried, logged = fake_runs(monkeypatch, {"2e-12"})
    data = pfdcp.simulate_detector(deck, ".", "pfdcp_lock", stop)
    assert tried == ["2e-12", "1p"]
    assert data["cpu_seconds"] == 200.0
    # the retry's line names the run and the step, and no " = " with a number that signoff would read
    assert len(logged) == 1 and logged[0].startswith("pfdcp_lock: ") and "2 ps" in logged[0] and " = " not in logged[0]


def test_detector_run_stopped_at_one_picosecond_fails(monkeypatch, lock_deck):
    deck, stop = lock_deck
    tried, _ = fake_runs(monkeypatch, {"2e-12", "1p"})
    with pytest.raises(characterise.ngspice.SimulationError, match="(?i)timestep too small"):
        pfdcp.simulate_detector(deck, ".", "pfdcp_lock", stop)
    assert tried == ["2e-12", "1p"]


@pytest.mark.parametrize("message", ["no such vector v(ck)", "the transient stopped at 1.7e-08 s, before 4.9e-08 s",
                                     "exit code 1"])
def test_detector_run_is_not_retried_on_other_errors(monkeypatch, lock_deck, message):
    deck, stop = lock_deck
    tried, logged = fake_runs(monkeypatch, {"2e-12"}, message)
    with pytest.raises(characterise.ngspice.SimulationError, match=message.split()[0]):
        pfdcp.simulate_detector(deck, ".", "pfdcp_lock", stop)
    assert tried == ["2e-12"] and not logged
