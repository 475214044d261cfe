import argparse

import numpy as np

from pescal.wave import MeasureError, column, crossings, main_guard, read_wrdata, report, run_dir

REF_PERIOD = 10e-9
CELLS = 16
LAST_CYCLES = 4
APPROACH = 0.1  # errors within this share of a period take part in the gain fits
MIN_CYCLES = 5
MIN_SPREAD = 0.02  # of a period, over the cycles fitted


def edges_both(time, value, level):
    return np.sort(np.concatenate([crossings(time, value, level, True), crossings(time, value, level, False)]))


def next_edge(edges, after):
    index = np.searchsorted(edges, after, side="right")
    return edges[index] if index < len(edges) else np.nan


def logic_level(waves):
    return np.max(column(waves, "ref")) / 2


def line_delays(waves):
    """Delay from each rising ref edge to its own rising tap16 edge.

    One cell delay (tap1 to tap2) gives a coarse estimate that is never ambiguous, and tap16 then
    gives the exact delay: the rising tap16 edge nearest ref + 16 cell delays. Cells invert, so
    tap1 and tap2 are taken at either edge. tap16 has the polarity of ref, and its rising edges
    alone leave half a period either side for the coarse estimate, which rising and falling
    cell delays can put 25% off.
    """
    time = column(waves, "time")
    level = logic_level(waves)
    ref = crossings(time, column(waves, "ref"), level, True)
    tap1 = edges_both(time, column(waves, "tap1"), level)
    tap2 = edges_both(time, column(waves, "tap2"), level)
    tap16 = crossings(time, column(waves, "tap16"), level, True)
    if len(ref) < 2 or len(tap16) < 2:
        raise MeasureError("too few reference or tap16 edges")

    starts, delays = [], []
    for edge in ref:
        first = next_edge(tap1, edge)
        cell = next_edge(tap2, first) - first
        if not np.isfinite(cell):
            break
        coarse = CELLS * cell
        if edge + coarse + REF_PERIOD / 2 > time[-1]:
            break
        near = tap16[np.abs(tap16 - (edge + coarse)) < REF_PERIOD / 2]
        if len(near) == 0:
            continue
        starts.append(edge)
        delays.append(near[np.argmin(np.abs(near - edge - coarse))] - edge)
    if not delays:
        raise MeasureError("no reference edge reaches tap16 within the run")
    return np.array(starts), np.array(delays)


def reset_releases(waves):
    time = column(waves, "time")
    falls = crossings(time, column(waves, "dll_rst"), logic_level(waves), False)
    if len(falls) == 0:
        raise MeasureError("dll_rst never falls")
    return falls


def pulls(waves):
    """Start and end times of the pulls on vctrl (none for the power-up starts)."""
    time = column(waves, "time")
    pull = column(waves, "pull")
    level = logic_level(waves)
    begins = crossings(time, pull, level, True)
    ends = crossings(time, pull, level, False)
    if len(begins) != len(ends) or np.any(ends < begins):
        raise MeasureError("a pull on vctrl does not end within the run")
    return begins, ends


def delay_figures(waves, starts, delays):
    periods = delays / REF_PERIOD
    if len(periods) < LAST_CYCLES:
        raise MeasureError("fewer than four complete delays in the run")
    figures = {"delay_periods": float(np.mean(periods[-LAST_CYCLES:]))}

    after = starts > reset_releases(waves)[-1]
    error = (periods[after] - 1) * 100
    for cycle in (16, 24, 32):
        if cycle <= len(error):
            figures[f"err_c{cycle}_pct"] = float(error[cycle - 1])
    figures["overshoot_pct"] = float(max(error.max(), 0.0)) if len(error) else np.nan
    return figures


def reset_count(waves):
    """dll_rst pulses that start after the pull, or after the power-up release where there is none."""
    time = column(waves, "time")
    rises = crossings(time, column(waves, "dll_rst"), logic_level(waves), True)
    begins, _ = pulls(waves)
    since = begins[0] if len(begins) else reset_releases(waves)[0]
    return int(np.sum(rises > since))


def fit(x, y, what):
    if np.ptp(x) == 0:
        raise MeasureError(f"{what}: no spread to fit")
    slope, offset = np.polyfit(x, y, 1)
    return slope, offset


