import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from pescal.lockmeas import REF_PERIOD, WINDOW_CYCLES, window_frequencies
from pescal.wave import column, crossings, main_guard, read_wrdata


def main():
    parser = argparse.ArgumentParser(description="Output frequency against time from the lock bench")
    parser.add_argument("waves")
    parser.add_argument("png")
    parser.add_argument("--release-ns", type=float, default=200.0)
    args = parser.parse_args()

    waves = read_wrdata(args.waves)
    time = column(waves, "time")
    clock = column(waves, "clk_out")
    edges = crossings(time, clock, np.max(clock) / 2)
    release = args.release_ns * 1e-9
    starts, freqs = window_frequencies(edges, release, time[-1])
    period = np.diff(edges)

    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.plot((edges[1:] - release) * 1e9, 1e-9 / period, lw=0.4, color="0.6", label="cycle by cycle")
    axis.plot((starts + WINDOW_CYCLES * REF_PERIOD - release) * 1e9, freqs / 1e9, label="16-cycle window, at its end")
    axis.axhspan(1.6 * 0.999, 1.6 * 1.001, color="tab:green", alpha=0.3, label="1.6 GHz +-0.1%")
    axis.set_xlabel("time after reset release (ns)")
    axis.set_ylabel("clk_out frequency (GHz)")
    axis.set_ylim(1.6 * 0.85, 1.6 * 1.15)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=110)


if __name__ == "__main__":
    main_guard(main)
