import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import tracking  # noqa: E402
from benches.environment import run_folder  # noqa: E402
from benches.records import RecordError, read_table  # noqa: E402


def main():
    try:
        table = read_table(Path(run_folder()) / "track.txt", ["index", "current"])
        results = tracking.figures(table["current"])
    except (ValueError, OSError, RecordError) as error:
        print(f"track_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
