import argparse
import sys
from pathlib import Path

# run as a script from the project root, so the package sits one level up
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402
from model.environment import run_folder, supply  # noqa: E402
from model.records import read_table  # noqa: E402

COLUMNS = ["time", "clk", "outp", "outn"]
EDGE_TOLERANCE = 0.5e-9
# far-end full-scale step is about 200 mV, so a tenth of it means the outputs never switched
MIN_STEP = 0.02


def figures(folder, up, down, window, vdd):
    table = read_table(Path(folder) / "step.txt", COLUMNS)
    time = table["time"]

    # the given times are snapped to the measured 50% crossing of CLK at the pin
    up_edge = measure.nearest_falling_edge(time, table["clk"], vdd / 2, up, EDGE_TOLERANCE)
    down_edge = measure.nearest_falling_edge(time, table["clk"], vdd / 2, down, EDGE_TOLERANCE)

    # outn - outp rises with the code
    output = table["outn"] - table["outp"]
    return measure.step_settle_ns(time, output, up_edge, down_edge, window, MIN_STEP)


def main(argv=None):
    parser = argparse.ArgumentParser(description="step bench figures")
    parser.add_argument("--up", type=float, required=True,
                        help="CLK falling edge in seconds that launches code 0 to 255")
    parser.add_argument("--down", type=float, required=True,
                        help="CLK falling edge in seconds that launches code 255 to 0")
    parser.add_argument("--window", type=float, required=True,
                        help="seconds from each edge to the end of its settling window")
    parser.add_argument("--vdd", help="supply in volts (default: $SIGNOFF_VDD)")
    options = parser.parse_args(argv)

    try:
        folder = run_folder()
        results = figures(folder, options.up, options.down, options.window, supply(options.vdd))
    except (ValueError, OSError) as error:
        print(f"step_post: {error}", file=sys.stderr)
        return 1

    for name in ("settle_ns", "settle_up_ns", "settle_down_ns"):
        print(f"{name} = {results[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
