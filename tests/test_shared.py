import numpy as np
import pytest

from pllsim import shared
from pllsim.ngspice import SimulationError

MODELS = "/opt/pdk/asap7/models/ngspice/7nm_TT.pm"
TAU = 1e-9
RC = "\n".join(["rc step", "v1 in 0 pwl(0 0 1p 1)", "r1 in out 1k", "c1 out 0 1p", ".end"])


def half_way(data):
    return data["out"][-1] > 0.5


def test_stops_at_the_first_check_that_is_done(folder):
    checks = [0.25e-9 * k for k in range(1, 20)]
    data = shared.run_until(RC, folder, "rc", "tran 1p 5n", 5e-9, ["v(out)"], checks, half_way)

    # out passes half at tau ln 2 = 0.69 ns, so the check at 0.75 ns is the first that is done
    assert data["ended_early"]
    assert data["time"][-1] == pytest.approx(0.75e-9, abs=5e-12)
    assert data["out"][-1] == pytest.approx(1 - np.exp(-0.75), abs=3e-3)
    assert data["cpu_seconds"] >= 0
    assert (folder / "rc.log").is_file() and (folder / "rc.sp").is_file()


def test_runs_to_the_end_when_never_done(folder):
    data = shared.run_until(RC, folder, "rc", "tran 1p 3n", 3e-9, ["v(out)", "v(in)"], [1e-9, 2e-9], lambda data: False)

    assert not data["ended_early"]
    assert data["time"][-1] == pytest.approx(3e-9)
    assert np.interp(TAU, data["time"], data["out"]) == pytest.approx(1 - np.exp(-1), abs=2e-3)
    assert data["in"][-1] == pytest.approx(1.0)


def test_done_is_asked_only_at_the_checks(folder):
    asked = []

    def record(data):
        asked.append(data["time"][-1])
        return False

    shared.run_until(RC, folder, "rc", "tran 1p 2n", 2e-9, ["v(out)"], [1.5e-9, 0.5e-9], record)
    assert asked == pytest.approx([0.5e-9, 1.5e-9], abs=5e-12)


def test_runs_one_after_another_on_the_kit_models(folder):
    # the library holds one circuit at a time, so a second run must not see the first
    inverter = "\n".join([
        "inverter", f'.include "{MODELS}"', "vdd vdd 0 0.7", "vin in 0 pulse(0 0.7 100p 20p 20p 180p 500p)",
        "nn1 out in 0 0 nmos_lvt nfin=2", "np1 out in vdd vdd pmos_lvt nfin=2", "cload out 0 1f", ".end"])
    first = shared.run_until(inverter, folder, "inv", "tran 0.5p 1n", 1e-9, ["v(out)"], [], lambda data: False)
    second = shared.run_until(RC, folder, "rc", "tran 1p 1n", 1e-9, ["v(out)"], [], lambda data: False)
    assert first["out"].max() > 0.68 and first["out"].min() < 0.02
    assert second["out"][-1] == pytest.approx(1 - np.exp(-1), abs=2e-3)


def test_unknown_model_fails(folder):
    deck = "\n".join(["missing model", f'.include "{MODELS}"', "vdd vdd 0 0.7",
                      "nn1 vdd vdd 0 0 nmos_missing nfin=2", ".end"])
    with pytest.raises(SimulationError, match="(?i)error on line|unable to find"):
        shared.run_until(deck, folder, "bad", "tran 1p 1n", 1e-9, ["v(vdd)"], [], lambda data: False)


def test_transient_abort_fails(folder):
    runaway = "\n".join(["runaway", "b1 0 out i = 1e-3 * v(out) * v(out)", "c1 out 0 1p ic=1", ".end"])
    with pytest.raises(SimulationError, match="(?i)timestep too small"):
        shared.run_until(runaway, folder, "runaway", "tran 1p 5n uic", 5e-9, ["v(out)"], [2e-9], lambda data: False)


def test_unknown_vector_fails(folder):
    with pytest.raises(SimulationError, match="no such vector"):
        shared.run_until(RC, folder, "rc", "tran 1p 1n", 1e-9, ["v(missing)"], [], lambda data: False)


def test_control_block_or_missing_end_fails(folder):
    with pytest.raises(SimulationError, match="control"):
        shared.run_until(RC.replace(".end", ".control\ntran 1p 1n\n.endc\n.end"), folder, "rc", "tran 1p 1n", 1e-9,
                         ["v(out)"], [], lambda data: False)
    with pytest.raises(SimulationError, match=r"\.end"):
        shared.run_until(RC.replace(".end", ""), folder, "rc", "tran 1p 1n", 1e-9, ["v(out)"], [], lambda data: False)


def test_a_run_after_a_failure_still_works(folder):
    with pytest.raises(SimulationError):
        shared.run_until(RC, folder, "rc", "tran 1p 1n", 1e-9, ["v(missing)"], [], lambda data: False)
    data = shared.run_until(RC, folder, "rc", "tran 1p 1n", 1e-9, ["v(out)"], [], lambda data: False)
    assert data["time"][-1] == pytest.approx(1e-9)
