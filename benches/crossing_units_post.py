import argparse
import sys
from pathlib import Path

# run as a script from the project root, so the package sits one level up
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import crossing  # noqa: E402
from benches.environment import run_folder, supply  # noqa: E402
from benches.records import read_table  # noqa: E402

KINDS = crossing.UNIT_KINDS + crossing.CELL_KINDS
NAMES = tuple(f"overlap_{kind}_ps" for kind in KINDS) + tuple(f"dip_{kind}_pct" for kind in KINDS) + (
    "overlap_worst_ps", "dip_worst_pct")


def figures(folder, vdd):
    names = crossing.switch_names()
    table = read_table(Path(folder) / "crossing_units.txt", ["time", "clk"] + names)
    currents = {name: table[name] for name in names}
    return crossing.unit_figures(table["time"], table["clk"], currents, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description="crossing bench figures from the switches' drain currents")
    parser.add_argument("--vdd", help="supply in volts (default: $SIGNOFF_VDD)")
    options = parser.parse_args(argv)

    try:
        folder = run_folder()
        results = figures(folder, supply(options.vdd))
    except (ValueError, OSError) as error:
        print(f"crossing_units_post: {error}", file=sys.stderr)
        return 1

    for name in NAMES:
        print(f"{name} = {results[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
