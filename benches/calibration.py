import os
import subprocess
import sys
from pathlib import Path

# run as a script from the project root, so the package sits one level up
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import calibration  # noqa: E402
from model.environment import run_folder  # noqa: E402

ARRAY_DECK = ROOT / "benches" / "calibration.sp"
COMPARATOR_DECK = ROOT / "benches" / "cmp.sp"


def environment_file(name):
    path = os.environ.get(name)
    if not path:
        raise ValueError(f"{name} is not set")
    if not Path(path).is_file():
        raise ValueError(f"{name} names no file: {path}")
    return Path(path)


BENCH_INCLUDE = ".include $ROOT/benches/"


def with_blocks(deck, header, netlist):
    # the corner's header and the blocks take the place of the deck's own models, blocks and supply;
    # the benches' own helpers stay, with the project root written out
    title, *lines = deck.read_text().splitlines()
    kept = []
    for line in lines:
        if line.startswith(BENCH_INCLUDE):
            kept.append(line.replace("$ROOT", str(ROOT), 1))
        elif not line.lower().startswith((".lib", ".include", ".param vdd=")):
            kept.append(line)
    return "\n".join([title, f".include {header}", f".include {netlist}", *kept]) + "\n"


def write_decks(folder):
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    (folder / "array.sp").write_text(with_blocks(ARRAY_DECK, header, netlist))
    (folder / "comparator.sp").write_text(with_blocks(COMPARATOR_DECK, header, netlist))

    # one ngspice process: the array and replica operating points, then the cmp testbench
    driver = folder / "calibration.sp"
    driver.write_text("calibration: array, replica and comparator runs\n"
                      ".control\n"
                      "set num_threads=1\n"
                      "set numdgt=10\n"
                      "source array.sp\n"
                      "source comparator.sp\n"
                      ".endc\n"
                      ".end\n")
    return driver


def simulate(folder):
    # the two streams go to separate files, since ngspice's notes on stderr can split a printed line
    driver = write_decks(folder)
    log = folder / "calibration.log"
    messages = folder / "calibration.messages"
    with open(log, "w") as output, open(messages, "w") as notes:
        status = subprocess.run(["ngspice", "-b", driver.name], cwd=folder,
                                stdout=output, stderr=notes).returncode
    if status != 0:
        raise ValueError(f"ngspice exited with status {status}, see {log} and {messages}")
    calibration.check_messages(messages.read_text())
    return log.read_text()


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
