import numpy as np
import pytest

from pescal import dllmeas
from pescal.wave import MeasureError

STEP = 5e-12
T = 10e-9


def square(time, delay, vdd=1.2, invert=False):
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
        waves["dll_rst"] = np.where(time < release, 1.2, 0.0)
    return waves


@pytest.mark.parametrize("delay, expected", [(1.0 * T, 1.0), (0.985 * T, 0.985), (2.0 * T, 2.0), (0.06 * T, 0.06)])
def test_delay_in_periods(delay, expected):
    figures = dllmeas.measure(line_waves(delay))
    assert figures["delay_periods"] == pytest.approx(expected, abs=2e-3)


def test_errors_after_release():
    figures = dllmeas.measure(line_waves(1.01 * T, stop=400e-9, release=20e-9))
    assert figures["err_c16_pct"] == pytest.approx(1.0, abs=0.1)
    assert figures["err_c24_pct"] == pytest.approx(1.0, abs=0.1)
    assert figures["overshoot_pct"] == pytest.approx(1.0, abs=0.1)


def test_no_edges_fails():
    waves = line_waves(T)
    waves["tap16"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        dllmeas.measure(waves)


def test_missing_tap_fails():
    waves = line_waves(T)
    del waves["tap2"]
    with pytest.raises(MeasureError, match="tap2"):
        dllmeas.measure(waves)
