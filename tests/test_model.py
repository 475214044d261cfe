import numpy as np
import pytest

from pescal import model
from pescal.wave import MeasureError

FILTER = model.Filter(12e3, 13e-12, 0.2e-12, 10e3, 0.2e-12)
PERIOD = 1 / model.F_TARGET


# PHASE NOISE

def test_diffusion_of_a_known_phase_noise():
    # -92 dBc/Hz at 1 MHz on 1.6 GHz is 0.39 ps of period jitter a cycle.
    d = model.diffusion(-92)
    assert np.sqrt(d * PERIOD) == pytest.approx(0.3925e-12, rel=0.01)
    assert model.diffusion(-89) / d == pytest.approx(10**0.3, rel=1e-9)


def test_ring_noise_in_cycles_matches_the_diffusion():
    d = model.diffusion(-92)
    cycles = model.ring_noise_cycles(-92)
    # variance of the time error over 1 ns, two ways
    assert (cycles / model.F_TARGET) ** 2 == pytest.approx(d * 1e-9, rel=1e-9)


def test_combined_noise_adds_powers():
    assert model.combined_dbc(-92, -92) == pytest.approx(-92 + 10 * np.log10(2))
    assert model.combined_dbc(-92, -95) == pytest.approx(model.combined_dbc(-95, -92))


def test_unusable_phase_noise_fails():
    with pytest.raises(MeasureError):
        model.diffusion(float("nan"))


# FILTER

def test_expm_of_a_rotation_and_a_decay():
    w = 0.7
    rotation = model.expm([[0, -w], [w, 0]])
    assert rotation == pytest.approx(np.array([[np.cos(w), -np.sin(w)], [np.sin(w), np.cos(w)]]), abs=1e-12)
    assert model.expm(np.diag([-30.0, 2.0])) == pytest.approx(np.diag(np.exp([-30.0, 2.0])), rel=1e-10)


def test_step_matrix_keeps_charge_and_common_level():
    phi = model.step_matrix(FILTER, 0.3125e-9)
    caps = np.array([FILTER.c2, FILTER.c1, FILTER.c3])
    assert phi.sum(axis=1) == pytest.approx(np.ones(3), abs=1e-12)
    assert caps @ phi == pytest.approx(caps, rel=1e-9)


def test_step_matrix_settles_a_charge_on_cp_to_the_total_capacitance():
    phi = model.step_matrix(FILTER, 1e-6)
    charge = 1e-15
    volts = phi @ np.array([charge / FILTER.c2, 0, 0])
    assert volts == pytest.approx(np.full(3, charge / (FILTER.c1 + FILTER.c2 + FILTER.c3)), rel=1e-6)


def test_filter_fit_recovers_known_values():
    truth = model.Filter(13.1e3, 11.8e-12, 0.29e-12, 9.4e3, 0.23e-12)
    freq = np.logspace(4, 8.3, 44)
    z_cp, z_tune = model.impedances(truth, freq)
    fitted, error = model.fit_filter(freq, z_cp, z_tune, FILTER)
    for name in ("r1", "c1", "c2", "r3", "c3"):
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=1e-3)
    assert error < 1e-4


@pytest.mark.parametrize("bad", ["cp", "tune"])
def test_filter_fit_reports_a_miss_in_either_response(bad):
    freq = np.logspace(4, 8.3, 44)
    z_cp, z_tune = model.impedances(FILTER, freq)
    if bad == "cp":
        z_cp = z_cp * (1 + 0.3 * (freq > 1e7))
    else:
        z_tune = z_tune * (1 + 0.3 * (freq > 1e7))
    _, error = model.fit_filter(freq, z_cp, z_tune, FILTER)
    assert error > 0.05


def test_filter_fit_rejects_a_garbled_response():
    freq = np.logspace(4, 8.3, 44)
    z_cp, z_tune = model.impedances(FILTER, freq)
    z_cp[5] = np.nan
    with pytest.raises(MeasureError):
        model.fit_filter(freq, z_cp, z_tune, FILTER)


def test_resistor_charge_noise():
    # 2kT/R a second of step: 10 kohm at 27 C over 1 ns
    sigma = model.resistor_charge_sigma(10e3, 26.85, 1e-9)
    assert sigma**2 == pytest.approx(2 * 1.380649e-23 * 300 * 1e-9 / 10e3, rel=1e-9)


# LOOP MARGINS

@pytest.mark.parametrize("gain", [0.25, 0.5])
def test_dll_margin_of_the_sampled_integrator(gain):
    # |g / (z - 1)| = 1 at 2 sin(theta / 2) = g, and the margin is 90 deg less theta / 2.
    theta = 2 * np.arcsin(gain / 2)
    fc, margin = model.dll_margin(gain)
    assert fc == pytest.approx(theta / (2 * np.pi * model.REF_PERIOD), rel=1e-4)
    assert margin == pytest.approx(90 - np.degrees(theta) / 2, abs=0.01)


def test_dll_bias_pole_costs_its_phase():
    fc0, _ = model.dll_margin(0.25)
    tau = 10e-9
    fc, margin = model.dll_margin(0.25, bias_tau=tau)
    w = 2 * np.pi * fc
    assert fc < fc0
    assert 0.25 / abs(np.exp(1j * w * model.REF_PERIOD) - 1) / np.hypot(1, w * tau) == pytest.approx(1, rel=1e-6)
    assert margin == pytest.approx(90 - np.degrees(w * model.REF_PERIOD / 2) - np.degrees(np.arctan(w * tau)), abs=0.01)


