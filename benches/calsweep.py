import argparse
import sys
from pathlib import Path

import numpy as np

from benches.records import MeasureError, RecordError, read_values

RESULT_FILE = "calibration.txt"
FAILURE_FILE = "calibration.failed"
BRANCHES = 8
FLAGS = ("steps_ok", "steps_ok_tight", "cal_err")
BRANCH_FIGURES = tuple(f"replica_b{branch}_ua" for branch in range(BRANCHES))
FIGURES = FLAGS + ("step_error_pct", "margin_steps") + BRANCH_FIGURES


def read_corner(folder, samples):
    folder = Path(folder)
    if not folder.is_dir():
        raise RecordError(f"{folder}: no such folder")
    results = sorted(folder.rglob(RESULT_FILE))
    failures = sorted(folder.rglob(FAILURE_FILE))
    both = {path.parent for path in results} & {path.parent for path in failures}
    if both:
        raise RecordError(f"{sorted(both)[0]}: holds a result and a failure")
    if len(results) + len(failures) != samples:
        raise RecordError(f"{folder}: {len(results)} results and {len(failures)} failed runs, "
                          f"expected {samples} runs")

    runs = [read_values(path, FIGURES) for path in results]
    reasons = []
    for path in failures:
        reason = path.read_text().strip()
        if not reason:
            raise RecordError(f"{path}: failed run gives no reason")
        reasons.append(f"{path.parent.name}: {reason}")
    return runs, reasons


def sigma_over_mean(values, axis=-1):
    return np.std(values, axis=axis, ddof=1) / np.mean(values, axis=axis)


def summarise(runs, failures=()):
    # a failed run counts against both step limits; the spreads need two finished runs
    total = len(runs) + len(failures)
    if total < 2:
        raise MeasureError(f"{total} runs, a sweep needs at least two")
    summary = {"runs": total, "failed": len(failures), "failures": list(failures),
               "steps_ok": 0, "steps_ok_tight": 0, "cal_err": 0,
               "step_error_pct": np.nan, "margin_steps": np.nan,
               "replica_sigma_pct": np.full(BRANCHES, np.nan),
               "replica_share_sigma_pct": np.full(BRANCHES, np.nan)}
    if not runs:
        return summary

    table = {name: np.array([run[name] for run in runs], dtype=float) for name in FIGURES}
    for flag in FLAGS:
        if not np.all(np.isin(table[flag], (0, 1))):
            raise RecordError(f"{flag} holds a value other than 0 or 1")
    branches = np.array([table[name] for name in BRANCH_FIGURES])
    if not np.all(branches > 0):
        raise RecordError("a replica branch current is not positive")

    summary.update({
        "steps_ok": int(table["steps_ok"].sum()),
        "steps_ok_tight": int(table["steps_ok_tight"].sum()),
        "step_error_pct": float(table["step_error_pct"].max()),
        "margin_steps": float(table["margin_steps"].min()),
        "cal_err": int(table["cal_err"].sum()),
    })
    if len(runs) >= 2:
        # the share of the eight leaves out what the bias block moves in every branch alike
        shares = branches / branches.sum(axis=0)
        summary["replica_sigma_pct"] = 100 * sigma_over_mean(branches)
        summary["replica_share_sigma_pct"] = 100 * sigma_over_mean(shares)
    return summary


def format_summary(summaries):
    columns = ["corner", "runs", "failed", "within 1.5%", "within 0.75%", "worst step (%)",
               "worst margin (steps)", "CAL_ERR runs"]
    rows = [columns]
    for corner, summary in summaries.items():
        runs = summary["runs"]
        rows.append([corner, str(runs), str(summary["failed"]), f"{summary['steps_ok']}/{runs}",
                     f"{summary['steps_ok_tight']}/{runs}", _number(summary["step_error_pct"]),
                     _number(summary["margin_steps"]), str(summary["cal_err"])])
    lines = [_aligned(rows), ""]

    branches = [f"b{branch}" for branch in range(BRANCHES)]
    for key, title in (("replica_sigma_pct", "replica branch sigma/mean (%), bias block included"),
                       ("replica_share_sigma_pct", "replica branch share of the eight, sigma/mean (%)")):
        rows = [["corner", *branches]]
        rows += [[corner, *(_number(value) for value in summary[key])]
                 for corner, summary in summaries.items()]
        lines += [title, _aligned(rows), ""]

    failures = [f"{corner} {reason}" for corner, summary in summaries.items()
                for reason in summary["failures"]]
    if failures:
        lines += ["failed runs", *failures, ""]
    return "\n".join(lines)


def _number(value):
    return "none" if np.isnan(value) else f"{value:.2f}"


def _aligned(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(row, widths)).rstrip()
                     for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="summary of calibration runs over mismatch")
    parser.add_argument("--samples", type=int, required=True, help="runs expected at each corner")
    parser.add_argument("corners", nargs="+", metavar="CORNER=FOLDER",
                        help="a corner's name and the folder that holds its runs")
    options = parser.parse_args(argv)

    try:
        summaries = {}
        for pair in options.corners:
            corner, separator, folder = pair.partition("=")
            if not separator or not corner or not folder:
                raise RecordError(f"expected CORNER=FOLDER, got {pair!r}")
            summaries[corner] = summarise(*read_corner(folder, options.samples))
    except (ValueError, OSError) as error:
        print(f"calsweep: {error}", file=sys.stderr)
        return 1

    print(format_summary(summaries), end="")
    failed = sum(summary["failed"] for summary in summaries.values())
    if failed:
        print(f"calsweep: {failed} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
