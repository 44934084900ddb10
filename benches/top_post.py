import argparse
import sys
from pathlib import Path

# run as a script from the project root, so the package sits one level up
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches.environment import run_folder, supply  # noqa: E402
from benches.records import read_table  # noqa: E402
from model import sfdr, tone  # noqa: E402

COLUMNS = ["time", "clk_cal", "rst_n", "ready", "outp", "outn", "ivdd"]
TRIM_COLUMNS = ["time", "cal_err"] + [f"trim_{bit}" for bit in range(64)]
RESET_READ = 55e-9
CODE_CENTRE = 8


def figures(folder, start, vdd):
    table = read_table(Path(folder) / "top.txt", COLUMNS)
    time = table["time"]
    stop = start + tone.ANALYSIS_LENGTH

    # outn - outp follows I_OUT - I_OUTB, since each output pulls its load below VDD
    output = table["outn"] - table["outp"]
    record = sfdr.resample_window(time, output, start)

    results = {
        "ready_cycles": measure.ready_cycles(time, table["clk_cal"], table["rst_n"], table["ready"], vdd),
        "sfdr_db": sfdr.sfdr_db(record),
        "sfdr_settled_db": sfdr.sfdr_db(sfdr.settled_record(record)),
        "power_mw": measure.power_mw(time, table["ivdd"], vdd, start, stop),
    }
    results.update(calibration(folder, vdd))
    return results


def calibration(folder, vdd):
    table = read_table(Path(folder) / "top_trims.txt", TRIM_COLUMNS)
    time = table["time"]
    trims = [table[f"trim_{bit}"] for bit in range(64)]

    # a corrupted interface shows first as a trim off code 8 while RST_N is low
    reset = measure.trim_codes(time, trims, vdd, RESET_READ)
    final = measure.trim_codes(time, trims, vdd, time[-1])

    results = {"reset_codes_off": sum(code != CODE_CENTRE for code in reset),
               "cal_err": measure.logic_level(time, table["cal_err"], vdd, time[-1])}
    results.update({f"code_{cell}": code for cell, code in enumerate(final)})
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="top bench figures")
    parser.add_argument("--start", type=float, default=tone.ANALYSIS_START,
                        help="start of the analysed window in seconds")
    parser.add_argument("--vdd", help="supply in volts (default: $SIGNOFF_VDD)")
    options = parser.parse_args(argv)

    try:
        folder = run_folder()
        results = figures(folder, options.start, supply(options.vdd))
    except (ValueError, OSError) as error:
        print(f"top_post: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
