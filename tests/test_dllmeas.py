import numpy as np
import pytest

from pescal import dllmeas
from pescal.wave import MeasureError

STEP = 5e-12
LOOP_STEP = 1e-12  # fine enough that the edges' grid does not move the fitted slopes
T = 10e-9
VDD = 1.2
RESET_PULSE = 0.5e-9
FILTER_CAP = 2e-12


def square(time, delay, vdd=VDD, invert=False):
    phase = ((time - delay) / T) % 1.0
    high = (phase < 0.5) & (time >= delay)
    if invert:
        high = ~high
    return np.where(high, vdd, 0.0)


def line_waves(delay, stop=200e-9, release=None):
    """Ref with its line: taps alternate in polarity, each cell delay/16."""
    time = np.arange(0, stop, STEP)
    waves = {"time": time, "ref": square(time, 1e-9)}
    for k in (1, 2, 16):
        waves[f"tap{k}"] = square(time, 1e-9 + k * delay / 16, invert=bool(k % 2))
    if release is not None:
        waves["dll_rst"] = np.where(time < release, VDD, 0.0)
    return waves


def pulse(time, begin, end):
    return (time >= begin) & (time < end)


def loop_waves(gain, line_gain=25e-9, first_error=-0.3, offset=0.0, cycles=40, pull=None, resets=(), excess=0.0):
    """A first-order DLL: each cycle's net detector time moves vctrl by the pump current over 2 pF.

    Cycle k's reference edge enters the line at 1 ns + k T. Its tap16 edge meets the next
    reference edge, and the detector's pulses there (with a 0.5 ns reset pulse on both) move
    vctrl, which sets the next cycle's delay. The pump current gives gain at lock, and starts
    higher by excess, which decays in 100 ns. offset is a fixed vctrl step a cycle, as charge
    injection would give.
    """
    current = gain / line_gain * FILTER_CAP
    time = np.arange(0, (cycles + 1.5) * T, LOOP_STEP)
    pump = current * (1 + excess * np.exp(-time / 100e-9))
    edges = 1e-9 + T * np.arange(cycles)
    delays = np.empty(cycles)
    raise_, lower = np.zeros_like(time, bool), np.zeros_like(time, bool)
    delays[0] = T * (1 + first_error)
    for k in range(cycles - 1):
        late = edges[k] + delays[k] - edges[k + 1]
        ref_on, fb_on = edges[k + 1], edges[k] + delays[k]
        both = max(ref_on, fb_on) + RESET_PULSE
        lower |= pulse(time, ref_on, both)
        raise_ |= pulse(time, fb_on, both)
        slope = current * (1 + excess * np.exp(-edges[k + 1] / 100e-9)) / FILTER_CAP
        delays[k + 1] = delays[k] + line_gain * (slope * -late + offset)

    net = raise_.astype(float) - lower
    vctrl = 0.5 + np.concatenate([[0.0], np.cumsum(net[1:] * pump[1:] / FILTER_CAP * LOOP_STEP)])
    vctrl += offset * np.searchsorted(edges[1:], time, side="right")

    ref = np.zeros_like(time, bool)
    taps = {k: np.zeros_like(time, bool) for k in (1, 2, 16)}
    for edge, delay in zip(edges, delays):
        ref |= pulse(time, edge, edge + T / 2)
        for k in taps:
            taps[k] |= pulse(time, edge + k * delay / 16, edge + k * delay / 16 + T / 2)
    waves = {"time": time, "ref": VDD * ref, "vctrl": vctrl, "raise": VDD * raise_, "lower": VDD * lower, "probe": pump}
    for k, high in taps.items():
        waves[f"tap{k}"] = VDD * (~high if k % 2 else high)

    reset = time < 0.5e-9
    for begin in resets:
        reset |= pulse(time, begin, begin + 20e-9)
    waves["dll_rst"] = VDD * reset
    waves["pull"] = VDD * pulse(time, *pull) if pull else np.zeros_like(time)
    return waves


# LINE DELAY


@pytest.mark.parametrize("delay, expected", [(1.0 * T, 1.0), (0.985 * T, 0.985), (2.0 * T, 2.0), (0.06 * T, 0.06)])
def test_delay_in_periods(delay, expected):
    waves = line_waves(delay, release=0.5e-9)
    figures = dllmeas.delay_figures(waves, *dllmeas.line_delays(waves))
    assert figures["delay_periods"] == pytest.approx(expected, abs=2e-3)


def test_delay_with_uneven_cells():
    waves = line_waves(T, release=0.5e-9)
    waves["tap2"] = square(waves["time"], 1e-9 + 2.35 * T / 16)  # a cell 35% slower than the mean
    figures = dllmeas.delay_figures(waves, *dllmeas.line_delays(waves))
    assert figures["delay_periods"] == pytest.approx(1.0, abs=2e-3)


