import argparse
import math
import os
import sys
from pathlib import Path

# run as a script from the project root, so the package sits one level up
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.environment import run_folder  # noqa: E402
from benches.records import MeasureError, RecordError  # noqa: E402

CELLS = tuple(range(16))
# -1 holds every cell on outb, 16 every cell on out, k in between selects cell k
STATES = tuple(range(-1, 17))
FREQUENCY = 200e6
FREQUENCY_SPAN = (100e6, 400e6)
FLATNESS = 0.10
# the selected switch's own vds against mid - x, which catches a probe on the wrong device; the
# model's internal vds reads about 4 mv below the terminals
VDS_TOLERANCE = 0.02
LOG = "run.log"
TABLE = "midop_table.txt"

MARGIN_MIN_MV = 50.0
CHARGE_MAX_FC = 4.0
SUMMARY_FIGURES = ("mid_margin_mv", "x_charge_fc", "x_min_v", "cascode_margin_mv", "source_margin_mv")


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: bad number {text!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: non-finite value {text!r}")
    return value


def _index(text, where, allowed):
    try:
        value = int(text)
    except ValueError:
        raise RecordError(f"{where}: bad index {text!r}") from None
    if value not in allowed:
        raise RecordError(f"{where}: index {value} out of range")
    return value


def _fields(fields, keywords, where):
    # each keyword in order, followed by its count of values
    values = {}
    position = 0
    for keyword, count in keywords:
        if position >= len(fields) or fields[position] != keyword:
            raise RecordError(f"{where}: expected {keyword!r}")
        chunk = fields[position + 1:position + 1 + count]
        if len(chunk) != count:
            raise RecordError(f"{where}: {keyword} needs {count} value(s)")
        values[keyword] = [_number(text, where) for text in chunk]
        position += 1 + count
    if position != len(fields):
        raise RecordError(f"{where}: {len(fields) - position} field(s) left over")
    return values


def parse_log(lines, name=LOG):
    states, switches, cells, ac = {}, {}, {}, {}
    state = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0] != "midop":
            continue
        where = f"{name}:{number}"
        if len(fields) < 3:
            raise RecordError(f"{where}: short record {line!r}")
        kind, index, rest = fields[1], fields[2], fields[3:]

        if kind == "state":
            state = _index(index, where, STATES)
            if state in states:
                raise RecordError(f"{where}: state {state} repeated")
            values = _fields(rest, [("mid", 1), ("out", 1), ("outb", 1)], where)
            states[state] = {key: value[0] for key, value in values.items()}
        elif kind == "switch":
            selected = _index(index, where, CELLS)
            if selected != state or selected in switches:
                raise RecordError(f"{where}: switch {selected} outside its own state")
            values = _fields(rest, [("vds", 1), ("vdsat", 1)], where)
            switches[selected] = {key: value[0] for key, value in values.items()}
        elif kind == "cell":
            cell = _index(index, where, CELLS)
            if state is None or (state, cell) in cells:
                raise RecordError(f"{where}: cell {cell} outside a state or repeated")
            if len(rest) == 4:
                values = _fields(rest, [("x", 1), ("s", 1)], where)
            else:
                values = _fields(rest, [("x", 1), ("s", 1), ("cascode", 2), ("source", 2)], where)
            cells[(state, cell)] = values
        elif kind == "ac":
            cell = _index(index, where, CELLS)
            if len(rest) < 2:
                raise RecordError(f"{where}: short record {line!r}")
            column = rest[0]
            if column not in ("frequency", "real", "imag"):
                raise RecordError(f"{where}: unknown ac column {column!r}")
            record = ac.setdefault(cell, {})
            if column in record:
                raise RecordError(f"{where}: ac {column} of cell {cell} repeated")
            record[column] = [_number(text, where) for text in rest[1:]]
        else:
            raise RecordError(f"{where}: unknown record {kind!r}")

    missing = [state for state in STATES if state not in states]
    if missing:
        raise RecordError(f"{name}: state(s) {missing} missing")
    missing = [cell for cell in CELLS if cell not in switches]
    if missing:
        raise RecordError(f"{name}: mid switch of cell(s) {missing} missing")
    missing = [key for key in ((state, cell) for state in STATES for cell in CELLS) if key not in cells]
    if missing:
        raise RecordError(f"{name}: {len(missing)} cell record(s) missing, first state {missing[0][0]} "
                          f"cell {missing[0][1]}")
    forms = {"cascode" in values for values in cells.values()}
    if len(forms) != 1:
        raise RecordError(f"{name}: cell records mix the schematic and the extracted forms")
    return {"states": states, "switches": switches, "cells": cells, "ac": ac,
            "schematic": forms.pop()}


