import json
import sys
from pathlib import Path

LOGS = "logs/ihp-sg13g2/pescal_seq/base"


def metrics(work, name):
    path = Path(work) / LOGS / name
    if not path.is_file():
        sys.exit(f"flow_figures: {path} is missing")
    return json.loads(path.read_text())


def figure(data, key):
    if key not in data:
        sys.exit(f"flow_figures: the flow reported no {key}")
    return float(data[key])


def main():
    work = sys.argv[1]
    route = metrics(work, "5_2_route.json")
    final = metrics(work, "6_report.json")

    # Both corners are loaded in one timer, so each worst slack is the worse of slow and fast.
    violations = figure(route, "detailedroute__route__drc_errors")
    violations += figure(route, "detailedroute__antenna__violating__nets")
    print(f"violations = {violations:.0f}")
    print(f"setup_slack_ns = {figure(final, 'finish__timing__setup__ws'):.4f}")
    print(f"hold_slack_ns = {figure(final, 'finish__timing__hold__ws'):.4f}")


if __name__ == "__main__":
    main()
