import subprocess
import sys
from pathlib import Path

import pytest

from wufas import kept

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "kept"
SOURCE = CASES / "source.v"


def run(*netlists, clock="clk"):
    return subprocess.run([sys.executable, "-m", "wufas.kept", "--clock", clock, str(SOURCE), *map(str, netlists)],
                          capture_output=True, text=True, cwd=ROOT)


def edited(tmp_path, old, new):
    text = (CASES / "final.v").read_text()
    assert old in text
    path = tmp_path / "final.v"
    path.write_text(text.replace(old, new))
    return path


def test_escaped_names_read_as_plain_ones():
    assert kept.read(CASES / "synth.v")["in_d"] == ("wufas__inv_1", {"A": "q[0]", "Y": "q[1]"})
    assert kept.read(SOURCE)["in_d"] == ("wufas__inv_1", {"A": "q[0]", "Y": "q[1]"})


def test_synthesised_and_final_netlists_pass():
    outcome = run(CASES / "synth.v", CASES / "final.v")
    assert outcome.returncode == 0, outcome.stdout + outcome.stderr
    assert "instances added: sky130_fd_sc_hd__clkbuf_4 1" in outcome.stdout


@pytest.mark.parametrize("old, new, fault", [
    ("sky130_fd_sc_hd__dfxtp_1 reg_out", "sky130_fd_sc_hd__dfxtp_2 reg_out",
     "reg_out is sky130_fd_sc_hd__dfxtp_2, not sky130_fd_sc_hd__dfxtp_1"),
    ("wufas__inv_1 in_d", "sky130_fd_sc_hd__inv_1 in_d", "in_d is sky130_fd_sc_hd__inv_1, not wufas__inv_1"),
    (" wufas__inv_1 in_d (.A(\\q[0] ),\n    .Y(\\q[1] ));\n", "", "in_d (wufas__inv_1) is missing"),
    ("wufas__inv_1 in_d (.A(\\q[0] ),",
     "sky130_fd_sc_hd__buf_1 rebuffer1 (.A(\\q[0] ), .X(net1));\n wufas__inv_1 in_d (.A(net1),",
     "in_d/A is on net1, not q[0]"),
    ("endmodule", " sky130_fd_sc_hd__dfxtp_1 reg_out_clone (.CLK(clknet_0_clk), .D(\\q[1] ), .Q(Q));\nendmodule",
     "reg_out_clone (sky130_fd_sc_hd__dfxtp_1) is not in the source"),
])
def test_a_changed_instance_fails(tmp_path, old, new, fault):
    outcome = run(CASES / "synth.v", edited(tmp_path, old, new))
    assert outcome.returncode == 1
    assert fault in outcome.stdout


def test_clock_pins_may_move_to_the_tree_only():
    outcome = run(CASES / "final.v", clock="D")
    assert outcome.returncode == 1
    assert "reg_in/CLK is on clknet_0_clk, not clk" in outcome.stdout


def test_missing_netlist(tmp_path):
    outcome = run(tmp_path / "none.v")
    assert outcome.returncode == 2 and "cannot read" in outcome.stderr


@pytest.mark.parametrize("old, new, reason", [
    ("endmodule", "", "not one closed module"),
    (".D(D),", ".D(D)", "between connections"),
    ("    .Q(Q));\nendmodule", "    .Q(Q);\nendmodule", "unclosed connection"),
    ("wufas__inv_1 in_d (.A", "wufas__inv_1 in_d (A", "by position"),
    ("wire clknet_0_clk;", "wire clknet_0_clk; `define", "cannot read"),
])
def test_garbled_netlist(tmp_path, old, new, reason):
    outcome = run(edited(tmp_path, old, new))
    assert outcome.returncode == 2
    assert reason in outcome.stderr


def test_clock_that_no_pin_is_on():
    outcome = run(CASES / "final.v", clock="clock")
    assert outcome.returncode == 2 and "no pin" in outcome.stderr
