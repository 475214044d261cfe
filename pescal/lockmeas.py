import argparse

import numpy as np

from pescal.wave import MeasureError, column, crossings, main_guard, read_wrdata, report, run_dir

F_TARGET = 1.6e9
REF_PERIOD = 10e-9
WINDOW_CYCLES = 16
TOLERANCE = 1e-3
WINDOWS_AFTER = 4   # passing windows that must follow the stamp


def cycle_count(edges, times):
    """Clock cycles elapsed at each time, interpolated between rising edges."""
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges")
    return np.interp(times, edges, np.arange(len(edges)), left=np.nan, right=np.nan)


def window_frequencies(edges, release, end):
    """Mean frequency of each 16-cycle reference window that starts a whole number of cycles after release."""
    span = WINDOW_CYCLES * REF_PERIOD
    count = int(np.floor((end - release - span) / REF_PERIOD + 1e-9)) + 1
    if count < 1:
        raise MeasureError("the run ends before the first window")
    starts = release + REF_PERIOD * np.arange(count)
    cycles = cycle_count(edges, starts + span) - cycle_count(edges, starts)
    return starts, cycles / span


def lock_time(edges, release, end):
    """Time from release to the end of the first window after which every window is within tolerance."""
    starts, freqs = window_frequencies(edges, release, end)
    good = np.abs(freqs / F_TARGET - 1) <= TOLERANCE
    if not good[-1]:
        raise MeasureError(f"no lock: the last window is at {freqs[-1] / 1e9:.5f} GHz")
    bad = np.nonzero(~good)[0]
    first = bad[-1] + 1 if len(bad) else 0
    if len(good) - first < WINDOWS_AFTER:
        raise MeasureError(f"only {len(good) - first} windows pass before the run ends")
    return starts[first] + WINDOW_CYCLES * REF_PERIOD - release


def window_stats(time, value, start, stop):
    if stop > time[-1] or start < time[0]:
        raise MeasureError(f"the run does not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("too few points in the window after lock")
    mean = np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return mean, value[inside].max() - value[inside].min()


def measure(waves, release):
    time = column(waves, "time")
    clock = column(waves, "clk_out")
    vdd = np.max(clock)
    edges = crossings(time, clock, vdd / 2, rising=True)
    edges = edges[edges > release - 2 * REF_PERIOD]

    # Windows end at the last clock edge, since a count past it is unknown
    t_lock = lock_time(edges, release, min(time[-1], edges[-1]))
    after = release + t_lock
    stop = after + WINDOW_CYCLES * REF_PERIOD
    idd, _ = window_stats(time, column(waves, "idd"), after, stop)
    _, ripple = window_stats(time, column(waves, "vtune"), after, stop)
    figures = {"t_lock_ns": t_lock * 1e9, "idd_ma": idd * 1e3, "ripple_mv": ripple * 1e3}
    for line in ("vbnc", "vbpc"):
        if line in waves:
            _, line_ripple = window_stats(time, column(waves, line), after, stop)
            figures[f"{line}_ripple_mv"] = line_ripple * 1e3
    return figures


def falls_of(waves, name):
    """Falling edges of a logic waveform at half its high level; none is an error."""
    time = column(waves, "time")
    value = column(waves, name)
    falls = crossings(time, value, np.max(value) / 2, rising=False)
    if len(falls) == 0:
        raise MeasureError(f"{name} never falls")
    return falls


def pulse_widths(time, value, start, stop):
    """Width of every high pulse that rises between start and stop."""
    level = np.max(value) / 2
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    widths = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        after = falls[falls > rise]
        if len(after) == 0:
            raise MeasureError("a pump pulse does not end within the run")
        widths.append(after[0] - rise)
    return np.array(widths)


def first_pump_pulse(waves, span=REF_PERIOD):
    """Net first PLL pump pulse after div_rst falls: up width less dn width (positive speeds the ring)."""
    time = column(waves, "time")
    falls = falls_of(waves, "div_rst")
    up = column(waves, "up")
    dn = column(waves, "dn")
    level = max(np.max(up), np.max(dn)) / 2
    starts = np.concatenate([crossings(time, up, level, True), crossings(time, dn, level, True)])
    starts = starts[starts > falls[-1]]
    if len(starts) == 0:
        raise MeasureError("no pump pulse after div_rst falls")
    first = starts.min()
    up_width = pulse_widths(time, up, first - 1e-12, first + span / 2)
    dn_width = pulse_widths(time, dn, first - 1e-12, first + span / 2)
    return float(up_width.sum() - dn_width.sum())


def release_offsets(waves):
    """Coarse lines against the ring diodes' own nodes when fast falls, in volts."""
    time = column(waves, "time")
    at = falls_of(waves, "fast")[0] - 1e-9
    return {side: float(np.interp(at, time, column(waves, f"vb{side}c")) - np.interp(at, time, column(waves, f"vb{side}")))
            for side in ("n", "p")}


def release_frequency(waves, delay=20e-9, span=10e-9):
    """Ring frequency over a short span starting delay after fast falls (RELEASE)."""
    time = column(waves, "time")
    clock = column(waves, "clk_out")
    edges = crossings(time, clock, np.max(clock) / 2, rising=True)
    start = falls_of(waves, "fast")[0] + delay
    cycles = cycle_count(edges, np.array([start + span])) - cycle_count(edges, np.array([start]))
    return float(cycles[0] / span)


def main():
    parser = argparse.ArgumentParser(description="Lock time, supply current and ripple from the lock bench")
    parser.add_argument("waves", nargs="?", help="wrdata file (default: lock.txt in SIGNOFF_DIR)")
    parser.add_argument("--release-ns", type=float, default=200.0, help="rst_n release time")
    args = parser.parse_args()

    path = args.waves or run_dir() / "lock.txt"
    waves = read_wrdata(path)

    # Start-up figures first, so they are printed even when the lock time fails
    start = {}
    if "fast" in waves:
        start["f_release_ghz"] = release_frequency(waves) / 1e9
    if "div_rst" in waves:
        start["first_pump_pulse_ns"] = first_pump_pulse(waves) * 1e9
    if "vbn" in waves:
        for side, offset in release_offsets(waves).items():
            start[f"release_offset_{side}_mv"] = offset * 1e3
    report(start)

    report(measure(waves, args.release_ns * 1e-9))


if __name__ == "__main__":
    main_guard(main)
