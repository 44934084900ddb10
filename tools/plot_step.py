import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benches.records import read_table  # noqa: E402

# the step bench's full-scale codes reach the switches at these clock edges (benches/step.sp)
UP = 347.05e-9
DOWN = 355.05e-9
SPAN = (-1e-9, 6e-9)


def main(argv):
    if len(argv) != 4:
        print("usage: plot_step.py STEP_TXT TITLE OUT_PNG", file=sys.stderr)
        return 1
    table = read_table(argv[1], ["time", "clk", "outp", "outn"])
    output = table["outn"] - table["outp"]

    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2), sharey=True)
    for panel, edge, name in ((axes[0], UP, "code 0 to 255"), (axes[1], DOWN, "code 255 to 0")):
        chosen = (table["time"] > edge + SPAN[0]) & (table["time"] < edge + SPAN[1])
        panel.plot((table["time"][chosen] - edge) * 1e9, output[chosen] * 1e3, linewidth=0.9)
        panel.set_xlabel("time after the CLK falling edge (ns)")
        panel.set_title(name, fontsize=9)
        panel.grid(alpha=0.3)
    axes[0].set_ylabel("far-end differential (mV)")
    figure.suptitle(argv[2], fontsize=10)
    figure.tight_layout()
    figure.savefig(argv[3], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
