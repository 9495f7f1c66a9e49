# Icarus helper and logic bench tests
import pytest

from benches import icarus, logic

SOURCE = """module top;
  initial begin
    if ($test$plusargs("fail")) $fatal(1, "stopped on request");
    if ($test$plusargs("complain")) $error("complaint");
    if ($test$plusargs("stop")) $stop;
    if ($test$plusargs("value")) begin
      int value;
      void'($value$plusargs("value=%d", value));
      $display("value = %0d", value);
    end
    $display("done");
    $finish;
  end
endmodule
"""


def compiled(tmp_path):
    source = tmp_path / "top.sv"
    source.write_text(SOURCE)
    return icarus.build([source], "top", tmp_path / "run", "top")


def test_run_returns_the_log_with_plusargs(tmp_path):
    image = compiled(tmp_path)
    print(f"built {image}")
    text = icarus.run(image, tmp_path / "run", "plain", {"value": 42, "verbose": None})
    assert "value = 42" in text and "done" in text
    assert (tmp_path / "run/plain.log").read_text() == text


@pytest.mark.parametrize("plusarg", ["fail", "complain", "stop"])
def test_run_fails_on_fatal_error_or_missing_finish(tmp_path, plusarg):
    image = compiled(tmp_path)
    with pytest.raises(icarus.IcarusError, match="see"):
        icarus.run(image, tmp_path / "run", plusarg, {plusarg: None})


def test_build_fails_on_bad_source_and_names_the_log(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; wire x = ; endmodule\n")
    with pytest.raises(icarus.IcarusError, match="broken.build.log"):
        icarus.build([source], "broken", tmp_path, "broken")
    with pytest.raises(icarus.IcarusError, match="missing"):
        icarus.build([tmp_path / "absent.sv"], "absent", tmp_path, "absent")


def test_missing_tools_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    source = tmp_path / "top.sv"
    source.write_text(SOURCE)
    with pytest.raises(icarus.IcarusError, match="iverilog not found"):
        icarus.build([source], "top", tmp_path, "top")
    with pytest.raises(icarus.IcarusError, match="vvp not found"):
        icarus.run(tmp_path / "top.vvp", tmp_path, "top")


PORTS = """module maistep_ctrl (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic [4:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       reg_en, preset_en, pump_en, div_hold,
  output logic [4:0] band,
  output logic [3:0] icp,
  output logic [2:0] nsel,
  output logic       gate,
  input  logic       q0, q1, q2,
  input  logic       fb,
  output logic       lock
);
  assign {reg_en, preset_en, pump_en, gate} = 4'b0000;
  assign div_hold = 1'b1;
  assign band = 5'd16;
  assign icp = 4'd5;
  assign nsel = 3'd7;
"""

# lock floats and one register reads unknown in all four counts
FLOATING_STUB = PORTS + """  assign lock = 1'bz;
  assign reg_rdata = reg_addr == 5'h05 ? 8'hxx : 8'h00;
endmodule
"""

# lock is reset only on a clock edge, so it stays unknown in the case whose clock was stopped
SYNCHRONOUS_STUB = PORTS + """  assign reg_rdata = 8'h00;
  always_ff @(posedge clk_ref)
    if (!rst_n)
      lock <= 1'b0;
endmodule
"""


def stub(tmp_path, text):
    path = tmp_path / "maistep_ctrl.sv"
    path.write_text(text)
    return path


def test_unknown_outputs_reads_the_final_line():
    text = "reset test: clocked, after release: 3 unknown bits\nunknown_outputs = 12\n$finish called at 43400 (1ps)\n"
    assert logic.unknown_outputs(text) == 12
    assert logic.unknown_outputs("unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "reset test: clocked, after release: 0 unknown bits\n",
    "unknown_outputs = \n",
    "unknown_outputs = x\n",
    "unknown_outputs = 3 bits\n",
    "unknown_outputs = -1\n",
    "unknown_outputs=2\n",
    "unknown_outputs = 1\nunknown_outputs = 1\n",
])
def test_unknown_outputs_refuses_missing_repeated_or_garbled_lines(text):
    with pytest.raises(logic.LogicError):
        logic.unknown_outputs(text)


def test_reset_test_of_the_logic_leaves_no_output_unknown(tmp_path):
    print("running the reset test on rtl/maistep_ctrl.sv")
    assert logic.reset_test(tmp_path) == 0
    text = (tmp_path / "reset.log").read_text()
    assert text.count("reset test: ") == 5


def test_reset_test_counts_every_floating_and_unknown_bit(tmp_path):
    print("running the reset test on a stub with lock floating and one unknown register")
    assert logic.reset_test(tmp_path, stub(tmp_path, FLOATING_STUB)) == 4 * (1 + 8)


def test_reset_test_catches_a_reset_that_needs_the_clock(tmp_path):
    print("running the reset test on a stub with a synchronous reset")
    assert logic.reset_test(tmp_path, stub(tmp_path, SYNCHRONOUS_STUB)) == 2
    assert "unknown: clock stopped in reset, reset asserted: lock" in (tmp_path / "reset.log").read_text()


def test_reset_test_fails_on_missing_logic(tmp_path):
    with pytest.raises(icarus.IcarusError, match="missing"):
        logic.reset_test(tmp_path, tmp_path / "absent.sv")


def test_main_prints_both_figures_in_the_run_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.logicbench, "run_cases", lambda folder: (3, ["case a: 1 failed"]))
    assert logic.main() == 0
    assert capsys.readouterr().out == "unknown_outputs = 0\nfailures = 3\n"
    assert (tmp_path / "reset" / "reset.log").is_file()


def test_main_fails_without_icarus(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert logic.main() == 1
    output = capsys.readouterr()
    assert "unknown_outputs" not in output.out
    assert "iverilog not found" in output.err


def test_run_folder_follows_the_sign_off_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.run_folder() == tmp_path
    monkeypatch.delenv("SIGNOFF_DIR")
    assert logic.run_folder() == logic.ROOT / "build" / "logic"
