import numpy as np

from benches.records import MeasureError, RecordError
from model import tone

POINTS_PER_SAMPLE = 16
RECORD_LENGTH = POINTS_PER_SAMPLE * tone.ANALYSED_SAMPLES
CARRIER_BIN = tone.CYCLES
# bin 128 of 4096 at 4 GS/s is 125 MHz, half the sample rate of the DAC
LAST_BIN = RECORD_LENGTH // (2 * POINTS_PER_SAMPLE)


def zero_order_hold(samples):
    samples = np.asarray(samples, dtype=float)
    return np.repeat(samples, POINTS_PER_SAMPLE)


def resample_window(time, value, start, period=tone.CLOCK_PERIOD):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise RecordError(f"time and value must be equal 1-D arrays, got {time.shape} and {value.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise RecordError("record holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise RecordError("record time is not monotonic")

    stop = start + tone.ANALYSED_SAMPLES * period
    if time[0] > start or time[-1] < stop:
        raise RecordError(
            f"record spans {time[0]:.6g} to {time[-1]:.6g} s, "
            f"the window needs {start:.6g} to {stop:.6g} s")

    points = start + np.arange(RECORD_LENGTH) * (period / POINTS_PER_SAMPLE)
    return np.interp(points, time, value)


def settled_record(record):
    # the mean of the last quarter of each sample, held for the whole sample
    record = np.asarray(record, dtype=float)
    if record.shape != (RECORD_LENGTH,):
        raise RecordError(f"expected {RECORD_LENGTH} points, got shape {record.shape}")
    samples = record.reshape(tone.ANALYSED_SAMPLES, POINTS_PER_SAMPLE)
    settled = samples[:, -(POINTS_PER_SAMPLE // 4):].mean(axis=1)
    return zero_order_hold(settled)


def spectrum(record):
    record = np.asarray(record, dtype=float)
    if record.shape != (RECORD_LENGTH,):
        raise RecordError(f"expected {RECORD_LENGTH} points, got shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise RecordError("record holds a non-finite value")
    return np.abs(np.fft.rfft(record))


def largest_spur(record):
    magnitude = spectrum(record)
    carrier = magnitude[CARRIER_BIN]
    if not carrier > 0:
        raise MeasureError("no carrier in the record")

    # the search starts above DC because an offset becomes LO leakage after the mixer
    candidates = magnitude[:LAST_BIN + 1].copy()
    candidates[0] = -1.0
    candidates[CARRIER_BIN] = -1.0
    spur_bin = int(np.argmax(candidates))
    spur = candidates[spur_bin]
    if not spur > 0:
        raise MeasureError("no spur above the numerical floor")
    return spur_bin, float(20 * np.log10(spur / carrier))


def sfdr_db(record):
    return -largest_spur(record)[1]
