import sys
from pathlib import Path

# run as a script from the project root, so the package sits one level up
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, calibration, decks, errors  # noqa: E402
from model.environment import run_folder  # noqa: E402

DECKS = {
    "model_cal.sp": ROOT / "benches" / "model_cal.sp",
    "model_comparator.sp": ROOT / "benches" / "cmp.sp",
    "model_path.sp": ROOT / "benches" / "model_path.sp",
}


# the model's comparator run bisects six times instead of the cmp bench's eight: 25 nA steps over
# its 1.6 ua window, a sixteenth of the smallest trim step
BISECTIONS = ("while step < 8", "while step < 6")


def comparator_deck(text):
    if text.count(BISECTIONS[0]) != 1:
        raise ValueError(f"cmp testbench has no single line {BISECTIONS[0]!r} to shorten")
    return text.replace(*BISECTIONS)


def simulate(folder):
    header = decks.environment_file("SIGNOFF_HEADER")
    netlist = decks.environment_file("SIGNOFF_NETLIST")
    core = (ROOT / "spice" / "dalsine_core.spice").read_text()
    (folder / "model_steering.inc").write_text(blocks.steering_lines(core))
    for name, deck in DECKS.items():
        text = decks.with_blocks(deck, header, netlist)
        if name == "model_comparator.sp":
            text = comparator_deck(text)
        (folder / name).write_text(text)
    return decks.run(folder, "model", list(DECKS))


def main():
    try:
        folder = Path(run_folder())
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    try:
        log = simulate(folder)
        values, _, _ = errors.figures(errors.read_blocks(folder, log))
    except (ValueError, OSError) as error:
        (folder / "model.failed").write_text(f"{error}\n")
        print(f"model: {error}", file=sys.stderr)
        return 1

    text = calibration.format_figures(values)
    (folder / "model.txt").write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
