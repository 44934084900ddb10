import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches.records import read_table  # noqa: E402
from model import sfdr, tone, transfer  # noqa: E402


def main(argv):
    if len(argv) != 4:
        print("usage: plot_top.py TOP_TXT TITLE OUT_PNG", file=sys.stderr)
        return 1
    table = read_table(argv[1], ["time", "outp", "outn"])
    record = sfdr.resample_window(table["time"], table["outn"] - table["outp"], tone.ANALYSIS_START)
    magnitude = sfdr.spectrum(record)
    level = 20 * np.log10(np.maximum(magnitude, 1e-30) / magnitude[sfdr.CARRIER_BIN])
    ideal = sfdr.zero_order_hold(transfer.differential(tone.analysed_words()))
    ideal_level = 20 * np.log10(np.maximum(sfdr.spectrum(ideal), 1e-30) / sfdr.spectrum(ideal)[sfdr.CARRIER_BIN])
    frequency = np.arange(magnitude.size) / (tone.ANALYSED_SAMPLES * tone.CLOCK_PERIOD) / 1e6
    shown = slice(1, sfdr.LAST_BIN + 1)

    figure, (wave, spectrum) = plt.subplots(2, 1, figsize=(7, 6))
    time = np.arange(record.size) * tone.CLOCK_PERIOD / sfdr.POINTS_PER_SAMPLE * 1e9
    wave.plot(time, record * 1e3, linewidth=0.8)
    wave.set_xlabel("time in the analysed window (ns)")
    wave.set_ylabel("far-end differential (mV)")
    wave.grid(alpha=0.3)

    spectrum.plot(frequency[shown], ideal_level[shown], "o", markersize=3, color="0.6", label="ideal transfer")
    spectrum.plot(frequency[shown], level[shown], ".-", linewidth=0.8, markersize=4,
                  label=f"transistors, SFDR {sfdr.sfdr_db(record):.1f} dB")
    spectrum.set_xlabel("frequency (MHz)")
    spectrum.set_ylabel("level (dBc)")
    spectrum.set_ylim(-100, 5)
    spectrum.grid(alpha=0.3)
    spectrum.legend(loc="upper right")

    figure.suptitle(argv[2])
    figure.tight_layout()
    figure.savefig(argv[3], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
