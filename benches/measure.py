import numpy as np

from benches.records import MeasureError, RecordError
from model import transfer

SETTLE_BAND = 0.005
LEVEL_SPAN = 1e-9


def _trace(time, value, name="value"):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise RecordError(f"time and {name} must be equal 1-D arrays, got {time.shape} and {value.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise RecordError(f"time or {name} holds a non-finite value")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise RecordError("record time is not increasing")
    return time, value


def _covers(time, start, stop):
    if not start < stop:
        raise MeasureError(f"empty window {start:.6g} to {stop:.6g} s")
    if time[0] > start or time[-1] < stop:
        raise RecordError(
            f"record spans {time[0]:.6g} to {time[-1]:.6g} s, "
            f"the window needs {start:.6g} to {stop:.6g} s")


def window_mean(time, value, start, stop):
    time, value = _trace(time, value)
    _covers(time, start, stop)

    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, value)], value[inside],
                              [np.interp(stop, time, value)]])
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2
    return float(area / (stop - start))


def crossings(time, value, level, rising=True):
    time, value = _trace(time, value)
    if rising:
        index = np.flatnonzero((value[:-1] < level) & (value[1:] >= level))
    else:
        index = np.flatnonzero((value[:-1] > level) & (value[1:] <= level))
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def nearest_falling_edge(time, clock, level, guess, tolerance):
    edges = crossings(time, clock, level, rising=False)
    if edges.size == 0:
        raise MeasureError("clock has no falling edge")
    edge = edges[np.argmin(np.abs(edges - guess))]
    if abs(edge - guess) > tolerance:
        raise MeasureError(
            f"no falling clock edge within {tolerance * 1e9:.3g} ns of {guess * 1e9:.4f} ns "
            f"(nearest at {edge * 1e9:.4f} ns)")
    return float(edge)


def settle_ns(time, value, edge, end, direction=None, min_step=0.0):
    time, value = _trace(time, value)
    _covers(time, edge - LEVEL_SPAN, end)
    if end - edge <= 2 * LEVEL_SPAN:
        raise MeasureError("settling window is shorter than the two averaging spans")

    initial = window_mean(time, value, edge - LEVEL_SPAN, edge)
    final = window_mean(time, value, end - LEVEL_SPAN, end)
    step = final - initial
    if not abs(step) > min_step:
        raise MeasureError(f"step of {step:.4g} is not larger than {min_step:.4g}")
    if direction is not None and np.sign(step) != np.sign(direction):
        raise MeasureError(f"step of {step:.4g} goes the wrong way for this edge")

    band = SETTLE_BAND * abs(step)
    after = (time >= edge) & (time <= end)
    span_time = time[after]
    deviation = value[after] - final
    outside = np.flatnonzero(np.abs(deviation) > band)
    if outside.size == 0:
        raise MeasureError("output is already inside the band at the edge, so the step came earlier")

    # a response still outside the band during the final average has no settled value
    last = outside[-1]
    if last == span_time.size - 1 or span_time[last + 1] > end - LEVEL_SPAN:
        raise MeasureError(f"output does not settle to {SETTLE_BAND:.1%} before the final average")

    target = np.sign(deviation[last]) * band
    fraction = (deviation[last] - target) / (deviation[last] - deviation[last + 1])
    exit_time = span_time[last] + fraction * (span_time[last + 1] - span_time[last])
    return float((exit_time - edge) * 1e9)


def step_settle_ns(time, value, up_edge, down_edge, window, min_step=0.0):
    up = settle_ns(time, value, up_edge, up_edge + window, direction=1, min_step=min_step)
    down = settle_ns(time, value, down_edge, down_edge + window, direction=-1, min_step=min_step)
    return {"settle_ns": max(up, down), "settle_up_ns": up, "settle_down_ns": down}


def error_lsb(i_out, i_outb):
    i_out = np.asarray(i_out, dtype=float)
    i_outb = np.asarray(i_outb, dtype=float)
    if i_out.shape != (transfer.CODES,) or i_outb.shape != (transfer.CODES,):
        raise RecordError(
            f"expected {transfer.CODES} codes, got shapes {i_out.shape} and {i_outb.shape}")
    if not (np.all(np.isfinite(i_out)) and np.all(np.isfinite(i_outb))):
        raise RecordError("output currents hold a non-finite value")

    # the full-scale point stands in for the code above 255
    extended = np.append(i_out, i_out[-1] + i_outb[-1])
    bounds = extended[::transfer.SUBSTEPS]
    segment_steps = np.diff(bounds)
    span = extended[-1] - extended[0]
    if not abs(span) > 0:
        raise MeasureError("output does not change over the codes")
    wrong = np.flatnonzero(~(segment_steps * np.sign(span) > 0))
    if wrong.size:
        raise MeasureError(f"segment {wrong[0]} does not step the same way as full scale")

    codes = np.arange(transfer.CODES - 1)
    nominal = segment_steps[codes // transfer.SUBSTEPS] / transfer.SUBSTEPS
    error = np.abs(np.diff(extended)[:-1] / nominal - 1)
    worst = int(np.argmax(error))
    return float(error[worst]), worst


def power_mw(time, current, vdd, start, stop):
    if not vdd > 0:
        raise MeasureError(f"supply of {vdd} V is not positive")
    mean = window_mean(time, current, start, stop)
    if not mean > 0:
        raise MeasureError(f"mean supply current {mean:.4g} A is not positive; check its sign")
    return vdd * mean * 1e3


def ready_cycles(time, clock, reset, ready, vdd):
    level = vdd / 2
    release = crossings(time, reset, level)
    if release.size == 0:
        raise MeasureError("RST_N never rises")
    release = release[0]

    raised = crossings(time, ready, level)
    raised = raised[raised > release]
    if raised.size == 0:
        raise MeasureError("READY never rises after the reset")
    raised = raised[0]

    edges = crossings(time, clock, level)
    count = int(np.count_nonzero((edges > release) & (edges < raised)))
    if count == 0:
        raise MeasureError("READY rises before any CLK_CAL edge")
    return count


def first_crossing(time, value, level, after, rising=True):
    times = crossings(time, value, level, rising)
    times = times[times > after]
    if times.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"no {edge} crossing of {level:.3g} after {after * 1e9:.4f} ns")
    return float(times[0])


