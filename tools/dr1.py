import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches.records import read_table  # noqa: E402

CONFIG = "signoff/dalsine.toml"
RUNS = Path("build/signoff/dalsine.sim.step/spec/step")
KEEP = Path("build/dr1")
DELAYS = ("0", "1.5e-9")
UP_EDGE = 407.05e-9
DOWN_EDGE = 447.05e-9
VDD = 1.8

# gate crossings compared: cell 7 to OUT and away from OUTB, divider unit 0 to OUT, at each step
EDGES = [
    ("gout", UP_EDGE, True), ("goutb", UP_EDGE, False), ("gunit", UP_EDGE, True),
    ("gout", DOWN_EDGE, False), ("goutb", DOWN_EDGE, True), ("gunit", DOWN_EDGE, False),
]


def run(delay):
    command = ["signoff", "sim", CONFIG, "step", "--corner", "tt", "--at", f"logic_delay={delay}"]
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise SystemExit(f"dr1: step at logic_delay={delay} failed")
    # signoff names the run folder after the corner and the --at values
    made = sorted(RUNS.glob("tt_logic_delay_*"), key=lambda path: path.stat().st_mtime)
    if not made:
        raise SystemExit(f"dr1: no run folder under {RUNS}")
    folder = KEEP / delay
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(made[-1], folder)
    return folder


def main():
    folders = [run(delay) for delay in DELAYS]
    tables = [read_table(folder / "step_gates.txt", ["time", "gout", "goutb", "gunit"]) for folder in folders]
    shift = measure.crossing_shift_ps(tables[0], tables[1], VDD / 2, EDGES)
    print(f"dr1 gate_shift_ps = {shift:.3g}")
    return 0 if shift <= 10 else 1


if __name__ == "__main__":
    sys.exit(main())
