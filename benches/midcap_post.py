import argparse
import sys
from pathlib import Path

# run as a script from the project root, so the package sits one level up
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches.environment import run_folder, supply  # noqa: E402
from benches.records import MeasureError, RecordError, read_table  # noqa: E402

CELLS = (0, 7, 15)
COLUMNS = ["frequency", "vreal", "vimag", "vmid"]
FREQUENCY = 20e6
# the figure stands for the charge at low frequency only if it holds over the decade around it
FLATNESS = 0.05


def cell_figures(path, vdd):
    table = read_table(path, COLUMNS)
    try:
        return measure.held_node_capacitance(table, vdd, FREQUENCY, FLATNESS)
    except (RecordError, MeasureError) as error:
        raise type(error)(f"{path}: {error}") from None


def figures(folder, vdd):
    measured = {cell: cell_figures(Path(folder) / f"midcap_cell{cell}.txt", vdd) for cell in CELLS}

    results = {"mid_cap_ff": max(capacitance for capacitance, _, _ in measured.values()) * 1e15}
    for cell, (capacitance, _, _) in measured.items():
        results[f"mid_cap_cell{cell}_ff"] = capacitance * 1e15
    for cell, (_, _, level) in measured.items():
        results[f"mid_v_cell{cell}"] = level
    results["mid_cap_spread_pct"] = max(spread for _, spread, _ in measured.values()) * 100
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="midcap bench figures")
    parser.add_argument("--vdd", help="supply in volts (default: $SIGNOFF_VDD)")
    options = parser.parse_args(argv)

    try:
        results = figures(run_folder(), supply(options.vdd))
    except (ValueError, OSError) as error:
        print(f"midcap_post: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
