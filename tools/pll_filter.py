import argparse
import itertools
import sys
from dataclasses import dataclass, replace

import numpy as np

ICP = 40e-6
DIVIDE = 16
REF_PERIOD = 10e-9
SAMPLING_DELAY = REF_PERIOD / 2  # the PFD acts on average half a reference period late
F_TARGET = 1.6e9
WINDOW = 16 * REF_PERIOD
TOLERANCE = 1e-3
STEP = 0.08

KFINE_FACTORS = (0.6, 0.8, 1.0, 1.15, 1.3)
PASSIVE_FACTORS = (0.9, 1.1)
PM_TARGET = 57.0
FC_RANGE = (3.5e6, 4.8e6)
SETTLE_LIMIT = 520e-9 + WINDOW  # window end, counted from PLL release


@dataclass(frozen=True)
class Filter:
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float

    def check(self):
        for name, value in vars(self).items():
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be positive, got {value}")

    def scaled(self, factors):
        return replace(self, **{name: getattr(self, name) * factor for name, factor in factors.items()})

    def zero_hz(self):
        return 1 / (2 * np.pi * self.r1 * self.c1)


def transimpedance(filt, s):
    """Pump current in, vtune out, in ohms."""
    admittance = s * filt.c2 + 1 / (filt.r1 + 1 / (s * filt.c1)) + 1 / (filt.r3 + 1 / (s * filt.c3))
    return 1 / admittance / (1 + s * filt.r3 * filt.c3)


def open_loop(filt, kfine, freq, icp=ICP, delay=SAMPLING_DELAY):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return icp * kfine * transimpedance(filt, s) * np.exp(-s * delay) / (DIVIDE * s)


