"""Collects the figures of the crossing runs into one table."""

import re
import sys
from pathlib import Path

CONDITIONS = ["tt", "ss_cold", "ff_hot_low", "ss_bcs", "ff_wcs"]
BENCHES = ["inbuf", "cp", "cpbuf", "pfd", "divider", "vcobuf", "pll_lf", "cellratio", "dll"]
SWEPT = {"vdd", "temp", "dll_start"}  # set by the condition itself, not a case of the bench


def tidy(part):
    """inbuf_init=1.0 and inbuf_init=1 are the same case."""
    key, _, value = part.partition("=")
    try:
        value = f"{float(value):g}"
    except ValueError:
        pass
    return f"{key}={value}"


def read_run(folder, name):
    """Figures of one run by (figure, case), and a problem if the run did not finish cleanly."""
    log = folder / f"{name}.log"
    status = folder / f"{name}.status"
    if not log.exists() or not status.exists():
        return {}, "not run"

    bench = name.split(".")[0]
    figures = {}
    pattern = re.compile(rf"^{re.escape(bench)} (\S+)((?: \S+=\S+)*): (.*)$")
    for line in log.read_text().splitlines():
        match = pattern.match(line)
        if not match:
            continue
        case = " ".join(
            tidy(part) for part in match.group(2).split() if part.split("=")[0] not in SWEPT
        )
        for item in match.group(3).split(", "):
            key, _, value = item.partition("=")
            figures[(key.strip(), case)] = value.strip()

    # signoff sim exits 1 when a specification row is missed, which still printed its figures
    code = status.read_text().split()[0]
    problem = None
    if not figures:
        problem = f"exit {code}, no figures printed"
    return figures, problem


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/cross")
    lines = [
        "| bench | figure | " + " | ".join(CONDITIONS) + " |",
        "|---|---|" + "---|" * len(CONDITIONS),
    ]
    problems = []
    missed = []
    for bench in BENCHES:
        runs = {}
        for condition in CONDITIONS:
            name = f"{bench}.{condition}"
            figures, problem = read_run(folder, name)
            runs[condition] = figures
            log = folder / f"{name}.log"
            if log.exists():
                missed += [f"- {name}: {l}" for l in log.read_text().splitlines() if l.startswith("row ") and " missed" in l]
            if problem:
                tail = ""
                log = folder / f"{name}.log"
                if log.exists():
                    text = [l for l in log.read_text().splitlines() if l.strip()]
                    tail = " / ".join(text[-3:])
                problems.append(f"- {name}: {problem}. {tail}")

        keys = []
        for condition in CONDITIONS:
            for key in runs[condition]:
                if key not in keys:
                    keys.append(key)
        for figure, case in keys:
            label = f"{figure} ({case})" if case else figure
            cells = [runs[c].get((figure, case), "-") for c in CONDITIONS]
            lines.append(f"| {bench} | {label} | " + " | ".join(cells) + " |")

    times = []
    for status in sorted(folder.glob("*.status")):
        code, seconds = status.read_text().split()
        times.append(f"{status.stem} {seconds} s")

    text = "\n".join(lines) + "\n"
    text += "\nSpecification rows missed in these runs:\n\n" + ("\n".join(missed) if missed else "none") + "\n"
    text += "\nRuns that failed or printed nothing:\n\n" + ("\n".join(problems) if problems else "none") + "\n"
    text += "\nWall time a run: " + ", ".join(times) + "\n"
    (folder / "table.md").write_text(text)
    print(text)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
