import importlib.util
from pathlib import Path

import numpy as np

from pescal.wave import MeasureError

ROOT = Path(__file__).resolve().parents[1]

F_TARGET = 1.6e9
REF_PERIOD = 10e-9
DIVIDE = 16
LINE_CELLS = 16
JITTER_BAND = (10e3, 40e6)
BOLTZMANN = 1.380649e-23


def _load_pll_filter():
    spec = importlib.util.spec_from_file_location("pll_filter", ROOT / "tools" / "pll_filter.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pll_filter = _load_pll_filter()
Filter = pll_filter.Filter


# PHASE NOISE

def diffusion(l_dbc, offset=1e6, f0=F_TARGET):
    """Timing diffusion constant (s) of white frequency noise with L(offset) = l_dbc.

    The time error of such an oscillator grows in variance by this much each second.
    """
    if not np.isfinite(l_dbc) or not offset > 0 or not f0 > 0:
        raise MeasureError(f"phase noise {l_dbc} dBc/Hz at {offset} Hz is not usable")
    return 10 ** (l_dbc / 10) * offset**2 / f0**2


def ring_noise_cycles(l_dbc, offset=1e6):
    """Phase noise of the ring in cycles per root nanosecond, as the model injects it."""
    return offset * np.sqrt(10 ** (l_dbc / 10) * 1e-9)


def combined_dbc(*levels):
    """Sum of uncorrelated phase noise levels in dBc/Hz."""
    return 10 * np.log10(np.sum([10 ** (level / 10) for level in levels]))


# PLL FILTER

def filter_matrix(filt):
    """State matrix of (vcp, vmid, vtune) for the pump node cp, C1 node and vtune."""
    filt.check()
    g1, g3 = 1 / filt.r1, 1 / filt.r3
    return np.array([
        [-(g1 + g3) / filt.c2, g1 / filt.c2, g3 / filt.c2],
        [g1 / filt.c1, -g1 / filt.c1, 0.0],
        [g3 / filt.c3, 0.0, -g3 / filt.c3],
    ])


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2**squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def step_matrix(filt, step):
    return expm(filter_matrix(filt) * step)


def resistor_charge_sigma(resistance, temperature_c, step):
    """Rms charge of a resistor's thermal noise current over one step (C)."""
    kelvin = temperature_c + 273.15
    return np.sqrt(2 * BOLTZMANN * kelvin * step / resistance)


def impedances(filt, freq, load=0.0):
    """Transimpedance from the pump current to cp and to vtune, with an extra load on vtune."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    branch3 = filt.r3 + 1 / (s * (filt.c3 + load))
    admittance = s * filt.c2 + 1 / (filt.r1 + 1 / (s * filt.c1)) + 1 / branch3
    z_cp = 1 / admittance
    return z_cp, z_cp / (1 + s * filt.r3 * (filt.c3 + load))


def fit_filter(freq, z_cp, z_tune, start, iterations=60):
    """The five passives that best match the measured transimpedances, and the worst error (relative).

    Levenberg-Marquardt on the logarithms of the values, both responses weighted by their own size.
    """
    freq = np.asarray(freq, dtype=float)
    measured = np.concatenate([z_cp, z_tune])
    if len(freq) < 6 or not np.all(np.isfinite(measured)) or np.any(measured == 0):
        raise MeasureError("the filter response is too short or not a number")

    def residual(logs):
        filt = Filter(*np.exp(logs))
        model = np.concatenate(impedances(filt, freq))
        error = (model - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])

    logs = np.log([start.r1, start.c1, start.c2, start.r3, start.c3])
    damping = 1e-3
    cost = np.sum(residual(logs) ** 2)
    for _ in range(iterations):
        base = residual(logs)
        jacobian = np.empty((len(base), len(logs)))
        for index in range(len(logs)):
            moved = logs.copy()
            moved[index] += 1e-6
            jacobian[:, index] = (residual(moved) - base) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ base
        while True:
            trial = logs - np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient)
            trial_cost = np.sum(residual(trial) ** 2)
            if trial_cost < cost:
                logs, cost, damping = trial, trial_cost, max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                break
        if damping > 1e9:
            break
    filt = Filter(*np.exp(logs))
    model = np.concatenate(impedances(filt, freq))
    return filt, float(np.max(np.abs(model - measured) / np.abs(measured)))


# LOOP MARGINS

def pll_margin(filt, kfine, icp):
    """Crossover (Hz) and phase margin (deg) of the PLL, with the half-period sampling delay."""
    return pll_filter.crossover(filt, kfine, icp=icp)


def worst_pll_margin(filt, kfine, icp, factors=None):
    """Lowest PLL margin (deg) over Kfine scaled by each factor, and that factor."""
    factors = pll_filter.PM_KFINE if factors is None else factors
    if len(factors) == 0:
        raise MeasureError("no Kfine factors to check")
    return min((pll_margin(filt, kfine * factor, icp)[1], factor) for factor in factors)


def dll_open_loop(gain, freq, period=REF_PERIOD, bias_tau=0.0):
    """Open loop of the DLL: per-cycle gain through a sampled integrator and the bias-node pole.

    The detector acts once a period, so the integrator is 1/(z - 1) on the unit circle. The
    replica's bias node is a continuous pole between vctrl and the line.
    """
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    z = np.exp(1j * w * period)
    return gain / (z - 1) / (1 + 1j * w * bias_tau)


def dll_margin(gain, period=REF_PERIOD, bias_tau=0.0):
    """Crossover (Hz) and phase margin (deg) of the DLL."""
    if not gain > 0 or not period > 0 or not bias_tau >= 0:
        raise MeasureError(f"DLL gain {gain}, period {period} and bias pole {bias_tau} must be positive")
    nyquist = 0.5 / period
    grid = np.linspace(1e-6, 1, 20001) * nyquist
    magnitude = np.abs(dll_open_loop(gain, grid, period, bias_tau))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError(f"the DLL loop gain {gain} has no crossover below half the reference frequency")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = (low + high) / 2
        if abs(dll_open_loop(gain, middle, period, bias_tau)) > 1:
            low = middle
        else:
            high = middle
    margin = 180 + np.degrees(np.angle(dll_open_loop(gain, high, period, bias_tau)))
    return float(high), float(margin)


# LINE

def line_table(line_gain, vdd, points=13, v_lock=None, longest=8.0):
    """Line delay (s) against vctrl from the gain at lock alone.

    The starving current falls linearly with vctrl, so the delay goes as its inverse and
    reaches line_gain at one reference period. The delay is held at `longest` periods where
    the current would vanish.
    """
    v_lock = vdd / 2 if v_lock is None else v_lock
    swing = REF_PERIOD / line_gain
    volts = np.linspace(0, vdd, points)
    current = np.maximum(1 - (volts - v_lock) / swing, 1 / longest)
    return volts, REF_PERIOD / current


def line_gain_at_lock(volts, delays, period=REF_PERIOD):
    """Slope of the delay curve (s/V) where it crosses one period, and that vctrl."""
    volts, delays = np.asarray(volts, dtype=float), np.asarray(delays, dtype=float)
    if len(volts) < 2 or np.any(np.diff(volts) <= 0):
        raise MeasureError("the line table needs rising vctrl points")
    above = np.nonzero(delays >= period)[0]
    if len(above) == 0 or above[0] == 0:
        raise MeasureError("the line delay does not cross one reference period inside the table")
    upper = above[0]
    slope = (delays[upper] - delays[upper - 1]) / (volts[upper] - volts[upper - 1])
    crossing = volts[upper - 1] + (period - delays[upper - 1]) / slope
    return float(slope), float(crossing)


# JITTER

def time_error(edges, start, stop):
    """Deviation of the edges in [start, stop] from the best straight line through them (s)."""
    edges = np.asarray(edges, dtype=float)
    chosen = edges[(edges >= start) & (edges <= stop)]
    if len(chosen) < 1000:
        raise MeasureError(f"only {len(chosen)} edges between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
    if np.any(np.diff(chosen) <= 0):
        raise MeasureError("edge times do not rise")
    count = np.arange(len(chosen))
    slope, offset = np.polyfit(count, chosen, 1)
    return chosen - (offset + slope * count), slope


def integrated_jitter(error, period, band=JITTER_BAND):
    """Rms of a time error sequence sampled once a period, inside the band (s).

    A Hann window keeps leakage from the lowest bins out of the band; its power is restored.
    """
    error = np.asarray(error, dtype=float)
    length = len(error)
    if length < 1000 or not np.all(np.isfinite(error)):
        raise MeasureError("the time error record is too short or not a number")
    if 1 / (length * period) > band[0]:
        raise MeasureError(f"a record of {length * period * 1e6:.1f} us does not resolve {band[0] / 1e3:.0f} kHz")
    window = np.hanning(length)
    spectrum = np.fft.rfft((error - error.mean()) * window)
    freq = np.fft.rfftfreq(length, period)
    # one-sided power spectral density, s^2/Hz
    density = 2 * np.abs(spectrum) ** 2 * period / np.sum(window**2)
    inside = (freq >= band[0]) & (freq <= band[1])
    return float(np.sqrt(np.sum(density[inside]) / (length * period)))


def _nodal_tune(filt, s, injection):
    """vtune for a unit current injected into (cp, mid, vtune) at each complex frequency."""
    g1, g3 = 1 / filt.r1, 1 / filt.r3
    result = np.empty(len(s), dtype=complex)
    for index, value in enumerate(s):
        admittance = np.array([
            [value * filt.c2 + g1 + g3, -g1, -g3],
            [-g1, value * filt.c1 + g1, 0],
            [-g3, 0, value * filt.c3 + g3],
        ])
        result[index] = np.linalg.solve(admittance, injection)[2]
    return result


def linear_jitter(filt, kfine, icp, ring_diffusion, bias_diffusion, ref_jitter, pump_density, temperature_c,
                  band=JITTER_BAND, points=2000):
    """Rms output jitter (s) of each source through the linear loop, integrated over the band.

    The ring and bias lines are white frequency noise given by their diffusion constants, the
    reference is a white time error of ref_jitter a cycle, pump_density is the pump's current
    noise (A^2/Hz) averaged over its duty cycle, and R1 and R3 carry thermal noise.
    """
    freq = np.logspace(np.log10(band[0]), np.log10(band[1]), points)
    s = 2j * np.pi * freq
    loop = pll_filter.open_loop(filt, kfine, freq, icp=icp)
    tracking = np.abs(loop / (1 + loop)) ** 2
    rejection = np.abs(1 / (1 + loop)) ** 2
    kelvin = temperature_c + 273.15

    densities = {
        "ring": ring_diffusion / (2 * np.pi**2 * freq**2) * rejection,
        "bias": bias_diffusion / (2 * np.pi**2 * freq**2) * rejection,
        "reference": 2 * ref_jitter**2 * REF_PERIOD * tracking,
        "pump": pump_density * (REF_PERIOD / icp) ** 2 * tracking,
    }
    for name, resistance, injection in (("r1", filt.r1, [-1, 1, 0]), ("r3", filt.r3, [-1, 0, 1])):
        tune = _nodal_tune(filt, s, np.array(injection, dtype=float))
        time_per_amp = kfine * np.abs(tune) / (F_TARGET * 2 * np.pi * freq)
        densities[name] = 4 * BOLTZMANN * kelvin / resistance * time_per_amp**2 * rejection
    return {name: float(np.sqrt(np.trapezoid(density, freq))) for name, density in densities.items()}
