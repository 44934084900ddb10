import sys
from pathlib import Path

# run as a script from the project root, so the package sits one level up
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.environment import run_folder  # noqa: E402
from model import calibration  # noqa: E402
from model import decks  # noqa: E402
from model.decks import environment_file, with_blocks  # noqa: E402

ARRAY_DECK = ROOT / "benches" / "calibration.sp"
COMPARATOR_DECK = ROOT / "benches" / "cmp.sp"


def simulate(folder):
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    (folder / "array.sp").write_text(with_blocks(ARRAY_DECK, header, netlist))
    (folder / "comparator.sp").write_text(with_blocks(COMPARATOR_DECK, header, netlist))

    # one ngspice process: the array and replica operating points, then the cmp testbench
    return decks.run(folder, "calibration", ["array.sp", "comparator.sp"])


def main():
    try:
        folder = Path(run_folder())
    except ValueError as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1

    try:
        cells, branches, trip = calibration.parse_log(simulate(folder))
        values = calibration.figures(cells, branches, trip)
    except (ValueError, OSError) as error:
        # the reason stays beside the run, for the sweep's summary
        (folder / "calibration.failed").write_text(f"{error}\n")
        print(f"calibration: {error}", file=sys.stderr)
        return 1

    text = calibration.format_figures(values)
    (folder / "calibration.txt").write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
