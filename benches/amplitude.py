import numpy as np

from benches.records import MeasureError, RecordError
from model import sfdr, tone, transfer

LIMIT_PCT = 0.1
SAMPLES_PER_CYCLE = tone.ANALYSED_SAMPLES / tone.CYCLES


def settled_samples(record):
    # the mean of the last quarter of each sample, as in the settled transfer
    record = np.asarray(record, dtype=float)
    if record.shape != (sfdr.RECORD_LENGTH,):
        raise RecordError(f"expected {sfdr.RECORD_LENGTH} points, got shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise RecordError("record holds a non-finite value")
    samples = record.reshape(tone.ANALYSED_SAMPLES, sfdr.POINTS_PER_SAMPLE)
    return samples[:, -(sfdr.POINTS_PER_SAMPLE // 4):].mean(axis=1)


def cycle_window(cycle):
    if not 0 <= cycle < tone.CYCLES:
        raise ValueError(f"cycle must lie in 0..{tone.CYCLES - 1}")
    first = int(round(cycle * SAMPLES_PER_CYCLE))
    last = int(round((cycle + 1) * SAMPLES_PER_CYCLE))
    return slice(first, last)


def cycle_gain(samples, cycle, ideal=None):
    # least-squares gain against the ideal transfer of the same words, with an offset, because a
    # plain sine fit over 12 samples of a 12.19-sample cycle moves by 0.2% from cycle to cycle
    ideal = transfer.differential(tone.analysed_words()) if ideal is None else np.asarray(ideal, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if samples.shape != ideal.shape:
        raise RecordError(f"expected {ideal.shape[0]} samples, got shape {samples.shape}")
    window = cycle_window(cycle)
    basis = np.column_stack([ideal[window], np.ones(window.stop - window.start)])
    gain = np.linalg.lstsq(basis, samples[window], rcond=None)[0][0]
    if not gain > 0:
        raise MeasureError(f"cycle {cycle} has no tone of the expected sign (gain {gain:.6g})")
    return float(gain)


def first_last(record):
    samples = settled_samples(record)
    first = cycle_gain(samples, 0)
    last = cycle_gain(samples, tone.CYCLES - 1)
    return {"first_last_pct": 100 * (first / last - 1), "full_scale_mv": 1e3 * last}


def within_limit(first_last_pct):
    return abs(first_last_pct) <= LIMIT_PCT
