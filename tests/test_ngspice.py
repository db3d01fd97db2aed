import pathlib

import numpy as np
import pytest

from pllsim import measure, ngspice
from pllsim.ngspice import SimulationError

CASES = pathlib.Path(__file__).parent / "cases"
MODELS = "/opt/pdk/asap7/models/ngspice/7nm_TT.pm"
TAU = 1e-9


def rc_deck(stop):
    return "\n".join([
        "rc step",
        "v1 in 0 pwl(0 0 1p 1)",
        "r1 in out 1k",
        "c1 out 0 1p",
        ngspice.control_block(f"tran 1p {stop}", "v(out) v(in) v1#branch", "rc"),
        ".end",
    ])


def inverter_deck(model="nmos_lvt"):
    return "\n".join([
        "inverter on the kit models",
        f'.include "{MODELS}"',
        "vdd vdd 0 0.7",
        "vin in 0 pulse(0 0.7 100p 20p 20p 180p 500p)",
        f"nn1 out in 0 0 {model} nfin=2",
        "np1 out in vdd vdd pmos_lvt nfin=2",
        "cload out 0 1f",
        ngspice.control_block("tran 0.5p 2.6n", "v(in) v(out)", "inverter"),
        ".end",
    ])


# reading wrdata files

def test_read_wrdata_case():
    data = ngspice.read_wrdata(CASES / "rc_step.dat")

    assert sorted(data) == ["i(v1)", "in", "out", "time"]
    assert len(data["time"]) == 5
    assert data["time"][-1] == pytest.approx(1e-9)
    assert data["out"][-1] == pytest.approx(1 - np.exp(-1), abs=1e-3)
    np.testing.assert_allclose(data["i(v1)"], (data["out"] - data["in"]) / 1e3, atol=1e-12)


@pytest.mark.parametrize("case, message", [
    ("empty.dat", "empty"),
    ("garbled_line.dat", "line 5"),
    ("missing_column.dat", "line 6"),
    ("no_header.dat", "not vector names"),
    ("not_finite.dat", "not finite"),
    ("repeated_name.dat", "both read as out"),
])
def test_read_wrdata_rejects(case, message):
    with pytest.raises(SimulationError, match=message):
        ngspice.read_wrdata(CASES / case)


