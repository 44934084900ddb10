import argparse
import sys
from pathlib import Path

# run as a script from the project root, so the package sits one level up
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches.environment import run_folder, supply  # noqa: E402
from benches.records import read_table  # noqa: E402

COLUMNS = ["time", "clk", "outp", "outn"]
EDGE_TOLERANCE = 0.5e-9
# far-end full-scale step is about 200 mV, so a tenth of it means the outputs never switched
MIN_STEP = 0.02


def figures(folder, up, down, window, vdd, mid=None):
    columns = COLUMNS + ["mid"] if mid else COLUMNS
    table = read_table(Path(folder) / "step.txt", columns)
    time = table["time"]

    # the given times are snapped to the measured 50% crossing of CLK at the pin
    def edge(guess):
        return measure.nearest_falling_edge(time, table["clk"], vdd / 2, guess, EDGE_TOLERANCE)

    # outn - outp rises with the code
    output = table["outn"] - table["outp"]
    results = measure.step_settle_ns(time, output, edge(up), edge(down), window, MIN_STEP)
    if not mid:
        return results

    mid_up, mid_down, mid_window = mid
    mid_up_edge = edge(mid_up)
    settle = measure.step_settle_ns(time, output, mid_up_edge, edge(mid_down), mid_window, MIN_STEP)
    results["settle_mid_ns"] = settle["settle_ns"]
    results["settle_mid_up_ns"] = settle["settle_up_ns"]
    results["settle_mid_down_ns"] = settle["settle_down_ns"]

    # mid's move over the up step, between the averages that settling starts and ends with
    span = measure.LEVEL_SPAN
    end = mid_up_edge + mid_window
    before = measure.window_mean(time, table["mid"], mid_up_edge - span, mid_up_edge)
    after = measure.window_mean(time, table["mid"], end - span, end)
    results["mid_swing_mv"] = abs(after - before) * 1e3
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="step bench figures")
    parser.add_argument("--up", type=float, required=True,
                        help="CLK falling edge in seconds that launches code 0 to 255")
    parser.add_argument("--down", type=float, required=True,
                        help="CLK falling edge in seconds that launches code 255 to 0")
    parser.add_argument("--window", type=float, required=True,
                        help="seconds from each edge to the end of its settling window")
    parser.add_argument("--mid-up", type=float,
                        help="CLK falling edge in seconds that launches the step moving mid most")
    parser.add_argument("--mid-down", type=float,
                        help="CLK falling edge in seconds that launches its return")
    parser.add_argument("--mid-window", type=float,
                        help="seconds from each of those edges to the end of its settling window")
    parser.add_argument("--vdd", help="supply in volts (default: $SIGNOFF_VDD)")
    options = parser.parse_args(argv)

    mid = (options.mid_up, options.mid_down, options.mid_window)
    given = [value is not None for value in mid]
    if any(given) and not all(given):
        parser.error("--mid-up, --mid-down and --mid-window go together")

    try:
        folder = run_folder()
        results = figures(folder, options.up, options.down, options.window, supply(options.vdd),
                          mid if all(given) else None)
    except (ValueError, OSError) as error:
        print(f"step_post: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
