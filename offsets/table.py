import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from pescal import lockmeas  # noqa: E402
from pescal.wave import MeasureError, column, crossings, read_wrdata  # noqa: E402

LIMIT_NS = 1000.0
RELEASE = 200e-9  # rst_n release in the lock testbench
MARKER = "<!-- table written by offsets/table.py -->"
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*$")


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def figures_of(run):
    """Every name = number line of the deck and of lockmeas, the last value of each name."""
    values, errors = {}, []
    for log in ("run.log", "post.log"):
        path = run / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match and number(match.group(2)) is not None:
                values[match.group(1)] = number(match.group(2))
            elif line.startswith("error:"):
                errors.append(line[len("error:"):].strip())
    return values, errors


def release_figures(waves):
    """div_rst release after fast falls, restarts and vtune at the end."""
    time = column(waves, "time")
    fast_falls = lockmeas.falls_of(waves, "fast")
    div_falls = lockmeas.falls_of(waves, "div_rst")
    return {
        "release_after_fast_ns": (div_falls[-1] - fast_falls[-1]) * 1e9,
        "restarts": len(fast_falls) - 1,
        "vtune_end_v": float(column(waves, "vtune")[-1]),
    }


def first_lag(waves):
    """The divider's first edge against the reference edge before it: the detector's first dn rise less its first up rise."""
    time = column(waves, "time")
    start = lockmeas.falls_of(waves, "fast")[-1]
    firsts = []
    for name in ("up", "dn"):
        value = column(waves, name)
        rises = crossings(time, value, np.max(value) / 2, rising=True)
        rises = rises[rises > start]
        if len(rises) == 0:
            raise MeasureError(f"no {name} pulse after fast falls")
        firsts.append(rises[0])
    return {"first_lag_ns": (firsts[1] - firsts[0]) * 1e9}


def stamp(waves):
    """The lock bench's stamp straight from the waves, for runs whose window after lock runs past the end."""
    time = column(waves, "time")
    clock = column(waves, "clk_out")
    edges = crossings(time, clock, np.max(clock) / 2, rising=True)
    edges = edges[edges > RELEASE - 2 * lockmeas.REF_PERIOD]
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges")
    return {"stamp_ns": lockmeas.lock_time(edges, RELEASE, min(time[-1], edges[-1])) * 1e9}


def cpu_minutes(folder, name):
    """User and system CPU of the run from /usr/bin/time, whose last line is 'wall user system'."""
    path = folder / f"{name}.time"
    if not path.exists():
        return None
    fields = path.read_text().strip().splitlines()[-1].split()
    if len(fields) != 3 or any(number(f) is None for f in fields):
        return None
    return (float(fields[1]) + float(fields[2])) / 60


def setting_of(arguments):
    """corner and the --at settings of one line of runs.txt."""
    corner = arguments[arguments.index("--corner") + 1]
    settings = [arguments[i + 1] for i, word in enumerate(arguments) if word == "--at"]
    return corner, " ".join(settings)


def read_run(folder, name, arguments):
    corner, setting = setting_of(arguments)
    row = {"name": name, "corner": corner, "setting": setting, "figures": {}, "problems": []}
    if not (folder / f"{name}.status").exists():
        row["problems"].append("not run")
        return row

    runs = sorted((folder / name / "spec" / "lock").glob("*/"))
    if len(runs) != 1:
        row["problems"].append(f"{len(runs)} run folders")
        return row
    figures, errors = figures_of(runs[0])
    row["figures"] = figures
    row["problems"] += errors
    try:
        waves = read_wrdata(runs[0] / "lock.txt")
    except MeasureError as error:
        row["problems"].append(str(error))
        waves = None
    for measure in (release_figures, first_lag, stamp) if waves else ():
        try:
            figures.update(measure(waves))
        except MeasureError as error:
            row["problems"].append(f"{measure.__name__}: {error}")
    row["cpu_min"] = cpu_minutes(folder, name)
    return row


def shown(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def lock_cell(figures):
    t_lock = figures.get("t_lock_ns")
    if t_lock is None:
        return "no lock"
    return f"{t_lock:.0f}" + (" (over)" if t_lock > LIMIT_NS else "")


def table(rows):
    lines = [
        "| Corner | Case | Setting | div_rst after fast (ns) | Divider's first edge after the reference (ns) "
        "| Ring at release (GHz) | vtune at the end (V) | Restarts | t_lock (ns) | Stamp from lock.txt (ns) | CPU (min) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        figures = row["figures"]
        restarts = figures.get("restarts")
        cells = [
            row["corner"],
            row["name"].split(".", 1)[1],
            row["setting"],
            shown(figures.get("release_after_fast_ns"), 2),
            shown(figures.get("first_lag_ns"), 2),
            shown(figures.get("f_release_ghz"), 3),
            shown(figures.get("vtune_end_v"), 3),
            "-" if restarts is None else str(restarts),
            lock_cell(figures),
            shown(figures.get("stamp_ns"), 0),
            shown(row.get("cpu_min"), 1),
        ]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def into_doc(path, lines):
    """Replace the table under the marker line of the note."""
    text = path.read_text().splitlines()
    if MARKER not in text:
        raise SystemExit(f"{path}: no line '{MARKER}'")
    start = text.index(MARKER) + 1
    end = start
    while end < len(text) and text[end].startswith("|"):
        end += 1
    path.write_text("\n".join(text[:start] + lines + text[end:]) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Lock times of the offset runs")
    parser.add_argument("folder", nargs="?", default="build/offsets")
    parser.add_argument("--doc", help="note whose table is replaced")
    args = parser.parse_args()

    folder = Path(args.folder)
    runs = [line.split() for line in (folder / "runs.txt").read_text().splitlines() if line.strip()]
    rows = [read_run(folder, run[0], run[1:]) for run in runs]
    lines = table(rows)

    commit = folder / "commit.txt"
    text = "\n".join(lines) + "\n\nCommit: " + (commit.read_text().strip() if commit.exists() else "unknown") + "\n"
    problems = [f"- {row['name']}: {'; '.join(row['problems'])}" for row in rows if row["problems"]]
    text += "\nRuns with errors or no figures:\n\n" + ("\n".join(problems) if problems else "none") + "\n"
    (folder / "table.md").write_text(text)
    print(text)
    if args.doc:
        into_doc(Path(args.doc), lines)

    missing = [row for row in rows if row["figures"].get("t_lock_ns") is None]
    over = [row for row in rows if row["figures"].get("t_lock_ns", 0) > LIMIT_NS]
    return 1 if missing or over else 0


if __name__ == "__main__":
    sys.exit(main())
