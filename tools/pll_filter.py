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

PM_KFINE = (0.6, 0.7, 0.85, 1.0, 1.15, 1.3)  # margin is checked beyond the fine V-to-I's own +-30%
SETTLE_KFINE = (0.7, 0.85, 1.0, 1.15, 1.3)
PASSIVE_FACTORS = (0.9, 1.1)
PM_TARGET = 57.0
FC_RANGE = (3.5e6, 4.8e6)
SETTLE_LIMIT = 520e-9 + WINDOW  # window end, counted from PLL release

PASSIVES = ("r1", "c1", "c2", "r3", "c3")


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

    gain = icp / (2 * np.pi)

    def slope(state, pump):
        vcp, v1, v3, phase = state
        if lag == 0:
            pump = -gain * phase
        return np.array([
            (pump - (vcp - v1) / r1 - (vcp - v3) / r3) / c2,
            (vcp - v1) / (r1 * c1),
            (vcp - v3) / (r3 * c3),
            2 * np.pi * (offset + kfine * v3) / DIVIDE,
        ])

    state = np.zeros((4, len(filters)))
    phases = np.zeros((count, len(filters)))

    def pump_at(index):
        return -gain * phases[index - lag] if lag and index >= lag else 0.0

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


def spread(nominal, kfine, kfactors):
    """Every passive at -10% or +10% on its own, at each Kfine factor."""
    for kfactor in kfactors:
        for factors in itertools.product(PASSIVE_FACTORS, repeat=len(PASSIVES)):
            yield nominal.scaled(dict(zip(PASSIVES, factors))), kfine * kfactor, (kfactor, factors)


def die_spread(nominal, kfine, kfactors):
    """Resistors together and capacitors together, as on one die."""
    for kfactor in kfactors:
        for r, c in itertools.product(PASSIVE_FACTORS, repeat=2):
            factors = (r, c, c, r, c)
            yield nominal.scaled(dict(zip(PASSIVES, factors))), kfine * kfactor, (kfactor, factors)


def describe(label):
    kfactor, factors = label
    signs = " ".join(f"{name.upper()}{'+' if f > 1 else '-'}" for name, f in zip(PASSIVES, factors))
    return f"Kfine x{kfactor:.2f} {signs}"


def evaluate(nominal, kfine):
    """Nominal crossover, margin and settling, and their worst over the spread."""
    fc, margin = crossover(nominal, kfine)
    margins = [(crossover(filt, k)[1], label) for filt, k, label in spread(nominal, kfine, PM_KFINE)]
    die_margins = [crossover(filt, k)[1] for filt, k, _ in die_spread(nominal, kfine, PM_KFINE)]
    crossings = [crossover(filt, k)[0] for filt, k, _ in spread(nominal, kfine, SETTLE_KFINE)]
    cases = [(nominal, kfine, (1.0, (1.0,) * 5))] + list(spread(nominal, kfine, SETTLE_KFINE))
    time, phases = step_response([c[0] for c in cases], [c[1] for c in cases])
    settles = [(settle_time(time, phases[:, i]), cases[i][2]) for i in range(len(cases))]
    return {
        "fc": fc,
        "pm": margin,
        "settle": settles[0][0],
        "fc_range": (min(crossings), max(crossings)),
        "pm_min": min(margins),
        "pm_die_min": min(die_margins),
        "settle_max": max(settles[1:]),
        "peak_phase": float(np.max(np.abs(phases))),
    }


def main():
    parser = argparse.ArgumentParser(description="PLL loop filter arithmetic: crossover, phase margin, settling")
    parser.add_argument("--kfine", type=float, default=0.9e9, help="fine-tune VCO gain, Hz/V")
    parser.add_argument("--r1", type=float, default=12e3)
    parser.add_argument("--c1", type=float, default=13e-12)
    parser.add_argument("--c2", type=float, default=0.2e-12)
    parser.add_argument("--r3", type=float, default=10e3)
    parser.add_argument("--c3", type=float, default=0.2e-12)
    parser.add_argument("--no-compare", action="store_true", help="leave out the plan's and the review's filters")
    args = parser.parse_args()

    chosen = Filter(args.r1, args.c1, args.c2, args.r3, args.c3)
    chosen.check()
    designs = [("chosen", chosen)]
    if not args.no_compare:
        designs = [
            ("plan", Filter(10e3, 20e-12, 0.5e-12, chosen.r3, chosen.c3)),
            ("review", Filter(10e3, 14e-12, 0.35e-12, chosen.r3, chosen.c3)),
        ] + designs

    print(f"Icp {ICP * 1e6:.0f} uA, N {DIVIDE}, sampling delay {SAMPLING_DELAY * 1e9:.1f} ns "
          f"({360 * 4.5e6 * SAMPLING_DELAY:.1f} deg at 4.5 MHz), Kfine {args.kfine / 1e9:.2f} GHz/V, "
          f"step {STEP * 100:.0f}%")
    print(f"margin over Kfine x{PM_KFINE[0]}-x{PM_KFINE[-1]}, settling over x{SETTLE_KFINE[0]}-x{SETTLE_KFINE[-1]}, "
          f"passives -10%/+10%")
    for name, filt in designs:
        result = evaluate(filt, args.kfine)
        print()
        print(f"{name}: R1 {filt.r1 / 1e3:.1f} kohm, C1 {filt.c1 * 1e12:.1f} pF, C2 {filt.c2 * 1e12:.3f} pF, "
              f"R3 {filt.r3 / 1e3:.1f} kohm, C3 {filt.c3 * 1e12:.3f} pF")
        print(f"  zero {filt.zero_hz() / 1e6:.2f} MHz, R3 C3 pole {1 / (2 * np.pi * filt.r3 * filt.c3) / 1e6:.0f} MHz")
        print(f"  nominal: crossover {result['fc'] / 1e6:.2f} MHz, margin {result['pm']:.1f} deg, "
              f"settled {result['settle'] * 1e9:.0f} ns")
        print(f"  spread: crossover {result['fc_range'][0] / 1e6:.2f} to {result['fc_range'][1] / 1e6:.2f} MHz")
        print(f"  worst margin {result['pm_min'][0]:.1f} deg ({describe(result['pm_min'][1])}), "
              f"{result['pm_die_min']:.1f} deg with passives moving together")
        print(f"  worst settling {result['settle_max'][0] * 1e9:.0f} ns ({describe(result['settle_max'][1])})")
        print(f"  peak phase error {result['peak_phase']:.2f} rad")

    checks = [
        ("nominal crossover 3.5 to 4.8 MHz", FC_RANGE[0] <= result["fc"] <= FC_RANGE[1]),
        (f"margin {PM_TARGET:.0f} deg over the spread", result["pm_min"][0] >= PM_TARGET),
        (f"settled within {SETTLE_LIMIT * 1e9:.0f} ns over the spread", result["settle_max"][0] <= SETTLE_LIMIT),
        ("phase error under 2 pi", result["peak_phase"] < 2 * np.pi),
    ]
    print()
    for name, ok in checks:
        print(f"{name}: {'met' if ok else 'missed'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
