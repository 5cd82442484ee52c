# controller reset test

import shutil

import pytest

from cupll import icarus, logic_reset
from cupll.logic_reset import ResetTestError, count_unknowns

OUTPUTS = logic_reset.output_ports(icarus.RTL / "cupll_ctrl.sv")
PUMP_LINE = "assign cp_en = pump_on & ~dn_stuck;"


def full_log(values=None):
    """A log with every output checked in every phase, all 0 unless values says otherwise."""
    values = values or {}
    lines = []
    for phase in logic_reset.PHASES:
        lines.append(f"phase {phase}")
        for stage in logic_reset.STAGES:
            for port in OUTPUTS:
                lines.append(f"check {phase}_{stage} {port} {values.get((phase, stage, port), '0')}")
    checks = sum(line.startswith("check") for line in lines)
    return lines + [f"done {checks}", "benches/logic_reset_tb.sv:87: $finish called at 420048 (1ps)"]


def copy_rtl(tmp_path, old=None, new=None):
    rtl = tmp_path / "rtl"
    shutil.copytree(icarus.RTL, rtl)
    if old is not None:
        top = rtl / "cupll_ctrl.sv"
        text = top.read_text()
        assert old in text
        top.write_text(text.replace(old, new))
    return rtl


def test_every_output_known_after_reset(tmp_path):
    assert logic_reset.reset_unknowns(tmp_path) == 0


def test_unreset_output_is_counted(tmp_path):
    print("copy of the top with cp_en from a flop that has no reset")
    rtl = copy_rtl(tmp_path, PUMP_LINE,
                   "logic held;\n    always_ff @(posedge ref_clk) held <= held;\n    assign cp_en = held;")
    assert logic_reset.reset_unknowns(tmp_path / "run", rtl) == 1


def test_compile_error_fails(tmp_path):
    rtl = copy_rtl(tmp_path, PUMP_LINE, "assign cp_en = ;")
    with pytest.raises(ResetTestError, match="iverilog failed"):
        logic_reset.reset_unknowns(tmp_path / "run", rtl)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ResetTestError, match="not on the PATH"):
        logic_reset.reset_unknowns(tmp_path / "run")


def test_unknowns_known_answer():
    values = {("running", "released", "lor"): "x",
              ("ref_stopped_low", "in_reset", "lor"): "z",
              ("ref_stopped_high", "released", "state"): "01x0"}
    assert count_unknowns(full_log(values), OUTPUTS) == (2, ["lor", "state"])
    assert count_unknowns(full_log(), OUTPUTS) == (0, [])


def test_garbled_log_fails():
    lines = full_log()
    garbled = lines[:5] + ["check running_in_reset lor"] + lines[5:]
    with pytest.raises(ResetTestError, match="unparsed"):
        count_unknowns(garbled, OUTPUTS)


def test_cut_log_fails():
    with pytest.raises(ResetTestError, match="done"):
        count_unknowns(full_log()[:-2], OUTPUTS)
    with pytest.raises(ResetTestError, match="reported"):
        count_unknowns(full_log()[:-3] + full_log()[-2:], OUTPUTS)


def test_unchecked_output_fails():
    lines = [line for line in full_log() if " sel_hi " not in line]
    checks = sum(line.startswith("check") for line in lines)
    lines = [f"done {checks}" if line.startswith("done") else line for line in lines]
    with pytest.raises(ResetTestError, match="not checked"):
        count_unknowns(lines, OUTPUTS)
