import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import pll_filter as pf  # noqa: E402

KFINE = 0.9e9


def second_order(c1=13e-12, r1=12e3, ratio=1e4):
    """The filter with C2 and C3 far below C1, so R1 and C1 alone set the loop."""
    return pf.Filter(r1=r1, c1=c1, c2=c1 / ratio, r3=1e3, c3=c1 / ratio)


def closed_form(filt, kfine):
    tau = filt.r1 * filt.c1
    a = pf.ICP * kfine / (pf.DIVIDE * filt.c1)
    wc = np.sqrt((a**2 * tau**2 + np.sqrt(a**4 * tau**4 + 4 * a**2)) / 2)
    return wc / (2 * np.pi), np.degrees(np.arctan(wc * tau))


@pytest.mark.parametrize("c1", [10e-12, 20e-12])
def test_crossover_and_margin_of_a_second_order_loop(c1):
    filt = second_order(c1)
    fc, margin = pf.crossover(filt, KFINE, delay=0)
    fc_ref, margin_ref = closed_form(filt, KFINE)
    assert fc == pytest.approx(fc_ref, rel=0.01)
    assert margin == pytest.approx(margin_ref, abs=0.5)


def test_sampling_delay_costs_its_phase_and_keeps_the_crossover():
    filt = second_order()
    fc0, margin0 = pf.crossover(filt, KFINE, delay=0)
    fc, margin = pf.crossover(filt, KFINE)
    assert fc == pytest.approx(fc0, rel=1e-6)
    assert margin0 - margin == pytest.approx(360 * fc * pf.SAMPLING_DELAY, abs=0.01)


def test_gain_raises_the_crossover():
    low = pf.crossover(second_order(), KFINE * 0.6)[0]
    high = pf.crossover(second_order(), KFINE * 1.3)[0]
    assert low < high


def test_frequency_step_response_of_a_second_order_loop():
    # Frequency error after a step: exp(-sigma t) (cos wd t - sigma / wd sin wd t) times the step.
    # R1 is lowered to make the loop underdamped (zeta about 0.4).
    filt = second_order(r1=5e3, ratio=1e3)
    tau = filt.r1 * filt.c1
    wn = np.sqrt(pf.ICP * KFINE / (pf.DIVIDE * filt.c1))
    sigma = wn**2 * tau / 2
    wd = np.sqrt(wn**2 - sigma**2)
    time, phase = pf.step_response([filt], [KFINE], stop=400e-9, dt=5e-12, delay=0)
    error = np.gradient(phase[:, 0], time) * pf.DIVIDE / (2 * np.pi) / (pf.STEP * pf.F_TARGET)
    expected = np.exp(-sigma * time) * (np.cos(wd * time) - sigma / wd * np.sin(wd * time))
    assert np.max(np.abs(error[10:] - expected[10:])) < 0.02


def test_loop_pulls_the_step_out():
    filt = pf.Filter(12e3, 13e-12, 0.2e-12, 10e3, 0.2e-12)
    time, phase = pf.step_response([filt], [KFINE], stop=1.5e-6, dt=50e-12)
    tail = np.gradient(phase[-1000:, 0], time[-1000:]) * pf.DIVIDE / (2 * np.pi)
    assert np.max(np.abs(tail)) < 1e-4 * pf.F_TARGET


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_a_known_frequency_error(sign):
    # A 5% error that stops 300 ns after release: the first good window starts at 300 ns, since
    # one reference period of overlap already averages 0.31%.
    dt = 25e-12
    time = np.arange(0, 1.2e-6, dt)
    frequency = np.where(time < 300e-9, sign * 0.05 * pf.F_TARGET, 0.0)
    phase = np.cumsum(frequency) * dt * 2 * np.pi / pf.DIVIDE
    assert pf.settle_time(time, phase) == pytest.approx(300e-9 + pf.WINDOW, abs=1e-10)


def test_settle_time_takes_the_last_bad_window():
    # Out, in, out again, then in: the stamp follows the second excursion, not the first.
    dt = 25e-12
    time = np.arange(0, 1.2e-6, dt)
    frequency = np.where((time < 100e-9) | ((time >= 400e-9) & (time < 500e-9)), 0.05 * pf.F_TARGET, 0.0)
    phase = np.cumsum(frequency) * dt * 2 * np.pi / pf.DIVIDE
    assert pf.settle_time(time, phase) == pytest.approx(500e-9 + pf.WINDOW, abs=1e-10)


def test_unsettled_response_is_infinite():
    dt = 25e-12
    time = np.arange(0, 1e-6, dt)
    phase = time * 0.01 * pf.F_TARGET * 2 * np.pi / pf.DIVIDE
    assert pf.settle_time(time, phase) == np.inf


def test_short_response_fails():
    time = np.arange(0, 100e-9, 25e-12)
    with pytest.raises(ValueError):
        pf.settle_time(time, np.zeros_like(time))


@pytest.mark.parametrize("field", ["r1", "c1", "c2", "r3", "c3"])
def test_bad_component_fails(field):
    values = dict(r1=12e3, c1=13e-12, c2=0.2e-12, r3=10e3, c3=0.2e-12)
    values[field] = -values[field]
    with pytest.raises(ValueError):
        pf.crossover(pf.Filter(**values), KFINE)
    values[field] = float("nan")
    with pytest.raises(ValueError):
        pf.crossover(pf.Filter(**values), KFINE)
