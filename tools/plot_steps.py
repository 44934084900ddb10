import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches.records import read_table  # noqa: E402


def main(argv):
    if len(argv) < 4:
        print("usage: plot_steps.py TITLE OUT_PNG RUN_FOLDER...", file=sys.stderr)
        return 1
    title, output, folders = argv[1], argv[2], argv[3:]
    tables = [read_table(Path(folder) / "model_steps.txt", ["cell", "untrimmed_pct", "trimmed_pct"])
              for folder in folders]

    figure, axes = plt.subplots(figsize=(7, 3.6))
    for index, table in enumerate(tables):
        jitter = (index - len(tables) / 2) * 0.012
        axes.plot(table["cell"] - 0.15 + jitter, table["untrimmed_pct"], ".", color="0.55", markersize=4,
                  label="every trim at code 8" if index == 0 else None)
        axes.plot(table["cell"] + 0.15 + jitter, table["trimmed_pct"], ".", color="C0", markersize=4,
                  label="after the search" if index == 0 else None)
    for limit in (-1.5, 1.5):
        axes.axhline(limit, color="C3", linewidth=0.8)
    axes.set_xticks(range(16))
    axes.set_xlabel("step (cell)")
    axes.set_ylabel("step error (%)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title(f"{title}, {len(tables)} mismatch runs", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
