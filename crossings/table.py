import re
import sys
from pathlib import Path

CONDITIONS = ["tt", "ss_cold", "ff_hot_low", "ss_bcs", "ff_wcs"]
RUN_CORNER = {"ff_hot_low": "ff_cold"}  # the corner that a condition's run folders are named after, where it differs
BENCHES = ["inbuf", "cp", "cpbuf", "pfd", "divider", "vcobuf", "pll_lf", "cellratio", "dll"]
SWEPT = {"vdd", "temp", "dll_start"}  # set by the condition itself, not a case of the bench
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*(\S+)")


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def case_of(folder_name, corner):
    """inbuf_init=1 from a run folder such as ss_bcs_inbuf_init_1.0, without the swept settings."""
    rest = folder_name[len(corner):]
    parts = []
    for key, value in re.findall(r"_([a-z][a-z_]*?)_(-?[\d.]+)(?=_[a-z]|$)", rest):
        if key not in SWEPT:
            parts.append(f"{key}={float(value):g}")
    return " ".join(parts)


def figures_of(run):
    """Every name = number line that the deck and its post script printed, in order."""
    values = {}
    for log in ("run.log", "post.log"):
        path = run / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match and number(match.group(2)) is not None:
                values.setdefault(match.group(1), []).append(number(match.group(2)))
    return values


def shown(values):
    if len(set(values)) == 1:
        return f"{values[0]:.5g}"
    return f"{min(values):.5g}..{max(values):.5g} ({len(values)} values)"


def read_condition(folder, bench, condition):
    """Figures by (figure, case), signoff's own lines that are not figures, and a problem if any."""
    name = f"{bench}.{condition}"
    status = folder / f"{name}.status"
    if not status.exists():
        return {}, [], "not run"

    figures = {}
    runs = sorted((folder / name / "spec" / bench).glob("*/"))
    for run in runs:
        case = case_of(run.name, RUN_CORNER.get(condition, condition))
        for figure, values in figures_of(run).items():
            figures[(figure, case)] = shown(values)

    log = folder / f"{name}.log"
    lines = log.read_text(errors="replace").splitlines() if log.exists() else []
    remarks = [l for l in lines if l.startswith("row ")]
    others = [l for l in lines if l.strip() and not l.startswith(("row ", "Not a sign-off", f"{bench} "))]

    # signoff sim exits 1 when a specification row is missed, which still leaves every figure
    code = status.read_text().split()[0]
    problem = None
    if not runs or not figures:
        problem = f"exit {code}, no figures"
    elif others:
        problem = f"exit {code}, " + " / ".join(others[-3:])
    return figures, remarks, problem


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/cross")
    lines = [
        "| bench | figure | " + " | ".join(CONDITIONS) + " |",
        "|---|---|" + "---|" * len(CONDITIONS),
    ]
    problems, rows = [], []
    for bench in BENCHES:
        results = {}
        for condition in CONDITIONS:
            figures, remarks, problem = read_condition(folder, bench, condition)
            results[condition] = figures
            rows += [f"- {bench}.{condition}: {remark}" for remark in remarks]
            if problem:
                problems.append(f"- {bench}.{condition}: {problem}")

        keys = []
        for condition in CONDITIONS:
            keys += [key for key in results[condition] if key not in keys]
        for figure, case in keys:
            label = f"{figure} ({case})" if case else figure
            cells = [results[c].get((figure, case), "-") for c in CONDITIONS]
            lines.append(f"| {bench} | {label} | " + " | ".join(cells) + " |")

    times = [f"{s.stem} {s.read_text().split()[1]} s" for s in sorted(folder.glob("*.status"))]

    text = "\n".join(lines) + "\n"
    text += "\nSpecification rows judged in these runs:\n\n" + ("\n".join(rows) if rows else "none") + "\n"
    text += "\nRuns that failed, printed no figures or reported more:\n\n"
    text += ("\n".join(problems) if problems else "none") + "\n"
    text += "\nWall time a run: " + ", ".join(times) + "\n"
    (folder / "table.md").write_text(text)
    print(text)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