def capacitance(record, cell):
    try:
        frequency, real, imag = (record[column] for column in ("frequency", "real", "imag"))
    except KeyError as error:
        raise RecordError(f"ac record of cell {cell} lacks {error.args[0]}") from None
    if not (len(frequency) == len(real) == len(imag) >= 3):
        raise RecordError(f"ac record of cell {cell}: columns of unequal or short length")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise RecordError(f"ac record of cell {cell}: frequencies not positive and increasing")
    if frequency[0] > FREQUENCY_SPAN[0] * 1.001 or frequency[-1] < FREQUENCY_SPAN[1] * 0.999:
        raise RecordError(f"ac record of cell {cell}: does not span {FREQUENCY_SPAN[0]:g} "
                          f"to {FREQUENCY_SPAN[1]:g} Hz")
    at = [i for i, value in enumerate(frequency) if abs(value / FREQUENCY - 1) < 1e-6]
    if not at:
        raise RecordError(f"ac record of cell {cell}: no point at {FREQUENCY:g} Hz")

    values = []
    for value, re, im in zip(frequency, real, imag):
        magnitude = re * re + im * im
        if magnitude == 0:
            raise RecordError(f"ac record of cell {cell}: zero voltage at {value:g} Hz")
        # unit current into x: the admittance is 1/v, its imaginary part omega c
        values.append(-im / magnitude / (2 * math.pi * value))
    nominal = values[at[0]]
    if not nominal > 0:
        raise MeasureError(f"x of cell {cell} is not capacitive at {FREQUENCY:g} Hz ({nominal:.4g} F)")
    inside = [c for f, c in zip(frequency, values) if FREQUENCY_SPAN[0] * 0.999 <= f <= FREQUENCY_SPAN[1] * 1.001]
    spread = max(abs(c / nominal - 1) for c in inside)
    if spread > FLATNESS:
        raise MeasureError(f"x capacitance of cell {cell} moves {spread:.1%} from "
                           f"{FREQUENCY_SPAN[0] / 1e6:g} to {FREQUENCY_SPAN[1] / 1e6:g} MHz")
    return nominal, spread


def evaluate(record):
    states, switches, cells = record["states"], record["switches"], record["cells"]
    rows = []
    for cell in CELLS:
        mid = states[cell]["mid"]
        x_mid = cells[(cell, cell)]["x"][0]
        vds = mid - x_mid
        if abs(switches[cell]["vds"] - vds) > VDS_TOLERANCE:
            raise MeasureError(f"mid switch of cell {cell}: vds {switches[cell]['vds']:.4f} V against "
                               f"mid - x = {vds:.4f} V")
        vdsat = switches[cell]["vdsat"]
        rows.append({
            "cell": cell, "mid": mid,
            "x_out": cells[(cell + 1, cell)]["x"][0], "x_mid": x_mid,
            "x_outb": cells[(cell - 1, cell)]["x"][0],
            "vdsat": vdsat, "margin": vds - vdsat,
        })

    figures = {
        "mid_margin_mv": min(row["margin"] for row in rows) * 1e3,
        "x_min_v": min(values["x"][0] for values in cells.values()),
    }

    if record["schematic"]:
        if record["ac"]:
            raise RecordError("ac records in a schematic-array run, whose x capacitance lacks the wiring")
        for row in rows:
            for part in ("cascode", "source"):
                row[part] = min(cells[(state, row["cell"])][part][0] - cells[(state, row["cell"])][part][1]
                                for state in STATES)
        figures["cascode_margin_mv"] = min(row["cascode"] for row in rows) * 1e3
        figures["source_margin_mv"] = min(row["source"] for row in rows) * 1e3
    else:
        missing = [cell for cell in CELLS if cell not in record["ac"]]
        if missing:
            raise RecordError(f"ac record(s) of cell(s) {missing} missing")
        spreads = []
        for row in rows:
            row["cap"], spread = capacitance(record["ac"][row["cell"]], row["cell"])
            spreads.append(spread)
            steps = (abs(row["x_out"] - row["x_mid"]), abs(row["x_mid"] - row["x_outb"]))
            row["charge"] = row["cap"] * max(steps)
        figures["x_charge_fc"] = max(row["charge"] for row in rows) * 1e15
        figures["x_cap_spread_pct"] = max(spreads) * 100
    return rows, figures


