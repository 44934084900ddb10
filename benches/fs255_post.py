import argparse
import sys
from pathlib import Path

# run as a script from the project root, so the package sits one level up
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import amplitude  # noqa: E402
from benches.records import read_table  # noqa: E402
from model import sfdr, tone  # noqa: E402

COLUMNS = ["time", "outp", "outn"]


def figures(folder, start=tone.ANALYSIS_START):
    table = read_table(Path(folder) / "top.txt", COLUMNS)
    # outn - outp follows I_OUT - I_OUTB, as in the top bench's figures
    record = sfdr.resample_window(table["time"], table["outn"] - table["outp"], start)
    return amplitude.first_last(record)


def main(argv=None):
    parser = argparse.ArgumentParser(description="first against last analysed cycle of the top bench's tone")
    parser.add_argument("folder", help="run folder of the top bench, holding top.txt")
    parser.add_argument("--start", type=float, default=tone.ANALYSIS_START,
                        help="start of the analysed window in seconds")
    options = parser.parse_args(argv)

    try:
        results = figures(options.folder, options.start)
    except (ValueError, OSError) as error:
        print(f"fs255_post: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    if not amplitude.within_limit(results["first_last_pct"]):
        print(f"fs255_post: first cycle off the last by more than {amplitude.LIMIT_PCT}%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