def test_read_wrdata_rejects_a_header_alone(tmp_path):
    path = tmp_path / "header.dat"
    path.write_text((CASES / "rc_step.dat").read_text().splitlines()[0] + "\n")
    with pytest.raises(SimulationError, match="fewer than two rows"):
        ngspice.read_wrdata(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        ngspice.read_wrdata(tmp_path / "absent.dat")


# runs that pass

def test_run_rc_step(folder):
    data = ngspice.run(rc_deck("3n"), folder, "rc", stop=3e-9)

    assert (folder / "rc.log").is_file()
    assert data["cpu_seconds"] >= 0
    assert data["time"][-1] == pytest.approx(3e-9)
    assert np.interp(TAU, data["time"], data["out"]) == pytest.approx(1 - np.exp(-1), abs=2e-3)
    # the source ramps over 1 ps, so the step starts 0.5 ps late
    half = measure.crossings(data["time"], data["out"], 0.5)
    assert half == pytest.approx([TAU * np.log(2) + 0.5e-12], rel=1e-4)


def test_run_inverter_on_the_kit_models(folder):
    data = ngspice.run(inverter_deck(), folder, "inverter", stop=2.6e-9)
    time, source, output = data["time"], data["in"], data["out"]

    assert output.max() > 0.68 and output.min() < 0.02
    assert measure.frequency(time, output, 0.35) == pytest.approx(2e9, rel=1e-3)
    assert measure.duty(time, source, 0.35) == pytest.approx(0.4, abs=1e-3)
    assert measure.duty(time, output, 0.35) == pytest.approx(0.6, abs=0.03)

    # the output rises a gate delay after the input falls, 144 degrees after its rise
    forward = measure.phase(time, source, output, 0.35)
    backward = measure.phase(time, output, source, 0.35)
    assert 144 < forward < 160
    assert forward + backward == pytest.approx(360, abs=1e-6)


def checked_rc_deck(stop, checks):
    return "\n".join([
        "rc step",
        "v1 in 0 pwl(0 0 1p 1)",
        "r1 in out 1k",
        "c1 out 0 1p",
        ngspice.checkpoint_block(f"tran 1p {stop}", "v(out) v(in)", "rc", checks, "v(out)"),
        ".end",
    ])


def test_run_reads_each_checkpoint_while_running(folder):
    seen = []
    data = ngspice.run(checked_rc_deck("3n", [2e-9, 1e-9]), folder, "rc", stop=3e-9,
                       watch=lambda partial: seen.append(partial), poll=0.01)

    # in order of time, each a whole record up to its checkpoint and no further
    assert [partial["time"][-1] for partial in seen] == pytest.approx([1e-9, 2e-9], rel=1e-3)
    assert all(set(partial) == {"time", "out"} for partial in seen)
    assert data["time"][-1] == pytest.approx(3e-9)
    assert np.interp(TAU, data["time"], data["out"]) == pytest.approx(1 - np.exp(-1), abs=2e-3)
    early = seen[0]
    assert np.interp(0.5e-9, early["time"], early["out"]) == pytest.approx(
        np.interp(0.5e-9, data["time"], data["out"]), abs=1e-9)


def test_a_watched_vector_must_be_saved():
    with pytest.raises(SimulationError, match="watched"):
        ngspice.checkpoint_block("tran 1p 1n", "v(out)", "rc", [0.5e-9], "v(in)")


def test_a_failing_watch_stops_the_run(folder):
    def watch(partial):
        raise ValueError("seen enough")

    with pytest.raises(ValueError, match="seen enough"):
        ngspice.run(checked_rc_deck("3n", [1e-9]), folder, "rc", stop=3e-9, watch=watch, poll=0.01)


def test_a_watch_that_fails_after_the_run_has_ended_raises_its_own_error(folder):
    def watch(partial):
        raise ValueError("seen enough")

    # the short run ends within the first poll, so the watch first sees a run that is already reaped
    with pytest.raises(ValueError, match="seen enough"):
        ngspice.run(checked_rc_deck("3n", [1e-9]), folder, "rc", stop=3e-9, watch=watch, poll=2.0)


def test_a_cancelled_run_raises_with_its_cpu_seconds(folder):
    import threading
    cancel = threading.Event()
    cancel.set()
    with pytest.raises(ngspice.Cancelled) as stopped:
        ngspice.run(rc_deck("2u"), folder, "rc", stop=2e-6, cancel=cancel, poll=0.01)
    assert stopped.value.cpu_seconds >= 0
    assert not (folder / "rc.dat").is_file()


def named_rc_deck(stop, name):
    return rc_deck(stop).replace('"rc"', f'"{name}"').replace("rc.dat", f"{name}.dat")


def test_spent_adds_up_the_cpu_seconds_of_ended_runs_by_name(folder, monkeypatch):
    monkeypatch.setattr(ngspice, "_ledger", [])
    first = ngspice.run(named_rc_deck("3n", "div_one"), folder, "div_one", stop=3e-9)
    second = ngspice.run(named_rc_deck("3n", "div_two"), folder, "div_two", stop=3e-9)
    other = ngspice.run(named_rc_deck("3n", "vco_one"), folder, "vco_one", stop=3e-9)
    assert ngspice.spent("div_") == pytest.approx(first["cpu_seconds"] + second["cpu_seconds"])
    assert ngspice.spent() == pytest.approx(first["cpu_seconds"] + second["cpu_seconds"] + other["cpu_seconds"])
    assert ngspice.spent("settle") == 0


def test_runs_lists_each_ended_run_once_in_order(folder, monkeypatch):
    monkeypatch.setattr(ngspice, "_ledger", [])
    first = ngspice.run(named_rc_deck("3n", "div_one"), folder, "div_one", stop=3e-9)
    with pytest.raises(SimulationError):
        ngspice.run(named_rc_deck("3n", "div_short"), folder, "div_short", stop=5e-9)
    listed = ngspice.runs()
    assert [name for name, _ in listed] == ["div_one", "div_short"]
    assert listed[0][1] == pytest.approx(first["cpu_seconds"])
    listed.clear()
    assert len(ngspice.runs()) == 2


def test_spent_counts_cancelled_and_failed_runs(folder, monkeypatch):
    import threading
    monkeypatch.setattr(ngspice, "_ledger", [])
    cancel = threading.Event()
    cancel.set()
    with pytest.raises(ngspice.Cancelled):
        ngspice.run(named_rc_deck("2u", "div_cancelled"), folder, "div_cancelled", stop=2e-6, cancel=cancel, poll=0.01)
    with pytest.raises(SimulationError):
        ngspice.run(named_rc_deck("3n", "div_short"), folder, "div_short", stop=5e-9)
    assert [name for name, _ in ngspice._ledger] == ["div_cancelled", "div_short"]


# runs that must fail

def test_run_unknown_model(folder):
    with pytest.raises(SimulationError, match="(?i)error on line"):
        ngspice.run(inverter_deck("nmos_missing"), folder, "inverter", stop=2.6e-9)


def test_run_transient_abort_with_exit_code_zero(folder):
    # the voltage runs away near 1 ns, and quit makes ngspice exit 0 with a partial file
    deck = "\n".join([
        "runaway",
        "b1 0 out i = 1e-3 * v(out) * v(out)",
        "c1 out 0 1p ic=1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 1p 5n uic",
        "wrdata runaway.dat v(out)",
        "quit",
        ".endc",
        ".end",
    ])
    with pytest.raises(SimulationError, match="(?i)timestep too small"):
        ngspice.run(deck, folder, "runaway", stop=5e-9)
    assert (folder / "runaway.dat").is_file()


def test_run_stops_short_of_the_stop_time(folder):
    with pytest.raises(SimulationError, match="stopped at 1e-09 s"):
        ngspice.run(rc_deck("1n"), folder, "rc", stop=2e-9)


def test_run_unknown_vector(folder):
    deck = rc_deck("1n").replace("wrdata rc.dat v(out)", "wrdata rc.dat v(missing)")
    with pytest.raises(SimulationError, match="no such vector"):
        ngspice.run(deck, folder, "rc")


def test_run_nonzero_exit_code(folder):
    deck = rc_deck("1n").replace(".endc", "quit 3\n.endc")
    with pytest.raises(SimulationError, match="exit code 3"):
        ngspice.run(deck, folder, "rc")
    assert (folder / "rc.dat").is_file()


def test_run_without_ngspice(folder, monkeypatch):
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(SimulationError, match="not on the PATH"):
        ngspice.run(rc_deck("1n"), folder, "rc")


def test_corner_outside_signoff(monkeypatch):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_AVT_MV_UM"):
        monkeypatch.delenv(variable, raising=False)
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER"):
        ngspice.corner_includes()
    with pytest.raises(SimulationError, match="avt_mv_um"):
        ngspice.corner_param("avt_mv_um")
    assert ngspice.corner_param("avt_mv_um", "1.1") == "1.1"


def test_a_failed_run_carries_its_cpu_seconds(folder):
    with pytest.raises(SimulationError) as stopped:
        ngspice.run(rc_deck("1n"), folder, "rc", stop=2e-9)
    assert "cpu_seconds" in vars(stopped.value) and stopped.value.cpu_seconds >= 0
    assert SimulationError("no run").cpu_seconds == 0.0
