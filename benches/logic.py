import re
import shutil
import subprocess
import sys
from pathlib import Path

# run as a script from the project root, so the package sits one level up
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.environment import run_folder  # noqa: E402

RTL = [ROOT / "rtl" / name for name in
       ("dalsine_logic.sv", "dalsine_search.sv", "dalsine_decode.sv", "dalsine_sync.sv")]
TESTBENCHES = ROOT / "tests" / "logic"

# testbench, its top module, the figure it counts and the prefix of the line for each counted item
RUNS = (
    ("bench", "dalsine_logic_tb", "failures", "fail:"),
    ("reset", "dalsine_logic_reset_tb", "reset_unknowns", "unknown:"),
)

SUMMARY = re.compile(r"^(\w+) = (.*)$")


class LogicBenchError(ValueError):
    pass


# every line is a summary or an item line, and the item lines must number the figure,
# so that a cut or garbled log cannot read as a pass
def parse_summary(text, figure, prefix):
    values = {}
    items = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith(prefix):
            items += 1
            continue
        match = SUMMARY.match(line.strip())
        if not match or match.group(1) not in (figure, "checks"):
            raise LogicBenchError(f"line {number} not understood: {line!r}")
        name, value = match.groups()
        if name in values:
            raise LogicBenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise LogicBenchError(f"{name} is not a count: {value!r}")
        values[name] = int(value)

    for name in (figure, "checks"):
        if name not in values:
            raise LogicBenchError(f"no summary line for {name}")
    if values["checks"] == 0:
        raise LogicBenchError("the testbench made no checks")
    if items != values[figure]:
        raise LogicBenchError(f"{figure} = {values[figure]} with {items} lines starting {prefix!r}")
    return values[figure], values["checks"]


def run(command, log, folder):
    # notes on stderr go to their own file, so that they cannot split a summary line
    with open(log, "w") as output, open(log.with_suffix(".messages"), "w") as messages:
        status = subprocess.run(command, cwd=folder, stdout=output, stderr=messages).returncode
    if status != 0:
        raise LogicBenchError(f"{command[0]} exited with status {status}, see {log} and "
                              f"{log.with_suffix('.messages')}")


def simulate(folder, name, top):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicBenchError(f"{tool} is not on the PATH")
    for source in RTL + [TESTBENCHES / f"{top}.sv"]:
        if not source.is_file():
            raise LogicBenchError(f"{source} is missing")

    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top,
         str(TESTBENCHES / f"{top}.sv"), *map(str, RTL)], folder / f"{name}_compile.log", folder)
    log = folder / f"{name}.log"
    run(["vvp", "-n", str(image)], log, folder)
    return log.read_text()


def main():
    try:
        folder = Path(run_folder()).resolve()
    except ValueError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    figures = []
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for name, top, figure, prefix in RUNS:
            value, checks = parse_summary(simulate(folder, name, top), figure, prefix)
            figures.append((figure, value))
            print(f"logic: {top} made {checks} checks", file=sys.stderr)
    except (LogicBenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
