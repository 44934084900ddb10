import math
import re

import numpy as np

from benches.records import RecordError
from model import search

STEP_LIMIT = 0.015
STEP_LIMIT_TIGHT = 0.0075

# the cmp testbench bisects over this much either side of its replica current
TRIP_WINDOW = 0.8e-6

_NUMBER = r"(\S+)"
_CODE = re.compile(r"^trim code (\d+)$")
_CELL = re.compile(r"^i\(vcell(\d+)\) = " + _NUMBER + r"$")
_BRANCH = re.compile(r"^replica branch (\d+)$")
_REPLICA = re.compile(r"^i\(vreplica\) = " + _NUMBER + r"$")
_COMPARATOR = re.compile(r"^(replica_ua|trip_ua) = " + _NUMBER + r"$")
_ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


def _number(text, line_number):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"line {line_number}: bad number {text!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"line {line_number}: non-finite value {text!r}")
    return value


def check_messages(text):
    for line_number, line in enumerate(text.splitlines(), start=1):
        if _ERROR.match(line):
            raise RecordError(f"line {line_number}: simulator reported {line.strip()!r}")


def parse_log(text):
    cells = np.full((search.CELLS, search.CODES), np.nan)
    branches = np.full(search.BRANCHES, np.nan)
    comparator = {}
    code = branch = None

    for line_number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        check_messages(line)

        if match := _CODE.match(line):
            code = int(match.group(1))
            branch = None
            if code >= search.CODES:
                raise RecordError(f"line {line_number}: trim code {code} out of range")
        elif match := _CELL.match(line):
            cell = int(match.group(1))
            if code is None:
                raise RecordError(f"line {line_number}: cell current before any trim code")
            if cell >= search.CELLS:
                raise RecordError(f"line {line_number}: cell {cell} out of range")
            if not np.isnan(cells[cell, code]):
                raise RecordError(f"line {line_number}: cell {cell} at code {code} given twice")
            cells[cell, code] = _number(match.group(2), line_number)
        elif match := _BRANCH.match(line):
            branch = int(match.group(1))
            code = None
            if branch >= search.BRANCHES:
                raise RecordError(f"line {line_number}: replica branch {branch} out of range")
        elif match := _REPLICA.match(line):
            if branch is None:
                raise RecordError(f"line {line_number}: replica current before any branch")
            if not np.isnan(branches[branch]):
                raise RecordError(f"line {line_number}: replica branch {branch} given twice")
            branches[branch] = _number(match.group(1), line_number)
        elif match := _COMPARATOR.match(line):
            name = match.group(1)
            if name in comparator:
                raise RecordError(f"line {line_number}: {name} given twice")
            comparator[name] = _number(match.group(2), line_number)

    missing = np.argwhere(np.isnan(cells))
    if missing.size:
        cell, code = missing[0]
        raise RecordError(f"{len(missing)} cell currents missing, first cell {cell} at code {code}")
    missing = np.flatnonzero(np.isnan(branches))
    if missing.size:
        raise RecordError(f"replica branch {missing[0]} missing")
    for name in ("replica_ua", "trip_ua"):
        if name not in comparator:
            raise RecordError(f"comparator's {name} missing")

    # signed against the comparator bench's own replica, the branch that its bisection centres on
    trip = (comparator["trip_ua"] - comparator["replica_ua"]) * 1e-6
    if not abs(trip) < TRIP_WINDOW * 0.99:
        raise RecordError(f"trip point {trip * 1e9:.1f} nA lies at the end of the bisection window")
    return cells, branches, trip


def figures(cells, branches, trip):
    result = search.replay(cells, branches, trip)

    values = {
        "steps_ok": int(result.step_error <= STEP_LIMIT),
        "steps_ok_tight": int(result.step_error <= STEP_LIMIT_TIGHT),
        "step_error_pct": 100 * result.step_error,
        "worst_step": result.worst_step,
        "cal_err": int(result.cal_err),
        "margin_steps": result.margin,
        "trip_offset_na": trip * 1e9,
    }
    for branch, current in enumerate(branches):
        values[f"replica_b{branch}_ua"] = current * 1e6
    for cell, code in enumerate(result.codes):
        values[f"code_{cell}"] = int(code)
    return values


def format_figures(values):
    lines = []
    for name, value in values.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines) + "\n"
