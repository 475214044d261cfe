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
