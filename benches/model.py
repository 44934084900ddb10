import argparse
import os
import sys
from pathlib import Path

# run as a script from the project root, so the package sits one level up
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.environment import run_folder  # noqa: E402
from model import blocks, calibration, decks, errors  # noqa: E402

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


FULL_SCALE = (".param fs_code=160", ".param fs_code={}")
CAL_RECORD = ("model_cal.txt", "model_cal_fs.txt")


def at_full_scale(text, code):
    if text.count(FULL_SCALE[0]) != 1:
        raise ValueError(f"deck has no single line {FULL_SCALE[0]!r} to set the full scale")
    return text.replace(FULL_SCALE[0], FULL_SCALE[1].format(code))


def simulate(folder, full_scale=160):
    header = decks.environment_file("SIGNOFF_HEADER")
    netlist = decks.environment_file("SIGNOFF_NETLIST")
    core = (ROOT / "spice" / "dalsine_core.spice").read_text()
    (folder / "model_steering.inc").write_text(blocks.steering_lines(core, netlist.read_text()))
    for name, deck in DECKS.items():
        text = decks.with_blocks(deck, header, netlist)
        if name == "model_comparator.sp":
            text = comparator_deck(text)
        if name == "model_path.sp":
            text = at_full_scale(text, full_scale)
        (folder / name).write_text(text)
    names = list(DECKS)

    # the search always runs at fs 160, which the logic forces; the cells play at the pins' fs
    if full_scale != 160:
        text = at_full_scale((folder / "model_cal.sp").read_text(), full_scale)
        if text.count(CAL_RECORD[0]) != 1:
            raise ValueError(f"cal deck writes no single {CAL_RECORD[0]}")
        (folder / "model_cal_fs.sp").write_text(text.replace(*CAL_RECORD))
        names.insert(1, "model_cal_fs.sp")
    return decks.run(folder, "model", names)


def main(argv=None):
    parser = argparse.ArgumentParser(description="error model")
    parser.add_argument("--fs", type=float, default=float(os.environ.get("SIGNOFF_FS", "160")),
                        help="full-scale code at the pins (default $SIGNOFF_FS, else 160)")
    options = parser.parse_args(argv)
    if options.fs != int(options.fs) or not 1 <= options.fs <= 255:
        print(f"model: fs code {options.fs} is not a whole number from 1 to 255", file=sys.stderr)
        return 1
    options.fs = int(options.fs)

    try:
        folder = Path(run_folder())
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    try:
        log = simulate(folder, options.fs)
        values, trimmed, untrimmed = errors.figures(errors.read_blocks(folder, log, options.fs))
    except (ValueError, OSError) as error:
        (folder / "model.failed").write_text(f"{error}\n")
        print(f"model: {error}", file=sys.stderr)
        return 1

    # each step's error before and after the search, for the datasheet's plot
    rows = ["cell untrimmed_pct trimmed_pct"]
    rows += [f"{cell} {100 * before:.6f} {100 * after:.6f}"
             for cell, (before, after) in enumerate(zip(untrimmed, trimmed))]
    (folder / "model_steps.txt").write_text("\n".join(rows) + "\n")

    text = calibration.format_figures(values)
    (folder / "model.txt").write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