def crossing_shift_ps(reference, other, level, edges):
    # edges: (column, after, rising) triples; worst shift of the first crossing after each
    worst = 0.0
    for column, after, rising in edges:
        first = first_crossing(reference["time"], reference[column], level, after, rising)
        second = first_crossing(other["time"], other[column], level, after, rising)
        worst = max(worst, abs(second - first) * 1e12)
    return worst


def logic_level(time, value, vdd, at):
    time, value = _trace(time, value)
    if not time[0] <= at <= time[-1]:
        raise RecordError(f"record spans {time[0]:.6g} to {time[-1]:.6g} s, not {at:.6g} s")
    level = float(np.interp(at, time, value)) / vdd
    if level < 0.2:
        return 0
    if level > 0.8:
        return 1
    raise MeasureError(f"level {level:.3f} of the supply at {at:.6g} s is neither low nor high")


def trim_codes(time, trims, vdd, at):
    trims = list(trims)
    if len(trims) % 4 or not trims:
        raise RecordError(f"trim bits come in fours, got {len(trims)}")
    bits = [logic_level(time, trim, vdd, at) for trim in trims]
    return [sum(bits[4 * cell + bit] << bit for bit in range(4)) for cell in range(len(bits) // 4)]


def node_capacitance(frequency, voltage, at, span=10.0):
    # voltage of the node under a unit ac current, so its admittance is 1/voltage
    frequency = np.asarray(frequency, dtype=float)
    voltage = np.asarray(voltage, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != voltage.shape or frequency.size < 3:
        raise RecordError(
            f"frequency and voltage must be equal 1-D arrays of 3 or more points, "
            f"got {frequency.shape} and {voltage.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(voltage))):
        raise RecordError("frequency or voltage holds a non-finite value")
    if not frequency[0] > 0 or np.any(np.diff(frequency) <= 0):
        raise RecordError("frequencies are not positive and increasing")
    if np.any(voltage == 0):
        raise RecordError("node voltage is zero at some frequency")
    if not span > 1:
        raise MeasureError(f"span of {span} is not above 1")

    low, high = at / np.sqrt(span), at * np.sqrt(span)
    margin = 1e-9
    if frequency[0] > low * (1 + margin) or frequency[-1] < high * (1 - margin):
        raise RecordError(
            f"record spans {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, "
            f"the check needs {low:.6g} to {high:.6g} Hz")

    capacitance = (1 / voltage).imag / (2 * np.pi * frequency)
    value = float(np.interp(np.log(at), np.log(frequency), capacitance))
    if not value > 0:
        raise MeasureError(f"admittance at {at:.6g} Hz is not capacitive ({value:.4g} F)")

    inside = (frequency >= low * (1 - margin)) & (frequency <= high * (1 + margin))
    if np.count_nonzero(inside) < 3:
        raise RecordError(f"fewer than 3 points from {low:.6g} to {high:.6g} Hz")
    spread = float(np.max(np.abs(capacitance[inside] / value - 1)))
    return value, spread


def held_node_capacitance(table, vdd, at, flatness):
    # ac record of a node under a unit current, its dc level in the column vmid
    level = table["vmid"]
    if not (level.min() == level.max() and 0 < level[0] < vdd):
        raise RecordError(f"mid level column is not one value between 0 and {vdd} V")
    voltage = table["vreal"] + 1j * table["vimag"]
    capacitance, spread = node_capacitance(table["frequency"], voltage, at)
    if spread > flatness:
        raise MeasureError(f"capacitance moves {spread:.1%} within a decade around {at / 1e6:g} MHz")
    return capacitance, spread, float(level[0])


def decision_settle_ns(time, clock, decision, level, strobes, window):
    # latest crossing of the decision from each strobing edge until the read, window after the
    # nominal strobe; the worst of those that moved it
    time, decision = _trace(time, decision, "decision")
    worst = None
    for nominal in strobes:
        edge = nearest_falling_edge(time, clock, level, nominal, 1e-9)
        _covers(time, edge, nominal + window)
        moves = crossings(time, decision, level, rising=True)
        moves = np.concatenate([moves, crossings(time, decision, level, rising=False)])
        moves = moves[(moves > edge) & (moves < nominal + window)]
        if moves.size:
            delay = (moves.max() - edge) * 1e9
            worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise MeasureError("the decision never moved after a strobing edge")
    return float(worst)
