import argparse
import sys
from pathlib import Path

# run as a script from the project root, so the package sits one level up
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import crossing  # noqa: E402
from benches.environment import run_folder, supply  # noqa: E402
from benches.records import read_table  # noqa: E402

COLUMNS = ["time", "clk", "outp", "outn"]
NAMES = ("residual_mvns", "residual_worst_mvns", "delay_rise_ns", "delay_fall_ns", "delay_skew_ps",
         "constant_mvns", "split_delays_mvns", "split_units_mid_mvns", "split_cells_mvns")


def figures(folder, vdd):
    table = read_table(Path(folder) / "crossing.txt", COLUMNS)

    # outn - outp rises with the code
    output = table["outn"] - table["outp"]
    results, _, _, _ = crossing.figures(table["time"], table["clk"], output, vdd)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="crossing bench figures")
    parser.add_argument("--vdd", help="supply in volts (default: $SIGNOFF_VDD)")
    options = parser.parse_args(argv)

    try:
        folder = run_folder()
        results = figures(folder, supply(options.vdd))
    except (ValueError, OSError) as error:
        print(f"crossing_post: {error}", file=sys.stderr)
        return 1

    for name in NAMES:
        print(f"{name} = {results[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