def crossover(filt, kfine, icp=ICP, delay=SAMPLING_DELAY):
    """Unity-gain frequency (Hz) and phase margin (deg) of the open loop."""
    filt.check()
    if not kfine > 0 or not icp > 0:
        raise ValueError("kfine and icp must be positive")
    grid = np.logspace(3, 10, 2801)
    gain = np.abs(open_loop(filt, kfine, grid, icp, delay))
    below = np.nonzero(gain < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("no unity-gain crossing between 1 kHz and 10 GHz")
    low, high = np.log10(grid[below[0] - 1]), np.log10(grid[below[0]])
    for _ in range(60):
        middle = (low + high) / 2
        if abs(open_loop(filt, kfine, 10**middle, icp, delay)) > 1:
            low = middle
        else:
            high = middle
    fc = 10**high
    margin = np.degrees(np.angle(-open_loop(filt, kfine, fc, icp, delay)))
    return fc, float(margin)


def step_response(filters, kfines, step=STEP, stop=1.5e-6, dt=25e-12, icp=ICP, delay=SAMPLING_DELAY):
    """Linear loop after a VCO frequency step of `step` (relative), many cases at once.

    Returns the time grid and the divider phase in radians for every case (rows).
    """
    for filt in filters:
        filt.check()
    r1, c1, c2, r3, c3 = (np.array([getattr(f, name) for f in filters]) for name in ("r1", "c1", "c2", "r3", "c3"))
    kfine = np.asarray(kfines, dtype=float)
    lag = int(round(delay / dt))
    count = int(round(stop / dt)) + 1
    offset = step * F_TARGET

    def slope(state, pump):
        vcp, v1, v3, phase = state
        return np.array([
            (pump - (vcp - v1) / r1 - (vcp - v3) / r3) / c2,
            (vcp - v1) / (r1 * c1),
            (vcp - v3) / (r3 * c3),
            2 * np.pi * (offset + kfine * v3) / DIVIDE,
        ])

    state = np.zeros((4, len(filters)))
    phases = np.zeros((count, len(filters)))
    gain = icp / (2 * np.pi)

    def pump_at(index):
        return -gain * phases[index - lag] if index >= lag else 0.0

    for index in range(count - 1):
        now, later = pump_at(index), pump_at(index + 1)
        middle = (now + later) / 2
        k1 = slope(state, now)
        k2 = slope(state + dt / 2 * k1, middle)
        k3 = slope(state + dt / 2 * k2, middle)
        k4 = slope(state + dt * k3, later)
        state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        phases[index + 1] = state[3]
    return np.arange(count) * dt, phases


def settle_time(time, phase):
    """End of the first window after which every window averages within tolerance.

    Windows are WINDOW long and start every reference period after release. Returns inf when
    the last window is still out of tolerance.
    """
    dt = time[1] - time[0]
    stride = int(round(REF_PERIOD / dt))
    span = int(round(WINDOW / dt))
    starts = np.arange(0, len(time) - span, stride)
    if len(starts) < 2:
        raise ValueError("the response is shorter than two windows")
    error = (phase[starts + span] - phase[starts]) * DIVIDE / (2 * np.pi * WINDOW * F_TARGET)
    good = np.abs(error) <= TOLERANCE
    if not good[-1]:
        return np.inf
    bad = np.nonzero(~good)[0]
    first = bad[-1] + 1 if len(bad) else 0
    return time[starts[first]] + WINDOW


def spread_cases(nominal, kfine):
    names = ("r1", "c1", "c2", "r3", "c3")
    cases = []
    for kfactor in KFINE_FACTORS:
        for factors in itertools.product(PASSIVE_FACTORS, repeat=len(names)):
            cases.append((nominal.scaled(dict(zip(names, factors))), kfine * kfactor, kfactor, factors))
    return cases


def evaluate(nominal, kfine):
    """Nominal crossover and margin, and the worst margin and settling over the spread."""
    fc, margin = crossover(nominal, kfine)
    cases = spread_cases(nominal, kfine)
    margins = [crossover(filt, k)[1] for filt, k, _, _ in cases]
    crossings = [crossover(filt, k)[0] for filt, k, _, _ in cases]
    time, phases = step_response([c[0] for c in cases], [c[1] for c in cases])
    settles = [settle_time(time, phases[:, i]) for i in range(len(cases))]
    nominal_time, nominal_phase = step_response([nominal], [kfine])
    worst_pm = int(np.argmin(margins))
    worst_settle = int(np.argmax(settles))
    return {
        "fc": fc,
        "pm": margin,
        "settle": settle_time(nominal_time, nominal_phase[:, 0]),
        "peak_phase": float(np.max(np.abs(phases))),
        "fc_min": min(crossings),
        "fc_max": max(crossings),
        "pm_min": margins[worst_pm],
        "pm_case": cases[worst_pm][2:],
        "settle_max": settles[worst_settle],
        "settle_case": cases[worst_settle][2:],
    }


def describe(case):
    kfactor, factors = case
    passive = " ".join(f"{name}{'+' if f > 1 else '-'}" for name, f in zip(("R1", "C1", "C2", "R3", "C3"), factors))
    return f"Kfine x{kfactor:.2f}, {passive}"


def main():
    parser = argparse.ArgumentParser(description="PLL loop filter arithmetic: crossover, phase margin, settling")
    parser.add_argument("--kfine", type=float, default=0.9e9, help="fine-tune VCO gain, Hz/V")
    parser.add_argument("--r1", type=float, default=10e3)
    parser.add_argument("--c1", type=float, default=14e-12)
    parser.add_argument("--c2", type=float, help="default C1/40")
    parser.add_argument("--r3", type=float, default=4e3)
    parser.add_argument("--c3", type=float, default=0.5e-12)
    parser.add_argument("--compare", type=float, nargs="*", default=[20e-12, 16e-12, 14e-12, 12e-12],
                        help="C1 values to tabulate with C2 = C1/40")
    args = parser.parse_args()

    chosen = Filter(args.r1, args.c1, args.c2 or args.c1 / 40, args.r3, args.c3)
    chosen.check()
    print(f"Icp {ICP * 1e6:.0f} uA, N {DIVIDE}, sampling delay {SAMPLING_DELAY * 1e9:.1f} ns, "
          f"step {STEP * 100:.0f}%, Kfine {args.kfine / 1e9:.2f} GHz/V")
    print(f"delay phase at 4.5 MHz: {360 * 4.5e6 * SAMPLING_DELAY:.1f} deg")
    print()
    print(f"{'C1 pF':>6} {'zero MHz':>8} {'fc MHz':>7} {'PM deg':>7} {'settle ns':>9} "
          f"{'fc range MHz':>13} {'PM min':>7} {'settle max':>10}  worst settling case")
    failures = 0
    for c1 in list(args.compare) + ([args.c1] if args.c1 not in args.compare else []):
        filt = replace(chosen, c1=c1, c2=(args.c2 or c1 / 40) if c1 == args.c1 else c1 / 40)
        result = evaluate(filt, args.kfine)
        mark = "*" if c1 == args.c1 else " "
        print(f"{c1 * 1e12:5.1f}{mark} {filt.zero_hz() / 1e6:8.2f} {result['fc'] / 1e6:7.2f} {result['pm']:7.1f} "
              f"{result['settle'] * 1e9:9.0f} {result['fc_min'] / 1e6:6.2f}-{result['fc_max'] / 1e6:<6.2f} "
              f"{result['pm_min']:7.1f} {result['settle_max'] * 1e9:10.0f}  {describe(result['settle_case'])}")
        if c1 == args.c1:
            chosen_result = result
    print()
    print(f"chosen: R1 {chosen.r1 / 1e3:.1f} kohm, C1 {chosen.c1 * 1e12:.2f} pF, C2 {chosen.c2 * 1e12:.3f} pF, "
          f"R3 {chosen.r3 / 1e3:.1f} kohm, C3 {chosen.c3 * 1e12:.2f} pF, "
          f"R3 C3 pole {1 / (2 * np.pi * chosen.r3 * chosen.c3) / 1e6:.0f} MHz")
    print(f"worst margin {chosen_result['pm_min']:.1f} deg at {describe(chosen_result['pm_case'])}")
    print(f"peak phase error over the spread {chosen_result['peak_phase']:.2f} rad")
    checks = [
        ("nominal crossover in range", FC_RANGE[0] <= chosen_result["fc"] <= FC_RANGE[1]),
        ("margin over the spread", chosen_result["pm_min"] >= PM_TARGET),
        ("settling over the spread", chosen_result["settle_max"] <= SETTLE_LIMIT),
        ("no cycle slip in the linear model", chosen_result["peak_phase"] < 2 * np.pi),
    ]
    for name, ok in checks:
        print(f"{name}: {'met' if ok else 'MISSED'}")
        failures += not ok
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
