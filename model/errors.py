import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import crossing, measure
from benches.records import MeasureError, RecordError, read_table
from model import blocks, search, sfdr, tone, transfer

STEP_LIMIT = 0.015
STEP_LIMIT_TIGHT = 0.0075
CELLS = transfer.SEGMENTS
SUBSTEPS = transfer.SUBSTEPS
POINTS = sfdr.POINTS_PER_SAMPLE

CAL_COLUMNS = ["i(vreplica)"] + [f"i(vcell{cell})" for cell in range(CELLS)]
PATH_CELLS = blocks.MOVING_CELLS
PATH_COLUMNS = (["time", "v(clk)", "v(out)", "v(outb)", "v(mid)", "i(vout)", "i(voutb)"]
                + [f"i(vx{cell})" for cell in PATH_CELLS])
MIDAC_COLUMNS = ["frequency", "vreal", "vimag", "vmid"]
COMPLIANCE_COLUMNS = ["v(outi)", "v(outbi)"] + [f"i(vx{cell})" for cell in range(CELLS)]
# the path deck moves each output by 0.1 V, the tone's swing, and a move under 10 mV means a lost step
COMPLIANCE_MOVE = 0.01
MIDAC_FREQUENCY = 20e6
# the admittance stands for the charge only if it holds over the decade around 20 mhz
MIDAC_FLATNESS = 0.05
# the held state of the ac run must be the transient's first word
MID_LEVEL_MATCH = 0.02
COMPARATOR = re.compile(r"^(replica_ua|trip_ua) = (\S+)$", re.MULTILINE)
BISECTION = {"low": re.compile(r"^let low = replica - (\S+)$", re.MULTILINE),
             "high": re.compile(r"^let high = replica \+ (\S+)$", re.MULTILINE),
             "count": re.compile(r"^while step < (\d+)$", re.MULTILINE)}
EDGE_TOLERANCE = 0.5e-9
# the words' full-scale current, a sum over every cell, stays within this share once the bias has settled
SETTLED_SPREAD = 0.002
MIN_STEP = 1e-3
SEARCH_FULL_SCALE = 160


@dataclass(frozen=True)
class Blocks:
    """Parameters of one run, every one from its block decks."""
    cells: np.ndarray            # cal-path current of cell i at trim code c at fs 160, shape (16, 16)
    branches: np.ndarray         # replica branch currents into cal at vpre
    trip: float                  # comparator trip point against its replica, signed
    mid_ratio: np.ndarray        # a cell's current on mid over its current on out or outb
    compliance: float            # relative change of a cell's current a volt of its output
    split: np.ndarray            # share of the mid cell's current that reaches out, each sub-step
    mid_level: np.ndarray        # mid's voltage with each cell on it
    mid_capacitance: float       # charge that mid takes a volt of its swing, from its admittance
    resistance: float            # output voltage over output current, each side
    delay: dict                  # linear delay by direction, seconds
    area: dict                   # transient area per boundary crossed by direction, volt-seconds
    unit_area: dict              # transient area per divider unit moved to out, by direction
    output_cells: np.ndarray = None  # the same at the pins' fs, where it is not 160
    condition: float = 1.0       # condition number of the crossing fit, columns scaled to unit length


# cal deck
def cal_currents(table):
    """Cell currents at every code from the untrimmed code and each trim bit alone."""
    states = np.array([table[f"i(vcell{cell})"] for cell in range(CELLS)])
    if states.shape[1] != len(blocks.STATE_CODES):
        raise RecordError(f"cal deck gave {states.shape[1]} states, expected {len(blocks.STATE_CODES)}")
    untrimmed = states[:, list(blocks.STATE_CODES).index(0)]
    bits = np.array([states[:, blocks.STATE_CODES.index(1 << bit)] - untrimmed for bit in range(4)])
    codes = np.arange(search.CODES)
    weights = (codes[:, None] >> np.arange(4)) & 1
    cells = untrimmed[:, None] + (weights @ bits).T
    branches = np.asarray(table["i(vreplica)"], dtype=float)
    return cells, branches


