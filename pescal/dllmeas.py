import argparse

import numpy as np

from pescal.wave import MeasureError, column, crossings, main_guard, read_wrdata, report, run_dir

REF_PERIOD = 10e-9
CELLS = 16
LAST_CYCLES = 4


def edges_both(time, value, level):
    return np.sort(np.concatenate([crossings(time, value, level, True), crossings(time, value, level, False)]))


def next_edge(edges, after):
    index = np.searchsorted(edges, after, side="right")
    return edges[index] if index < len(edges) else np.nan


def line_delays(waves):
    """Delay from each rising ref edge to its own tap16 edge.

    One cell delay (tap1 to tap2) gives a coarse estimate that is never ambiguous, and tap16 then
    gives the exact delay: the tap16 edge nearest ref + 16 cell delays. Cells invert, so taps
    are taken at either edge.
    """
    time = column(waves, "time")
    level = np.max(column(waves, "ref")) / 2
    ref = crossings(time, column(waves, "ref"), level, True)
    tap1 = edges_both(time, column(waves, "tap1"), level)
    tap2 = edges_both(time, column(waves, "tap2"), level)
    tap16 = edges_both(time, column(waves, "tap16"), level)
    if len(ref) < 2 or len(tap16) < 2:
        raise MeasureError("too few reference or tap16 edges")

    starts, delays = [], []
    for edge in ref:
        first = next_edge(tap1, edge)
        cell = next_edge(tap2, first) - first
        if not np.isfinite(cell):
            break
        coarse = CELLS * cell
        if edge + coarse + REF_PERIOD / 4 > time[-1]:
            break
        near = tap16[np.abs(tap16 - (edge + coarse)) < REF_PERIOD / 4]
        if len(near) == 0:
            continue
        starts.append(edge)
        delays.append(near[np.argmin(np.abs(near - edge - coarse))] - edge)
    if not delays:
        raise MeasureError("no reference edge reaches tap16 within the run")
    return np.array(starts), np.array(delays)


def measure(waves):
    time = column(waves, "time")
    starts, delays = line_delays(waves)
    periods = delays / REF_PERIOD
    if len(periods) < LAST_CYCLES:
        raise MeasureError("fewer than four complete delays in the run")
    figures = {"delay_periods": float(np.mean(periods[-LAST_CYCLES:]))}

    if "dll_rst" in waves:
        rst = column(waves, "dll_rst")
        falls = crossings(time, rst, np.max(rst) / 2, False)
        if len(falls) == 0:
            raise MeasureError("dll_rst never falls")
        after = starts > falls[-1]
        error = (periods[after] - 1) * 100
        for cycle in (16, 24, 32):
            if cycle <= len(error):
                figures[f"err_c{cycle}_pct"] = float(error[cycle - 1])
        figures["overshoot_pct"] = float(max(error.max(), 0.0)) if len(error) else np.nan
    return figures


def main():
    parser = argparse.ArgumentParser(description="DLL line delay in reference periods")
    parser.add_argument("waves", nargs="?", help="wrdata file (default: dll.txt in SIGNOFF_DIR)")
    args = parser.parse_args()
    report(measure(read_wrdata(args.waves or run_dir() / "dll.txt")))


if __name__ == "__main__":
    main_guard(main)