def running_integral(time, value):
    return np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])


def loop_gain(waves, starts, delays):
    """Per-cycle gain of the DLL, from its last approach to lock and from the pump at lock.

    On the approach, k_approach is the line gain times the pump's slope on the filter (Icp/C):
    the delay against vctrl, and the step of vctrl in each cycle against the detector's net
    raise time in it, with vctrl read half a period after each reference edge, between the
    detector's pulses. k_ratio is one less the ratio of successive delay errors (a fixed offset
    allowed), which also holds the lag of the line's bias. The pump's current follows the unit
    current with a lag, so k scales k_approach by the probe's current at lock over its current
    on the approach. That ratio over the slope also gives the filter capacitance.
    """
    time = column(waves, "time")
    level = logic_level(waves)
    vctrl = column(waves, "vctrl")
    probe = column(waves, "probe")
    net = np.clip(column(waves, "raise") / (2 * level), 0, 1) - np.clip(column(waves, "lower") / (2 * level), 0, 1)
    raised = running_integral(time, net)

    # CYCLE PAIRS ON THE LAST APPROACH
    _, pull_ends = pulls(waves)
    since = max(reset_releases(waves)[-1], pull_ends[-1] if len(pull_ends) else -np.inf)
    error = delays - REF_PERIOD
    near = np.abs(error) <= APPROACH * REF_PERIOD
    successive = np.abs(np.diff(starts) - REF_PERIOD) < REF_PERIOD / 4
    pairs = np.nonzero((starts[:-1] > since) & near[:-1] & near[1:] & successive)[0]
    if len(pairs) < MIN_CYCLES:
        raise MeasureError(f"only {len(pairs)} cycles of the last approach lie within {APPROACH:.0%} of a period")
    if np.ptp(error[pairs]) < MIN_SPREAD * REF_PERIOD:
        raise MeasureError("the last approach spans too little delay error to fit the loop gain")

    # FITS
    sample = starts + REF_PERIOD / 2
    level_now = np.interp(sample[pairs], time, vctrl)
    level_next = np.interp(sample[pairs + 1], time, vctrl)
    raise_time = np.interp(sample[pairs + 1], time, raised) - np.interp(sample[pairs], time, raised)
    line_gain, _ = fit(level_now, delays[pairs], "line delay against vctrl")
    slope, _ = fit(raise_time, level_next - level_now, "vctrl step against the raise time")
    ratio, _ = fit(error[pairs], error[pairs + 1], "successive delay errors")

    # PUMP CURRENT
    # The slope fit weighs each cycle by its squared distance from the mean raise time, and so
    # does the current it is set against.
    pumped = running_integral(time, probe)
    begin, end = starts[-LAST_CYCLES], starts[-1] + REF_PERIOD
    at_lock = (np.interp(end, time, pumped) - np.interp(begin, time, pumped)) / (end - begin)
    leverage = (raise_time - raise_time.mean()) ** 2
    on_approach = np.sum(leverage * np.interp(starts[pairs + 1], time, probe)) / np.sum(leverage)
    if on_approach <= 0 or at_lock <= 0:
        raise MeasureError("the pump probe carries no current")

    k_approach = line_gain * slope
    return {
        "k": float(k_approach * at_lock / on_approach),
        "k_approach": float(k_approach),
        "k_ratio": float(1 - ratio),
        "line_gain_ns_per_v": float(line_gain * 1e9),
        "icp_ua": float(at_lock * 1e6),
        "icp_approach_ua": float(on_approach * 1e6),
        "filter_pf": float(on_approach / slope * 1e12),
    }


def measure(waves):
    starts, delays = line_delays(waves)
    figures = delay_figures(waves, starts, delays)
    figures.update(loop_gain(waves, starts, delays))
    figures["dll_rst_pulses"] = reset_count(waves)
    return figures


def main():
    parser = argparse.ArgumentParser(description="DLL line delay in reference periods, loop gain and restarts")
    parser.add_argument("waves", nargs="?", help="wrdata file (default: dll.txt in SIGNOFF_DIR)")
    args = parser.parse_args()
    report(measure(read_wrdata(args.waves or run_dir() / "dll.txt")))


if __name__ == "__main__":
    main_guard(main)
