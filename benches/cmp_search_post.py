import sys
from pathlib import Path

# run as a script from the project root, so the package sits one level up
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches.environment import run_folder, supply  # noqa: E402
from benches.records import RecordError, read_table  # noqa: E402

RECORD = "cmp_search.txt"
# comparison k strobes at the falling edge at 22 + 40k ns, and the logic reads cmp 10 ns later
FIRST_STROBE = 22e-9
COMPARISON = 40e-9
READ_WINDOW = 9.5e-9


def figures(folder, vdd):
    table = read_table(Path(folder) / RECORD, ["time", "ckc", "cmp"])
    time = table["time"]
    count = int((time[-1] - FIRST_STROBE - READ_WINDOW) // COMPARISON) + 1
    if count < 1:
        raise RecordError(f"{RECORD} ends at {time[-1] * 1e9:.4g} ns, before the first strobe is read")
    strobes = [FIRST_STROBE + k * COMPARISON for k in range(count)]
    settle = measure.decision_settle_ns(time, table["ckc"], table["cmp"], vdd / 2, strobes, READ_WINDOW)
    return {"cmp_settle_ns": settle}


def main():
    try:
        results = figures(run_folder(), supply())
    except (ValueError, OSError) as error:
        print(f"cmp_search_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
