import numpy as np
import pytest

from pescal import model, model_bench, model_blocks
from pescal.wave import MeasureError

RELEASE = model_blocks.RELEASE
RECORD_START = RELEASE + 20e-6


def ring_edges(offset_until, offset=0.002, stop=RECORD_START + 120e-6, tie=None):
    """Ring edges from release at 1.6 GHz, `offset` fast until `offset_until` after release."""
    time = np.arange(RELEASE, stop, 0.1e-9)
    frequency = model.F_TARGET * (1 + offset * (time < RELEASE + offset_until))
    cycles = np.concatenate([[0], np.cumsum(frequency[:-1] * np.diff(time))])
    edges = np.interp(np.arange(1, int(cycles[-1])), cycles, time)
    return edges + (tie(edges) if tie else 0)


def test_lock_time_and_jitter_of_a_known_ring():
    # 0.2% fast for the first 505 ns: a window averages within 0.1% once no more than 80 ns
    # of it is fast, so the first passing window starts at 430 ns and ends at 590 ns.
    tone = lambda t: 1.5e-12 * np.sin(2 * np.pi * 2e6 * t)
    figures = model_bench.run_figures(ring_edges(505e-9, tie=tone), RELEASE, RECORD_START)
    assert figures["t_lock_ns"] == pytest.approx(590, abs=0.5)
    assert figures["jitter_ps"] == pytest.approx(1.5 / np.sqrt(2), rel=0.02)


@pytest.mark.parametrize("offset", [0.002, -0.002])
def test_late_lock_fails_either_sign(offset):
    with pytest.raises(MeasureError):
        model_bench.run_figures(ring_edges(25e-6, offset=offset), RELEASE, RECORD_START)


def test_off_frequency_record_fails():
    with pytest.raises(MeasureError):
        model_bench.run_figures(ring_edges(1.0, offset=0.0005), RELEASE, RECORD_START)


def test_edges_file(tmp_path):
    path = tmp_path / "vco_edges.txt"
    path.write_text("200.1\n200.725\n201.35\n")
    assert model_bench.read_edges(path) == pytest.approx([200.1e-9, 200.725e-9, 201.35e-9])


@pytest.mark.parametrize("text", ["200.1\n200.0\n201.35\n", "200.1\nabc\n", "200.1\n"])
def test_garbled_edges_file_fails(tmp_path, text):
    path = tmp_path / "vco_edges.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model_bench.read_edges(path)


def test_model_log_must_reach_its_stop(tmp_path):
    path = tmp_path / "model.log"
    path.write_text("model: 260.300 ns dll_rst 0\nmodel: 530.300 ns fast falls, line 9.95 ns\n")
    with pytest.raises(MeasureError):
        model_bench.read_events(path)
    path.write_text(path.read_text() + "model: stopped at 220200.0 ns, vctrl 0.6 V\n")
    assert model_bench.read_events(path)[1] == (pytest.approx(530.3e-9), "fast falls, line 9.95 ns")


def test_loop_figures_from_nominal_values():
    values = {
        "pll_i_up": 40e-6, "pll_i_dn": 40e-6, "dll_i_raise": 20e-6, "dll_i_lower": 20e-6,
        "r1": 12e3, "c1": 13e-12, "c2": 0.2e-12, "r3": 10e3, "c3": 0.2e-12, "dll_c": 2e-12,
        "kfine": 0.9e9, "bias_tau": 0.0,
    }
    volts, delays = model.line_table(25e-9, 1.2, points=1201)
    values["line_volts"], values["line_delays"] = volts.tolist(), delays.tolist()
    figures = model_bench.loop_figures(values)
    # per-cycle gain 0.25 with no bias pole: 90 deg less half of 2 asin(1/8)
    assert figures["dll_cycle_gain"] == pytest.approx(0.25, rel=0.01)
    assert figures["dll_pm_deg"] == pytest.approx(90 - np.degrees(np.arcsin(0.125)), abs=0.2)
    assert figures["pll_pm_deg"] == pytest.approx(58.8, abs=0.1)
    assert figures["pll_fc_mhz"] == pytest.approx(4.24, abs=0.01)