@pytest.mark.parametrize("gain", [0.0, -0.25])
def test_dll_margin_rejects_a_gain_that_is_not_positive(gain):
    with pytest.raises(MeasureError):
        model.dll_margin(gain)


def test_dll_margin_fails_without_a_crossover():
    with pytest.raises(MeasureError):
        model.dll_margin(3.0)


def test_pll_margin_is_the_filter_arithmetic():
    assert model.pll_margin(FILTER, 0.9e9, 40e-6) == model.pll_filter.crossover(FILTER, 0.9e9, icp=40e-6)


def test_worst_pll_margin_in_either_order():
    factors = (0.6, 1.0, 1.3)
    margins = {factor: model.pll_margin(FILTER, 0.9e9 * factor, 40e-6)[1] for factor in factors}
    expected = min((margin, factor) for factor, margin in margins.items())
    assert model.worst_pll_margin(FILTER, 0.9e9, 40e-6, factors) == expected
    assert model.worst_pll_margin(FILTER, 0.9e9, 40e-6, factors[::-1]) == expected
    assert margins[0.6] != margins[1.3]


def test_worst_pll_margin_needs_factors():
    with pytest.raises(MeasureError):
        model.worst_pll_margin(FILTER, 0.9e9, 40e-6, ())


# LINE

def test_line_table_has_its_gain_at_lock():
    volts, delays = model.line_table(25e-9, 1.2, points=241)
    slope, crossing = model.line_gain_at_lock(volts, delays)
    assert crossing == pytest.approx(0.6, abs=0.006)
    assert slope == pytest.approx(25e-9, rel=0.03)
    assert delays[0] == pytest.approx(model.REF_PERIOD / 2.5)


def test_line_gain_needs_a_crossing():
    with pytest.raises(MeasureError):
        model.line_gain_at_lock([0.0, 0.5, 1.0], [2e-9, 4e-9, 8e-9])


def test_line_gain_needs_rising_points():
    with pytest.raises(MeasureError):
        model.line_gain_at_lock([0.0, 0.6, 0.5], [5e-9, 11e-9, 12e-9])


# JITTER

def _edges(count=400_000, period=PERIOD, tie=None):
    n = np.arange(count)
    edges = 1e-6 + n * period
    return edges + (tie(n * period) if tie else 0)


def test_in_band_tone_gives_its_rms():
    error, period = model.time_error(_edges(tie=lambda t: 2e-12 * np.sin(2 * np.pi * 1e6 * t)), 0, 1)
    assert model.integrated_jitter(error, period) == pytest.approx(2e-12 / np.sqrt(2), rel=0.01)


@pytest.mark.parametrize("tone", [100e6, 2e3])
def test_out_of_band_tone_is_left_out(tone):
    error, period = model.time_error(_edges(tie=lambda t: 2e-12 * np.sin(2 * np.pi * tone * t)), 0, 1)
    assert model.integrated_jitter(error, period) < 0.1e-12


def test_white_time_error_keeps_its_band_share():
    rng = np.random.default_rng(3)
    error = rng.normal(0, 1e-12, 400_000)
    share = np.sqrt((model.JITTER_BAND[1] - model.JITTER_BAND[0]) / (0.5 / PERIOD))
    assert model.integrated_jitter(error, PERIOD) == pytest.approx(1e-12 * share, rel=0.02)


def test_time_error_removes_frequency_and_phase():
    edges = _edges(period=PERIOD * 1.0003, tie=lambda t: 1e-12 * np.sin(2 * np.pi * 3e6 * t)) + 4e-12
    error, period = model.time_error(edges, 0, 1)
    assert period == pytest.approx(PERIOD * 1.0003, rel=1e-9)
    assert np.max(np.abs(error)) == pytest.approx(1e-12, rel=0.01)


def test_short_record_fails():
    with pytest.raises(MeasureError):
        model.integrated_jitter(np.zeros(50_000), PERIOD)


def test_garbled_record_fails():
    error = np.zeros(400_000)
    error[10] = np.nan
    with pytest.raises(MeasureError):
        model.integrated_jitter(error, PERIOD)


def test_edges_that_do_not_rise_fail():
    edges = _edges(count=5000)
    edges[100] = edges[99]
    with pytest.raises(MeasureError):
        model.time_error(edges, 0, 1)


# LINEAR JITTER

def test_linear_ring_jitter_with_the_loop_open():
    d = model.diffusion(-92)
    shares = model.linear_jitter(FILTER, 1e-3, 40e-6, d, 0.0, 0.0, 0.0, 27, points=20000)
    low, high = model.JITTER_BAND
    assert shares["ring"] == pytest.approx(np.sqrt(d / (2 * np.pi**2) * (1 / low - 1 / high)), rel=1e-3)


def test_linear_jitter_scales_with_each_source():
    d = model.diffusion(-92)
    one = model.linear_jitter(FILTER, 0.9e9, 40e-6, d, d / 2, 1e-12, 1e-24, 27)
    two = model.linear_jitter(FILTER, 0.9e9, 40e-6, 4 * d, 2 * d, 2e-12, 4e-24, 27)
    for name in ("ring", "bias", "reference", "pump"):
        assert two[name] == pytest.approx(2 * one[name], rel=1e-9)
    assert one["bias"] < one["ring"]


def test_linear_jitter_of_the_loop_is_near_its_budget():
    # The jitter budget puts a -92 dBc/Hz ring at 2.7 ps through the closed loop.
    shares = model.linear_jitter(FILTER, 0.9e9, 40e-6, model.diffusion(-92), 0.0, 0.0, 0.0, 27)
    assert shares["ring"] == pytest.approx(2.7e-12, rel=0.15)
