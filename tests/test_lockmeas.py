import numpy as np
import pytest

from pescal import lockmeas
from pescal.wave import MeasureError, read_wrdata

STEP = 2e-12
RELEASE = 200e-9


def clock_waves(frequency, stop=1.4e-6, vdd=1.2):
    time = np.arange(0, stop, STEP)
    phase = np.cumsum(frequency(time)) * STEP
    clock = vdd / 2 + vdd / 2 * np.clip(4 * np.sin(2 * np.pi * phase), -1, 1)
    return {
        "time": time,
        "clk_out": clock,
        "vtune": 0.6 + 1.5e-3 * np.sin(2 * np.pi * 100e6 * time),
        "idd": 1.0e-3 + 0.2e-3 * np.sin(2 * np.pi * 1.6e9 * time),
        "fast": np.where(time < 150e-9, vdd, 0.0),
    }


def step_at(offset, t_step):
    return lambda t: np.where(t < t_step, 1.6e9 * (1 + offset), 1.6e9)


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_lock_time_of_a_frequency_step(offset):
    # A 5% error that ends 300 ns after release: the first window within 0.1% starts 300 ns
    # after release (an overlap of 3.2 ns is already too much), so the stamp is 300 + 160 ns.
    waves = clock_waves(step_at(offset, RELEASE + 300e-9))
    figures = lockmeas.measure(waves, RELEASE)
    assert figures["t_lock_ns"] == pytest.approx(460, abs=0.5)


def test_idd_and_ripple_over_the_window_after_lock():
    waves = clock_waves(step_at(0.05, RELEASE + 300e-9))
    figures = lockmeas.measure(waves, RELEASE)
    assert figures["idd_ma"] == pytest.approx(1.0, rel=1e-3)
    assert figures["ripple_mv"] == pytest.approx(3.0, rel=2e-2)


def test_error_that_returns_moves_the_stamp():
    # Good early, off again between 500 and 520 ns: the stamp follows the last bad window.
    def frequency(t):
        return np.where((t > RELEASE + 500e-9) & (t < RELEASE + 520e-9), 1.7e9, 1.6e9)
    figures = lockmeas.measure(clock_waves(frequency), RELEASE)
    assert figures["t_lock_ns"] == pytest.approx(520 + 160, abs=0.5)


def test_clock_that_never_locks_fails():
    waves = clock_waves(lambda t: np.full_like(t, 1.6e9 * 1.002))
    with pytest.raises(MeasureError, match="no lock"):
        lockmeas.measure(waves, RELEASE)


def test_release_frequency():
    waves = clock_waves(lambda t: np.full_like(t, 1.55e9))
    assert lockmeas.release_frequency(waves) == pytest.approx(1.55e9, rel=1e-2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_wrdata(tmp_path / "lock.txt")


def test_garbled_file_fails():
    with pytest.raises(MeasureError, match="unreadable"):
        read_wrdata("tests/cases/garbled_wrdata.txt")


def test_missing_vector_fails():
    waves = clock_waves(step_at(0.0, 0))
    del waves["vtune"]
    with pytest.raises(MeasureError, match="vtune"):
        lockmeas.measure(waves, RELEASE)


def pump_waves(up_first, vdd=1.2):
    # div_rst falls at 300 ns; the first comparison is a 1.35 ns pulse on one side and a
    # 0.35 ns reset pulse on the other, ten cycles later the same with the sides swapped.
    time = np.arange(0, 500e-9, 10e-12)
    lead = ((time > 305e-9) & (time < 306.35e-9)) | ((time > 406e-9) & (time < 406.35e-9))
    lag = ((time > 306e-9) & (time < 306.35e-9)) | ((time > 405e-9) & (time < 406.35e-9))
    up, dn = (lead, lag) if up_first else (lag, lead)
    return {
        "time": time,
        "div_rst": np.where(time < 300e-9, vdd, 0.0),
        "up": np.where(up, vdd, 0.0),
        "dn": np.where(dn, vdd, 0.0),
    }


@pytest.mark.parametrize("up_first, net", [(True, 1.0e-9), (False, -1.0e-9)])
def test_first_pump_pulse_sign_and_width(up_first, net):
    assert lockmeas.first_pump_pulse(pump_waves(up_first)) == pytest.approx(net, abs=20e-12)


def test_first_pump_pulse_without_release_fails():
    waves = pump_waves(True)
    waves["div_rst"] = np.full_like(waves["time"], 1.2)
    with pytest.raises(MeasureError, match="div_rst never falls"):
        lockmeas.first_pump_pulse(waves)


def test_release_offsets_on_each_side():
    waves = clock_waves(lambda t: np.full_like(t, 1.6e9))
    waves["vbn"] = np.full_like(waves["time"], 0.50)
    waves["vbnc"] = np.where(waves["time"] < 150e-9, 0.53, 0.50)
    waves["vbp"] = np.full_like(waves["time"], 0.70)
    waves["vbpc"] = np.where(waves["time"] < 150e-9, 0.68, 0.70)
    offsets = lockmeas.release_offsets(waves)
    assert offsets["n"] == pytest.approx(0.03, abs=1e-6)
    assert offsets["p"] == pytest.approx(-0.02, abs=1e-6)


def test_coarse_line_ripple_after_lock():
    waves = clock_waves(step_at(0.05, RELEASE + 300e-9))
    waves["vbnc"] = 0.5 + 0.4e-3 * np.sin(2 * np.pi * 100e6 * waves["time"])
    figures = lockmeas.measure(waves, RELEASE)
    assert figures["vbnc_ripple_mv"] == pytest.approx(0.8, rel=2e-2)
    assert "vbpc_ripple_mv" not in figures


def test_windows_end_at_the_last_clock_edge():
    # The run goes on 0.3 ns past the last rising edge; that tail holds no count.
    # The last window ends exactly at the end of the run, as in a 1.4 us testbench.
    waves = clock_waves(step_at(0.05, RELEASE + 300e-9), stop=1.4e-6 + STEP / 2)
    assert waves["time"][-1] == pytest.approx(1.4e-6, abs=1e-15)
    keep = waves["time"] < 1.4e-6 - 0.3e-9
    stopped = {name: np.where(keep, value, value[keep][-1]) if name != "time" else value
               for name, value in waves.items()}
    figures = lockmeas.measure(stopped, RELEASE)
    assert figures["t_lock_ns"] == pytest.approx(460, abs=0.5)
