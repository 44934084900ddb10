import argparse
import sys
from pathlib import Path

import numpy as np

from benches import crossing
from benches.records import MeasureError, RecordError, read_table
from model import sfdr, tone

POINTS = sfdr.POINTS_PER_SAMPLE
TICK = tone.CLOCK_PERIOD / POINTS
TOP_COLUMNS = ["time", "outp", "outn"]
SETS = ("delays", "units_mid", "cells")
CORNERS = ("tt", "slow_cold", "fast_hot")


def synthesize(levels, delay_rise, delay_fall, areas):
    """Record of 16 points a sample: each step lags by its direction's delay, its area in the point
    where it switches. levels holds the level before the first sample, then one a sample."""
    levels = np.asarray(levels, dtype=float)
    areas = np.asarray(areas, dtype=float)
    if levels.ndim != 1 or areas.shape != (levels.size - 1,):
        raise MeasureError(f"{levels.size} levels do not frame {areas.size} samples")
    grid = np.arange(POINTS) * TICK
    steps = np.diff(levels)
    delays = np.where(steps > 0, delay_rise, delay_fall)
    if np.any(delays < 0) or np.any(delays >= tone.CLOCK_PERIOD):
        raise MeasureError("a delay lies outside the sample")

    # the part of each point's interval still at the old level
    lag = np.clip((delays[:, None] - grid[None, :]) / TICK, 0, 1)
    record = levels[1:, None] - lag * steps[:, None]
    record[np.arange(steps.size), (delays // TICK).astype(int)] += areas / TICK
    return record.ravel()


def sample_areas(time, output, start=tone.ANALYSIS_START):
    """Each analysed sample's step and area against its settled level, from the nominal edges."""
    edges = start + np.arange(tone.ANALYSED_SAMPLES) * tone.CLOCK_PERIOD
    steps, areas = crossing.step_areas(time, output, edges)
    before = crossing.measure.window_mean(time, output, start - crossing.LEVEL_SPAN, start)
    levels = before + np.concatenate([[0.0], np.cumsum(steps)])
    return steps, areas, levels


def features(steps, previous, word):
    """Columns of the three nested sets: delays and a constant, then the units moved and mid's
    current change, then each kind of cell move."""
    steps = np.asarray(steps, dtype=float)
    rising = np.asarray(word) > np.asarray(previous)
    base = np.column_stack([np.where(rising, -steps, 0.0), np.where(rising, 0.0, -steps),
                            np.ones_like(steps)])
    units, cells = crossing.move_features(previous, word)
    # the cell moves joining and leaving mid add up to mid's current change, so that column goes
    return [base, np.hstack([base, units]), np.hstack([base, units[:, [0, 1, 3]], cells])]


def fit(matrix, areas, chosen):
    solution, _, rank, _ = np.linalg.lstsq(matrix[chosen], areas[chosen], rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError(f"the fitted samples leave {matrix.shape[1] - rank} of the form's terms collinear")
    return solution


def split(steps, areas, levels, previous, word):
    """Held-out rms residual and replayed SFDR of each set, fitted on even samples, scored on odd."""
    steps = np.asarray(steps, dtype=float)
    areas = np.asarray(areas, dtype=float)
    if not steps.shape == areas.shape == np.shape(word) == np.shape(previous) or steps.ndim != 1:
        raise MeasureError("steps, areas and words differ in count")
    if steps.size != tone.ANALYSED_SAMPLES:
        raise MeasureError(f"{steps.size} samples, the tone has {tone.ANALYSED_SAMPLES}")
    moved = np.asarray(word) != np.asarray(previous)
    if np.any(np.sign(steps[moved]) != np.sign(np.asarray(word) - np.asarray(previous))[moved]):
        raise MeasureError("a sample steps the wrong way for its words")

    chosen = np.arange(steps.size) % 2 == 0
    results = {}
    for name, matrix in zip(SETS, features(steps, previous, word)):
        solution = fit(matrix, areas, chosen)
        fitted = matrix @ solution
        left = (areas - fitted)[~chosen]
        results[f"residual_{name}_mvns"] = float(np.sqrt(np.mean(left ** 2))) * 1e12
        # the delays replay as lagging steps, every other term as its area
        delay_rise, delay_fall = solution[:2]
        rest = fitted - matrix[:, :2] @ solution[:2]
        record = synthesize(levels, delay_rise, delay_fall, rest)
        results[f"sfdr_{name}_db"] = sfdr.sfdr_db(record)
        results[f"delay_rise_{name}_ns"] = float(delay_rise) * 1e9
        results[f"delay_fall_{name}_ns"] = float(delay_fall) * 1e9
        if name == SETS[0]:
            # the measured areas themselves, each less its delayed step, as the replay's own floor
            measured = synthesize(levels, delay_rise, delay_fall, areas - matrix[:, :2] @ solution[:2])
            results["sfdr_measured_db"] = sfdr.sfdr_db(measured)
    results["sfdr_settled_db"] = sfdr.sfdr_db(synthesize(levels, 0.0, 0.0, np.zeros_like(areas)))
    return results


def top_split(folder, start=tone.ANALYSIS_START):
    table = read_table(Path(folder) / "top.txt", TOP_COLUMNS)
    time = table["time"]
    output = table["outn"] - table["outp"]
    sfdr_db = sfdr.sfdr_db(sfdr.resample_window(time, output, start))
    steps, areas, levels = sample_areas(time, output, start)
    sequence = tone.words()[tone.WARMUP_SAMPLES - 1:]
    results = {"sfdr_db": sfdr_db}
    results.update(split(steps, areas, levels, sequence[:-1], sequence[1:]))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="transient form's split on top records")
    parser.add_argument("folder", help="a folder with a corner's folder of top.txt for each corner")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--start", type=float, default=tone.ANALYSIS_START,
                        help="start of the analysed window in seconds (default: the top bench's)")
    options = parser.parse_args(argv)

    status = 0
    for corner in options.corners:
        try:
            results = top_split(Path(options.folder) / corner, options.start)
        except (RecordError, MeasureError, OSError) as error:
            print(f"{corner}: {error}", file=sys.stderr)
            status = 1
            continue
        for name, value in results.items():
            print(f"{corner} {name} = {value:.4f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
