import os
import subprocess
from pathlib import Path

from model import calibration

ROOT = Path(__file__).resolve().parent.parent
BENCH_INCLUDE = ".include $ROOT/benches/"
# a file that the command writes into its own run folder
LOCAL_INCLUDE = ".include model_"


def environment_file(name):
    path = os.environ.get(name)
    if not path:
        raise ValueError(f"{name} is not set")
    if not Path(path).is_file():
        raise ValueError(f"{name} names no file: {path}")
    return Path(path)


def with_blocks(deck, header, netlist):
    # the corner's header and the blocks take the place of the deck's own models, blocks and supply;
    # the benches' own helpers stay, with the project root written out
    title, *lines = Path(deck).read_text().splitlines()
    kept = []
    for line in lines:
        if line.startswith(BENCH_INCLUDE):
            kept.append(line.replace("$ROOT", str(ROOT), 1))
        elif line.startswith(LOCAL_INCLUDE):
            kept.append(line)
        elif not line.lower().startswith((".lib", ".include", ".param vdd=")):
            kept.append(line)
    return "\n".join([title, f".include {header}", f".include {netlist}", *kept]) + "\n"


def run(folder, name, decks):
    """Source the decks in one ngspice process; the log and the simulator's notes stay apart."""
    driver = Path(folder) / f"{name}.sp"
    driver.write_text(f"{name}: block decks in one process\n"
                      ".control\n"
                      "set num_threads=1\n"
                      "set numdgt=10\n"
                      + "".join(f"source {deck}\n" for deck in decks)
                      + ".endc\n.end\n")
    log = Path(folder) / f"{name}.log"
    messages = Path(folder) / f"{name}.messages"
    # the two streams go to separate files, since ngspice's notes on stderr can split a printed line
    with open(log, "w") as output, open(messages, "w") as notes:
        status = subprocess.run(["ngspice", "-b", driver.name], cwd=folder,
                                stdout=output, stderr=notes).returncode
    if status != 0:
        raise ValueError(f"ngspice exited with status {status}, see {log} and {messages}")
    calibration.check_messages(messages.read_text())
    text = log.read_text()
    calibration.check_messages(text)
    return text
