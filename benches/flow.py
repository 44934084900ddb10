import json
import math
import subprocess
import sys
from pathlib import Path

# run as a script from the project root, so the package sits one level up
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.environment import run_folder  # noqa: E402
from benches.records import RecordError, read_values  # noqa: E402

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
POWER = "power_mw"
COUNTS = ("setup_violations", "hold_violations", "max_slew_violations", "max_cap_violations")
STAGE = Path("sky130hd/dalsine_logic/base")

# OpenSTA gives a slack of 1e30 where no path is constrained
NO_PATH_NS = 1e6


def corner_figures(path):
    values = read_values(path, SLACKS + COUNTS + (POWER,))
    for key in SLACKS:
        if abs(values[key]) >= NO_PATH_NS:
            raise RecordError(f"{path}: {key} is {values[key]:g}, so no path was timed")
    for key in COUNTS:
        if values[key] < 0 or values[key] != int(values[key]):
            raise RecordError(f"{path}: {key} is {values[key]:g}, not a count")
    return values


def metric(path, key):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from error
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not JSON ({error.msg})") from error
    if not isinstance(data, dict) or key not in data:
        raise RecordError(f"{path}: no metric {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{path}: metric {key} is {value!r}, not a number")
    return value


def count(path, key):
    value = metric(path, key)
    if value < 0 or value != int(value):
        raise RecordError(f"{path}: metric {key} is {value:g}, not a count")
    return int(value)


def worst(values):
    values = list(values)
    if not values:
        raise RecordError("no corner to take the worst of")
    return min(values)


def summary(work):
    work = Path(work)
    corners = {name: corner_figures(work / f"sta_{name}.rpt") for name in CORNERS}
    logs = work / "logs" / STAGE

    # routing rules, then every timing and electrical miss at either corner
    route = logs / "5_2_route.json"
    route_errors = count(route, "detailedroute__route__drc_errors")
    antenna_nets = count(route, "detailedroute__antenna__violating__nets")
    violations = route_errors + antenna_nets
    for values in corners.values():
        violations += sum(values[key] for key in COUNTS)

    figures = {
        "violations": int(violations),
        "setup_slack_ns": worst(values["setup_slack_ns"] for values in corners.values()),
        "hold_slack_ns": worst(values["hold_slack_ns"] for values in corners.values()),
        "route_errors": route_errors,
        "antenna_nets": antenna_nets,
    }
    for name, values in corners.items():
        figures[f"setup_slack_{name}_ns"] = values["setup_slack_ns"]
        figures[f"hold_slack_{name}_ns"] = values["hold_slack_ns"]

    # power at typical with OpenSTA's default activity, for the budget at 1.8 V and 27 C
    figures["power_typical_mw"] = corner_figures(work / "sta_typical.rpt")[POWER]

    final = logs / "6_report.json"
    figures["cells"] = count(final, "finish__design__instance__count__stdcell")
    figures["cell_area_um2"] = metric(final, "finish__design__instance__area__stdcell")
    figures["die_area_um2"] = metric(final, "finish__design__die__area")
    return figures


def main():
    try:
        work = Path(run_folder()) / "flow"
    except ValueError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # the flow's own log stays out of stdout, where every "name = number" line would count as a figure
    work.mkdir(parents=True, exist_ok=True)
    log = work.parent / "flow.log"
    with open(log, "w") as output:
        result = subprocess.run(["sh", str(ROOT / "flow" / "run.sh"), str(work)],
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        print(f"flow: flow/run.sh failed with status {result.returncode}, see {log}", file=sys.stderr)
        return 1

    try:
        figures = summary(work)
    except RecordError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