def bisection(deck_text):
    """Half the comparator's search window and its number of comparisons, from the deck that ran."""
    found = {}
    for name, pattern in BISECTION.items():
        matches = pattern.findall(deck_text)
        if len(matches) != 1:
            raise RecordError(f"comparator deck has {len(matches)} lines for the bisection's {name}")
        try:
            found[name] = float(matches[0])
        except ValueError:
            raise RecordError(f"comparator deck's bisection {name} is not a number: {matches[0]!r}") from None
    if found["low"] != found["high"] or not found["low"] > 0 or not found["count"] >= 1:
        raise RecordError("comparator deck's bisection is not one window about the replica")
    return found["low"], int(found["count"])


def comparator_trip(text, half_window, count):
    found = {}
    for name, value in COMPARATOR.findall(text):
        if name in found:
            raise RecordError(f"comparator's {name} given twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise RecordError(f"comparator's {name} is not a number: {value!r}") from None
    for name in ("replica_ua", "trip_ua"):
        if name not in found or not np.isfinite(found[name]):
            raise RecordError(f"comparator's {name} missing")
    trip = (found["trip_ua"] - found["replica_ua"]) * 1e-6

    # a comparator stuck at one decision ends half a step inside the window's edge, so the last step
    # next to either edge is refused along with it
    step = 2 * half_window / 2 ** count
    if not abs(trip) < half_window - step:
        raise RecordError(f"trip point {trip * 1e9:.1f} nA lies within one {step * 1e9:.1f} nA step "
                          f"of the bisection window's edge at {half_window * 1e9:.1f} nA")
    return trip


# path deck: each word's settled level
def word_levels(table):
    time = table["time"]
    return {name: np.array([measure.window_mean(time, values, start, stop)
                            for start, stop in blocks.read_windows()])
            for name, values in table.items() if name not in ("time", "v(clk)")}


def path_parameters(levels, cells):
    """Mid-path ratios, split, mid levels and output resistance from the words' levels."""
    words = np.array(blocks.CROSSING_WORDS)
    segments, substeps = np.divmod(words, SUBSTEPS)
    centre = cells[:, blocks.CENTRE_CODE]
    i_out = -levels["i(vout)"]
    i_outb = -levels["i(voutb)"]
    current = np.array([levels[f"i(vx{cell})"] for cell in PATH_CELLS])
    if not (np.all(i_out > 0) and np.all(i_outb > 0) and np.all(current > 0)):
        raise MeasureError("an output or a cell carries no current at a word")
    total = i_out + i_outb
    if np.ptp(total) > SETTLED_SPREAD * total.mean():
        raise MeasureError(f"the full-scale current moves by {100 * np.ptp(total) / total.mean():.3f}% "
                           "across the words, so the bias had not settled")
    resistance = _resistance(levels, i_out, i_outb)

    # each cell on mid against its mean on out or outb
    mid_ratio = np.full(CELLS, np.nan)
    for cell in PATH_CELLS:
        row = current[cell]
        on_mid = segments == cell
        if not on_mid.any():
            raise MeasureError(f"no word puts cell {cell} on mid")
        mid_ratio[cell] = row[on_mid].mean() / row[~on_mid].mean()
    # the upper half mirrors the lower one
    mid_ratio[list(blocks.OUTB_CELLS)] = mid_ratio[list(PATH_CELLS)][::-1]

    # the share of the cell on mid that reaches out, at the sub-steps that the words visit
    column = np.arange(len(words))
    below = np.array([current[:segment, state].sum() for state, segment in zip(column, segments)])
    share = (i_out - below) / current[segments, column]
    visited = np.unique(substeps)
    measured = np.array([share[substeps == substep].mean() for substep in visited])
    known = np.concatenate([[0.0], measured]) if visited[0] != 0 else measured
    points = np.concatenate([[0], visited]) if visited[0] != 0 else visited
    split = np.interp(np.arange(SUBSTEPS), points, known)
    if np.any(np.diff(split) <= 0) or not -1e-3 < split[0] < split[-1] < 1:
        raise MeasureError("the divider's split does not rise with the sub-step")

    # mid's level against the square root of the cell on it, for every cell
    on_mid = current[segments, column]
    fit = np.polyfit(np.sqrt(on_mid), levels["v(mid)"], 1)
    mid_level = np.polyval(fit, np.sqrt(centre))
    return mid_ratio, split, mid_level, resistance


def compliance(table, word=blocks.CROSSING_WORDS[0]):
    """Relative change of a cell's current a volt of its output, from operating points at the first
    word with both outputs moved; the cell on mid is left out."""
    rows = {len(values) for values in table.values()}
    if rows != {4}:
        raise RecordError(f"compliance record has {sorted(rows)} rows, expected the 4 of a 2 by 2 sweep")
    segment = word // SUBSTEPS
    change, weight = 0.0, 0.0
    for cell in range(CELLS):
        if cell == segment:
            continue
        current = table[f"i(vx{cell})"]
        voltage = table["v(outi)" if cell < segment else "v(outbi)"]
        if not np.all(current > 0):
            raise MeasureError(f"cell {cell} carries no current in the compliance record")
        if np.ptp(voltage) < COMPLIANCE_MOVE:
            raise MeasureError(f"cell {cell}'s output moves {1e3 * np.ptp(voltage):.1f} mV "
                               "in the compliance record")
        slope = np.polyfit(voltage, current, 1)[0]
        change += slope
        weight += current.mean()
    return float(change / weight)


def _resistance(levels, i_out, i_outb):
    drop = np.concatenate([levels["v(out)"], levels["v(outb)"]])
    current = np.concatenate([i_out, i_outb])
    slope = np.polyfit(current, drop, 1)[0]
    if not slope < 0:
        raise MeasureError("the output voltage does not fall with its current")
    return float(-slope)


# path deck: crossings
def mid_areas(words, mid_voltage, capacitance, resistance):
    """Differential area of the charge that mid takes from the outputs at each word step."""
    words = np.asarray(words)
    step = np.diff(np.asarray(mid_voltage, dtype=float))
    share = (words[1:] % SUBSTEPS) / SUBSTEPS
    return resistance * capacitance * step * (2 * share - 1)


def crossing_terms(table, resistance, capacitance):
    """Delay, area per divider unit and per boundary by direction, by least squares once mid's charge
    is taken off."""
    time = table["time"]
    output = table["v(outb)"] - table["v(out)"]
    level = 0.5 * (table["v(clk)"].max() + table["v(clk)"].min())
    edges = np.array([measure.nearest_falling_edge(time, table["v(clk)"], level, guess, EDGE_TOLERANCE)
                      for guess in blocks.nominal_edges()])
    steps, areas = crossing.step_areas(time, output, edges, hold=blocks.CLOCK_PERIOD)

    words = np.array(blocks.CROSSING_WORDS)
    if np.any(np.abs(steps) <= MIN_STEP):
        raise MeasureError("a crossing step is not larger than 1 mV")
    if np.any(np.sign(steps) != np.sign(np.diff(words))):
        raise MeasureError("a crossing step goes the wrong way for its words")
    mid = [measure.window_mean(time, table["v(mid)"], edge - crossing.LEVEL_SPAN, edge) for edge in edges]
    mid.append(measure.window_mean(time, table["v(mid)"], time[-1] - crossing.LEVEL_SPAN, time[-1]))
    charge = mid_areas(words, np.array(mid), capacitance, resistance)
    return fit_crossings(steps, areas - charge, words)


def form_columns(steps, words):
    """The transient form's columns a step, for each direction: delay, divider units moved and
    boundaries crossed. An area a kind of cell move, weighted by the cell's current, is left out:
    on the top bench's tone it lowered the held-out residual by 0.02 mV ns at most, and on the path
    deck's few steps its six terms traded off against the delays and moved the tone's SFDR by
    1.4 dB between solver settings."""
    words = np.asarray(words)
    rising = np.diff(words) > 0
    units = np.diff(words % SUBSTEPS).astype(float)
    counts = np.abs(crossing.boundaries(words)).astype(float)
    columns = []
    for chosen in (rising, ~rising):
        columns += [np.where(chosen, -steps, 0), np.where(chosen, units, 0), np.where(chosen, counts, 0)]
    return np.column_stack(columns)


def condition_number(matrix):
    return float(np.linalg.cond(matrix / np.linalg.norm(matrix, axis=0)))


def fit_crossings(steps, areas, words):
    rising = np.diff(np.asarray(words)) > 0
    if rising.sum() < 5 or (~rising).sum() < 5:
        raise MeasureError("each direction needs five steps for its delay, unit and boundary terms")
    matrix = form_columns(steps, words)
    solution, _, rank, _ = np.linalg.lstsq(matrix, areas, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("the crossing words leave the fit's terms collinear")
    delay = {"rise": float(solution[0]), "fall": float(solution[3])}
    unit_area = {"rise": float(solution[1]), "fall": float(solution[4])}
    area = {"rise": float(solution[2]), "fall": float(solution[5])}
    return delay, unit_area, area, condition_number(matrix)


def mid_capacitance(table, vdd_level):
    """Mid's effective capacitance from its admittance, and mid's level in the held state."""
    capacitance, _, level = measure.held_node_capacitance(table, vdd_level, MIDAC_FREQUENCY, MIDAC_FLATNESS)
    return capacitance, level


# the tone
def output_currents(blocks_, codes, words):
    """I_OUT and I_OUTB of each word with the trimmed cells, the split and the switch compliance."""
    on_out = playing(blocks_)[np.arange(CELLS), codes]
    on_mid = on_out * blocks_.mid_ratio
    segment, substep = np.divmod(np.asarray(words), SUBSTEPS)
    share = blocks_.split[substep]
    index = np.arange(CELLS)[None, :]
    below = index < segment[:, None]
    above = index > segment[:, None]
    mid = on_mid[segment]

    i_out = (below * on_out).sum(axis=1) + share * mid
    i_outb = (above * on_out).sum(axis=1) + (1 - share) * mid
    # each side's voltage falls by r i, and its cells follow by the compliance
    mean = 0.5 * (i_out + i_outb)
    for _ in range(2):
        out_scale = 1 - blocks_.compliance * blocks_.resistance * (i_out - mean.mean())
        outb_scale = 1 - blocks_.compliance * blocks_.resistance * (i_outb - mean.mean())
        i_out = (below * on_out).sum(axis=1) * out_scale + share * mid
        i_outb = (above * on_out).sum(axis=1) * outb_scale + (1 - share) * mid
    return i_out, i_outb


def tone_record(blocks_, codes, dynamic=True, mid_term=True):
    words = tone.words()
    i_out, i_outb = output_currents(blocks_, codes, words)
    levels = blocks_.resistance * (i_out - i_outb)

    # each sample holds its level from the switch edge; the step lags by its direction's delay and
    # carries the area of every boundary crossed, of every divider unit moved and of mid's charge
    tick = tone.CLOCK_PERIOD / POINTS
    grid = np.arange(POINTS) * tick
    counts = np.abs(crossing.boundaries(words))
    units = np.diff(words % SUBSTEPS)
    charge = mid_areas(words, blocks_.mid_level[words // SUBSTEPS], blocks_.mid_capacitance,
                       blocks_.resistance)
    record = []
    for sample in range(tone.WARMUP_SAMPLES, len(words)):
        before, after = levels[sample - 1], levels[sample]
        step = after - before
        points = np.full(POINTS, after)
        if dynamic and step != 0:
            name = "rise" if step > 0 else "fall"
            delay = blocks_.delay[name]
            # the part of each point's interval still at the old level
            points = after - np.clip((delay - grid) / tick, 0, 1) * step
            area = blocks_.area[name] * counts[sample - 1] + blocks_.unit_area[name] * units[sample - 1]
            if mid_term:
                area += charge[sample - 1]
            points[min(int(delay // tick), POINTS - 1)] += area / tick
        record.append(points)
    return np.concatenate(record)


def playing(blocks_):
    return blocks_.cells if blocks_.output_cells is None else blocks_.output_cells


def signed_step_errors(currents):
    currents = np.asarray(currents, dtype=float)
    return currents / currents.sum() / transfer.design_steps() - 1


def figures(blocks_):
    """Figures of one run, with each step's signed error before and after the replayed search."""
    result = search.replay(blocks_.cells, blocks_.branches, blocks_.trip)
    trimmed = playing(blocks_)[np.arange(CELLS), result.codes]
    errors = search.step_errors(trimmed)
    worst = float(errors.max())

    record = tone_record(blocks_, result.codes)
    values = {
        "sfdr_db": sfdr.sfdr_db(record),
        "sfdr_no_mid_db": sfdr.sfdr_db(tone_record(blocks_, result.codes, mid_term=False)),
        "sfdr_static_db": sfdr.sfdr_db(tone_record(blocks_, result.codes, dynamic=False)),
        "steps_ok": int(worst <= STEP_LIMIT),
        "steps_ok_tight": int(worst <= STEP_LIMIT_TIGHT),
        "step_error_pct": 100 * worst,
        "worst_step": int(np.argmax(errors)),
        "cal_err": int(result.cal_err),
        "margin_steps": result.margin,
        "trip_offset_na": blocks_.trip * 1e9,
        "delay_rise_ns": blocks_.delay["rise"] * 1e9,
        "delay_fall_ns": blocks_.delay["fall"] * 1e9,
        "area_rise_mvns": blocks_.area["rise"] * 1e12,
        "area_fall_mvns": blocks_.area["fall"] * 1e12,
        "unit_area_rise_mvns": blocks_.unit_area["rise"] * 1e12,
        "unit_area_fall_mvns": blocks_.unit_area["fall"] * 1e12,
        "fit_condition": blocks_.condition,
        "mid_capacitance_ff": blocks_.mid_capacitance * 1e15,
        "compliance_pct_v": 100 * blocks_.compliance,
        "resistance_ohm": blocks_.resistance,
    }
    untrimmed = playing(blocks_)[:, blocks.CENTRE_CODE]
    values["untrimmed_error_pct"] = 100 * float(search.step_errors(untrimmed).max())
    for cell, code in enumerate(result.codes):
        values[f"code_{cell}"] = int(code)
    return values, signed_step_errors(trimmed), signed_step_errors(untrimmed)


def read_blocks(folder, log_text, full_scale=SEARCH_FULL_SCALE):
    folder = Path(folder)
    cells, branches = cal_currents(read_table(folder / "model_cal.txt", CAL_COLUMNS))
    try:
        deck = (folder / "model_comparator.sp").read_text()
    except OSError as error:
        raise RecordError(f"comparator deck: cannot read ({error.strerror})") from error
    trip = comparator_trip(log_text, *bisection(deck))

    # the cells at the pins' fs come from their own record, which exists exactly when fs is not 160
    output_cells = None
    record = folder / "model_cal_fs.txt"
    if full_scale != SEARCH_FULL_SCALE:
        output_cells, _ = cal_currents(read_table(record, CAL_COLUMNS))
    elif record.exists():
        raise RecordError(f"{record.name} is present with fs {full_scale}, the search's own")

    table = read_table(folder / "model_path.txt", PATH_COLUMNS)
    if table["time"][-1] < blocks.STOP_TIME - 1e-12:
        raise RecordError(f"path record stops at {table['time'][-1]:.6g} s, before {blocks.STOP_TIME:.6g} s")
    playing_cells = cells if output_cells is None else output_cells
    levels = word_levels(table)
    mid_ratio, split, mid_level, resistance = path_parameters(levels, playing_cells)
    slope = compliance(read_table(folder / "model_compliance.txt", COMPLIANCE_COLUMNS))

    capacitance, held_level = mid_capacitance(read_table(folder / "model_midac.txt", MIDAC_COLUMNS),
                                              table["v(clk)"].max())
    if abs(held_level - levels["v(mid)"][0]) > MID_LEVEL_MATCH:
        raise MeasureError(f"mid sits at {held_level:.3f} V in the held state and at "
                           f"{levels['v(mid)'][0]:.3f} V at the first word")
    delay, unit_area, area, condition = crossing_terms(table, resistance, capacitance)
    return Blocks(cells=cells, branches=branches, trip=trip, mid_ratio=mid_ratio, compliance=slope,
                  split=split, mid_level=mid_level, mid_capacitance=capacitance, resistance=resistance,
                  delay=delay, area=area, unit_area=unit_area, output_cells=output_cells,
                  condition=condition)
