import subprocess

import pytest

from pllsim import logic_rtl

TESTBENCHES = logic_rtl.LOGIC / "tb"

# outputs: en hold pump band[3:0] trim[3:0] m0 m1 lock reg_rdata[7:0]
STUB = """`timescale 1ps/1fs
module weiqpll_ctrl (
  input logic ref_clk, rst_n, vdiv, odiv, fb, reg_we,
  input logic [2:0] reg_addr,
  input logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic en, hold, pump,
  output logic [3:0] band, trim,
  output logic m0, m1, lock
);
  assign reg_rdata = reg_addr == 3'd5 ? 8'b0000_00x0 : 8'd0;
  assign {en, hold, pump} = 3'b010;
  assign band = 4'bz010;
  assign trim = 4'd8;
  assign m0 = 1'b1;
  assign m1 = 1'b0;
  assign lock = 1'bx;
endmodule
"""

LATCH = """module weiqpll_ctrl (input logic gate, input logic d, output logic q);
  always_latch if (gate) q = d;
endmodule
"""


def simulate(folder, testbench, *plusargs):
    image = folder / f"{testbench}.vvp"
    sources = [*map(str, logic_rtl.rtl_sources()), str(TESTBENCHES / f"{testbench}.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], check=True, capture_output=True, text=True)
    verdicts = [line for line in result.stdout.splitlines() if line.startswith(testbench + " ")]
    assert len(verdicts) == 1, result.stdout
    return verdicts[0]


def test_reset_leaves_no_output_unknown(tmp_path):
    assert logic_rtl.reset_test(tmp_path) == 0


def test_reset_test_counts_each_unknown_bit_once(tmp_path):
    stub = tmp_path / "stub.sv"
    stub.write_text(STUB)

    # band[3] floats, lock is X, and reg_rdata[1] is X at one address only
    assert logic_rtl.reset_test(tmp_path / "run", sources=[stub]) == 3


def test_reset_test_fails_on_a_garbled_source(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text(STUB.replace("endmodule", ""))
    with pytest.raises(logic_rtl.LogicError, match="iverilog"):
        logic_rtl.reset_test(tmp_path / "run", sources=[broken])


def test_reset_test_fails_when_the_count_is_not_printed(tmp_path):
    stub = tmp_path / "stub.sv"
    stub.write_text(STUB.replace("endmodule", "  initial #1 $finish;\nendmodule"))
    with pytest.raises(logic_rtl.LogicError, match="0 reset_unknowns lines"):
        logic_rtl.reset_test(tmp_path / "run", sources=[stub])


def test_reset_test_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic_rtl.LogicError, match="iverilog is not on PATH"):
        logic_rtl.reset_test(tmp_path / "run")


def test_synthesis_has_no_latch(tmp_path):
    result = logic_rtl.synth_check(tmp_path)
    assert result["latches"] == 0
    assert result["flops"] > 100
    assert result["cells"] > result["flops"]


def test_synthesis_check_sees_a_latch(tmp_path):
    source = tmp_path / "latch.sv"
    source.write_text(LATCH)
    assert logic_rtl.synth_check(tmp_path / "run", sources=[source])["latches"] == 1


def test_synthesis_check_fails_on_a_garbled_source(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text(LATCH.replace(";", "", 1))
    with pytest.raises(logic_rtl.LogicError, match="yosys"):
        logic_rtl.synth_check(tmp_path / "run", sources=[source])


@pytest.mark.parametrize("plusargs", [(), ("+jitter_ps=0",), ("+offset_ps=40", "+jitter_ps=3")])
def test_lock_detector(tmp_path, plusargs):
    assert simulate(tmp_path, "lock_detect_tb", *plusargs) == "lock_detect_tb pass"


def test_lock_detector_fails_with_feedback_on_the_sampling_edge(tmp_path):
    # a feedback edge on the falling edge of the reference is read on either side of it
    verdict = simulate(tmp_path, "lock_detect_tb", "+offset_ps=-2000", "+jitter_ps=1")
    assert verdict.startswith("lock_detect_tb fail:")


def test_gray_crossing(tmp_path):
    assert simulate(tmp_path, "gray_sync_tb") == "gray_sync_tb pass"


def test_verilator_lint_is_clean():
    sources = map(str, logic_rtl.rtl_sources())
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", logic_rtl.TOP, *sources],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