def test_errors_after_release():
    waves = line_waves(1.01 * T, stop=400e-9, release=20e-9)
    figures = dllmeas.delay_figures(waves, *dllmeas.line_delays(waves))
    assert figures["err_c16_pct"] == pytest.approx(1.0, abs=0.1)
    assert figures["err_c24_pct"] == pytest.approx(1.0, abs=0.1)
    assert figures["overshoot_pct"] == pytest.approx(1.0, abs=0.1)


def test_no_edges_fails():
    waves = line_waves(T)
    waves["tap16"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        dllmeas.line_delays(waves)


def test_missing_tap_fails():
    waves = line_waves(T)
    del waves["tap2"]
    with pytest.raises(MeasureError, match="tap2"):
        dllmeas.line_delays(waves)


# LOOP GAIN


@pytest.mark.parametrize("gain, line_gain", [(0.3, 25e-9), (0.7, 60e-9), (1.3, 25e-9)])
def test_gain_of_a_known_loop(gain, line_gain):
    figures = dllmeas.measure(loop_waves(gain, line_gain))
    assert figures["k"] == pytest.approx(gain, rel=0.05)
    assert figures["k_approach"] == pytest.approx(gain, rel=0.05)
    assert figures["k_ratio"] == pytest.approx(gain, rel=0.05)
    assert figures["line_gain_ns_per_v"] == pytest.approx(line_gain * 1e9, rel=0.05)
    assert figures["icp_ua"] == pytest.approx(gain / line_gain * 2e-12 * 1e6, rel=0.01)
    assert figures["filter_pf"] == pytest.approx(2.0, rel=0.05)
    assert figures["delay_periods"] == pytest.approx(1.0, abs=2e-3)


def test_gain_at_lock_below_the_approach():
    figures = dllmeas.measure(loop_waves(0.3, cycles=60, excess=1.0))
    assert figures["k"] == pytest.approx(0.3, rel=0.1)
    assert figures["k_approach"] > 0.4
    assert figures["icp_ua"] == pytest.approx(0.3 / 25e-9 * 2e-12 * 1e6, rel=0.02)
    assert figures["filter_pf"] == pytest.approx(2.0, rel=0.1)


def test_gain_with_a_fixed_offset():
    figures = dllmeas.measure(loop_waves(0.4, offset=-2e-3))
    assert figures["k"] == pytest.approx(0.4, rel=0.05)
    assert figures["k_ratio"] == pytest.approx(0.4, rel=0.05)
    assert figures["delay_periods"] == pytest.approx(1 - 2e-3 * 25e-9 / 0.4 / T, abs=2e-3)


def test_approach_from_a_long_line():
    figures = dllmeas.measure(loop_waves(0.5, first_error=0.25))
    assert figures["k"] == pytest.approx(0.5, rel=0.05)
    assert figures["k_ratio"] == pytest.approx(0.5, rel=0.05)


def test_swapped_pump_turns_the_sign():
    waves = loop_waves(0.3)
    waves["raise"], waves["lower"] = waves["lower"], waves["raise"]
    figures = dllmeas.measure(waves)
    assert figures["k"] == pytest.approx(-0.3, rel=0.05)
    assert figures["k_ratio"] == pytest.approx(0.3, rel=0.05)


def test_dead_probe_fails():
    waves = loop_waves(0.3)
    waves["probe"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="probe"):
        dllmeas.measure(waves)


def test_gain_fitted_after_the_pull_only():
    waves = loop_waves(0.3, cycles=30, pull=(100e-9, 150e-9))
    with pytest.raises(MeasureError, match="too little delay error"):
        dllmeas.measure(waves)


def test_settled_loop_fails():
    with pytest.raises(MeasureError, match="too little delay error"):
        dllmeas.measure(loop_waves(0.3, first_error=0.005))


def test_missing_pump_signal_fails():
    waves = loop_waves(0.3)
    del waves["raise"]
    with pytest.raises(MeasureError, match="raise"):
        dllmeas.measure(waves)


# RESETS


def test_resets_after_the_pull():
    waves = loop_waves(0.3, cycles=60, pull=(100e-9, 150e-9), resets=(60e-9, 200e-9, 300e-9))
    assert dllmeas.reset_count(waves) == 2


def test_resets_after_power_up():
    assert dllmeas.reset_count(loop_waves(0.3)) == 0
    assert dllmeas.reset_count(loop_waves(0.3, cycles=60, resets=(200e-9,))) == 1


def test_unended_pull_fails():
    waves = loop_waves(0.3)
    waves["pull"][-100:] = VDD
    with pytest.raises(MeasureError, match="does not end"):
        dllmeas.reset_count(waves)


def test_missing_reset_fails():
    waves = loop_waves(0.3)
    waves["dll_rst"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="dll_rst never falls"):
        dllmeas.measure(waves)
