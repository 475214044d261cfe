import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")

    with path.open() as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise MeasureError(f"{path}: no vector names on the first line")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable row ({error})") from None

    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    return {name.lower(): data[:, i] for i, name in enumerate(header)}


def column(waves, name):
    key = name.lower()
    if key not in waves:
        raise MeasureError(f"waveform {name} is missing (have {', '.join(sorted(waves))})")
    return waves[key]


def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def report(figures):
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} could not be computed")
        print(f"{name} = {value:.6g}")


def main_guard(function):
    try:
        function()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
