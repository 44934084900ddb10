import sys
from pathlib import Path

# run as a script from the project root, so the package sits one level up
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from benches import measure  # noqa: E402
from benches.environment import run_folder  # noqa: E402
from benches.records import RecordError, read_table  # noqa: E402
from model import transfer  # noqa: E402

COLUMNS = ["code", "iout", "ioutb"]


def figures(folder):
    table = read_table(Path(folder) / "substep.txt", COLUMNS)
    codes = table["code"]
    if codes.shape != (transfer.CODES,) or np.max(np.abs(codes - np.arange(transfer.CODES))) > 1e-3:
        raise RecordError(f"codes must run 0 to {transfer.CODES - 1} in order, one row each")

    error, code = measure.error_lsb(table["iout"], table["ioutb"])
    return {"error_lsb": error, "error_code": code}


def main():
    if len(sys.argv) > 1:
        print("substep_post: takes no arguments", file=sys.stderr)
        return 1

    try:
        folder = run_folder()
        results = figures(folder)
    except (ValueError, OSError) as error:
        print(f"substep_post: {error}", file=sys.stderr)
        return 1

    print(f"error_lsb = {results['error_lsb']:.6g}")
    print(f"error_code = {results['error_code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