def table(rows, schematic):
    head = ["cell", "mid_v", "x_out_v", "x_mid_v", "x_outb_v", "vdsat_mv", "margin_mv"]
    head += ["cascode_mv", "source_mv"] if schematic else ["cx_ff", "charge_fc"]
    lines = ["  ".join(f"{name:>10}" for name in head)]
    for row in rows:
        values = [f"{row['cell']:>10d}"]
        values += [f"{row[key]:10.4f}" for key in ("mid", "x_out", "x_mid", "x_outb")]
        values += [f"{row[key] * 1e3:10.1f}" for key in ("vdsat", "margin")]
        if schematic:
            values += [f"{row[key] * 1e3:10.1f}" for key in ("cascode", "source")]
        else:
            values += [f"{row['cap'] * 1e15:10.1f}", f"{row['charge'] * 1e15:10.2f}"]
        lines.append("  ".join(values))
    return "\n".join(lines) + "\n"


def figures(folder):
    path = Path(folder) / LOG
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None
    record = parse_log(lines, str(path))

    expected = os.environ.get("SIGNOFF_SCHEMATIC_ARRAY")
    if expected is not None and (float(expected) > 0.5) != record["schematic"]:
        raise RecordError(f"{path}: schematic_array = {expected} but the records are of the other array")

    rows, results = evaluate(record)
    text = table(rows, record["schematic"])
    text += "".join(f"{name} = {value:.6g}\n" for name, value in results.items())
    (Path(folder) / TABLE).write_text(text)
    return results


def read_figures(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        name, separator, text = line.partition(" = ")
        if separator:
            values[name.strip()] = _number(text, path)
    return values


def summary(root, corners):
    # every corner's extracted and schematic-array runs, judged against the mid path's budget
    status = 0
    lines = ["corner            " + "  ".join(f"{name:>17}" for name in SUMMARY_FIGURES)]
    for corner in corners:
        values = {}
        for view in ("extracted", "schematic"):
            found = sorted(Path(root, corner, view).glob(f"spec/midop/*/{TABLE}"))
            if len(found) != 1:
                print(f"midop: {corner} {view}: {len(found)} tables found", file=sys.stderr)
                status = 1
                continue
            figures_read = read_figures(found[0])
            wanted = ("mid_margin_mv", "x_charge_fc", "x_min_v") if view == "extracted" \
                else ("cascode_margin_mv", "source_margin_mv")
            for name in wanted:
                if name in figures_read:
                    values[name] = figures_read[name]
        cells = []
        for name in SUMMARY_FIGURES:
            if name not in values:
                cells.append(f"{'missing':>17}")
                status = 1
                continue
            value = values[name]
            unmet = (name.endswith("margin_mv") and value < MARGIN_MIN_MV) or \
                (name == "x_charge_fc" and value > CHARGE_MAX_FC)
            if unmet:
                status = 1
            cells.append(f"{value:>13.3g}{' (!)' if unmet else '    '}")
        lines.append(f"{corner:<18}" + "  ".join(cells))
    print("\n".join(lines))
    if status:
        print(f"midop: a run failed or a figure misses its budget (margins >= {MARGIN_MIN_MV:g} mV, "
              f"charge <= {CHARGE_MAX_FC:g} fC), marked (!)", file=sys.stderr)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description="midop bench figures")
    parser.add_argument("--summary", metavar="FOLDER",
                        help="print the figures of the runs under FOLDER/CORNER/{extracted,schematic}")
    parser.add_argument("corners", nargs="*")
    options = parser.parse_args(argv)

    try:
        if options.summary:
            if not options.corners:
                raise ValueError("--summary needs the corners")
            return summary(options.summary, options.corners)
        results = figures(run_folder())
    except (ValueError, OSError) as error:
        print(f"midop_post: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
