import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from pescal import seqcurrent
from pescal.wave import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def tiny():
    module = json.loads((CASES / "seqcurrent_tiny.json").read_text())["modules"]["tiny"]
    kit = seqcurrent.kit_cells(CASES / "seqcurrent_cells.spice")
    return module, kit


# Stand-in clock gate with the kit's pin order and latch nodes
GATE_CELL = """.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
XN4 int_GATE net1 VSS VSS sg13_lv_nmos w=740n l=130n ng=1
XN2 net1 CLKB net2 VSS sg13_lv_nmos w=640n l=130n ng=1
.ends
"""


def gated(tmp_path, gate_cell=GATE_CELL):
    """The tiny module with its flop behind a clock gate enabled by d."""
    module, _ = tiny()
    module["cells"]["cell2"] = {"type": "sg13g2_lgcp_1",
                                "connections": {"CLK": [2], "GATE": [4], "GCLK": [7]}}
    module["cells"]["cell0"]["connections"]["CLK"] = [7]
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "seqcurrent_cells.spice").read_text() + gate_cell)
    return module, seqcurrent.kit_cells(cells)


def test_committed_include_is_what_the_generator_writes():
    path = ROOT / "benches" / "seqcurrent.inc"
    current = seqcurrent.include_current(path)
    assert 50 < current < 1200
    assert path.read_text() == seqcurrent.include_text(current, "seqcurrent testbench at tt")


def test_include_from_a_run_log():
    current = seqcurrent.logic_current(CASES / "seqcurrent_command.log")
    assert current == 250.0
    text = seqcurrent.include_text(current, "seqcurrent testbench at tt")
    assert text.splitlines()[0] == seqcurrent.INCLUDE_TITLE
    assert text.splitlines()[-1] == "iseq vdd 0 dc 250.00u"


@pytest.mark.parametrize("log", ["", "idd_ua = 0\n", "idd_ua = nan\n", "idd_ua = 1\nidd_ua = 2\n"])
def test_run_log_without_one_current_fails(tmp_path, log):
    path = tmp_path / "command.log"
    path.write_text(log)
    with pytest.raises(MeasureError):
        seqcurrent.logic_current(path)


def test_netlist_buffers_ports_and_clocks():
    module, kit = tiny()
    pins = {name: entry[0] for name, entry in kit.items()}
    lines = seqcurrent.spice_netlist(module, pins, "tiny_gates").splitlines()
    assert ".subckt tiny_gates clk rst_n d q qb qb_copy vdd vss" in lines
    assert "xcell0 q_out clk_leaf0 d_in rst_n_in vdd vss sg13g2_dfrbpq_1" in lines
    assert "xcell1 qb_out q_out vdd vss sg13g2_inv_1" in lines
    assert "xclkroot_clk clk_root clk vdd vss sg13g2_buf_4" in lines
    assert "xclkleaf_clk_0 clk_leaf0 clk_root vdd vss sg13g2_buf_4" in lines
    assert "xoutput_qb qb qb_out vdd vss sg13g2_buf_1" in lines
    assert "xoutput_qb_copy qb_copy qb_out vdd vss sg13g2_buf_1" in lines

    # q_out drives the inverter and q's buffer: 0.2 fF and 1.2 fF a sink
    assert any(line.startswith("cw") and line.endswith(" q_out vss 2.6f") for line in lines)


def test_initial_conditions_follow_the_gate_level_state():
    module, kit = tiny()
    states = seqcurrent.flops(module, kit)
    lines = seqcurrent.initial_conditions("locked 1\nflop cell0 1\n", states).splitlines()
    assert lines == [".ic v(xseq.xcell0.net4)={vdd}", ".ic v(xseq.xcell0.net5)={vdd}",
                     ".ic v(xseq.xcell0.net6)=0", ".ic v(xseq.xcell0.net2)=0"]


def test_clock_gate_gets_a_tree_and_its_enable_a_buffer(tmp_path):
    module, kit = gated(tmp_path)
    pins = {name: entry[0] for name, entry in kit.items()}
    lines = seqcurrent.spice_netlist(module, pins, "tiny_gates").splitlines()
    assert "xcell2 n7 clk_leaf0 d_in vdd vss sg13g2_lgcp_1" in lines
    assert "xclkroot_n7 n7_root n7 vdd vss sg13g2_buf_4" in lines
    assert "xclkleaf_n7_0 n7_leaf0 n7_root vdd vss sg13g2_buf_4" in lines
    assert "xcell0 q_out n7_leaf0 d_in rst_n_in vdd vss sg13g2_dfrbpq_1" in lines
    assert "xinput_d d_in d vdd vss sg13g2_buf_1" in lines
    assert not any(line.startswith("xclkroot_d ") for line in lines)


def test_clock_gate_latch_follows_the_gate_level_state(tmp_path):
    module, kit = gated(tmp_path)
    states = seqcurrent.flops(module, kit)
    assert sorted(states) == [("cell0", "sg13g2_dfrbpq_1"), ("cell2", "sg13g2_lgcp_1")]
    bench = seqcurrent.gate_bench(states)
    assert '$display("flop cell2 %b", dut.cell2.int_fwire_int_GATE);' in bench
    assert '$display("flop cell0 %b", dut.cell0.Q);' in bench

    for value, latch, inverse in (("0", "0", "{vdd}"), ("1", "{vdd}", "0")):
        lines = seqcurrent.initial_conditions(f"locked 1\nflop cell0 1\nflop cell2 {value}\n", states)
        assert f".ic v(xseq.xcell2.int_GATE)={latch}" in lines.splitlines()
        assert f".ic v(xseq.xcell2.net1)={inverse}" in lines.splitlines()


def test_clock_gate_without_its_latch_nodes_fails(tmp_path):
    module, kit = gated(tmp_path, GATE_CELL.replace("int_GATE", "latch"))
    with pytest.raises(MeasureError):
        seqcurrent.flops(module, kit)


@pytest.mark.parametrize("dump", ["locked 0\nflop cell0 1\n", "locked 1\nflop cell0 x\n", "locked 1\n"])
def test_gate_level_run_that_is_not_locked_or_known_fails(dump):
    module, kit = tiny()
    with pytest.raises(MeasureError):
        seqcurrent.initial_conditions(dump, seqcurrent.flops(module, kit))


def test_sources_start_at_their_level():
    # The reference rises at 2.8 ns; tap 4 rose 4.7 ns before the start and falls at 0.3 ns.
    assert seqcurrent.pulse("vref ref_src 0", 0) == "vref ref_src 0 pulse(0 {vdd} 2800p 50p 50p 4.95n 10n)"
    assert seqcurrent.pulse("vtap4 t 0", 4 * 625) == "vtap4 t 0 pulse({vdd} 0 300p 50p 50p 4.95n 10n)"


def test_bench_fails_when_synthesis_fails(tmp_path):
    if shutil.which("yosys") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("yosys or PDK_ROOT is missing")
    project = tmp_path / "project"
    (project / "rtl").mkdir(parents=True)
    (project / "rtl" / "pescal_seq.sv").write_text("module pescal_seq (input logic a;\n")
    out = tmp_path / "run"
    env = dict(os.environ, SIGNOFF_DIR=str(out), SIGNOFF_HEADER=str(tmp_path / "header.spice"))
    run = subprocess.run(["bash", str(ROOT / "benches" / "seqcurrent.sh")], cwd=project, env=env,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "synthesis failed" in run.stderr
    assert "idd_ua" not in run.stdout
