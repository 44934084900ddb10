from dataclasses import dataclass

import numpy as np

from benches.records import RecordError
from model import transfer

CELLS = transfer.SEGMENTS
CODES = 16
BRANCHES = CELLS // 2
CODE_CENTRE = 8
CODE_LAST = CODES - 1


def cell_of(position):
    # as the logic: 0, 15, 1, 14 ... 7, 8, so each branch serves two cells in a row
    half = position >> 1
    return CELLS - 1 - half if position & 1 else half


def branch_of(position):
    return position >> 1


ORDER = tuple(cell_of(position) for position in range(CELLS))


@dataclass(frozen=True)
class Replay:
    codes: np.ndarray
    trials: np.ndarray
    cal_err: bool
    step_errors: np.ndarray
    margins: np.ndarray

    @property
    def step_error(self):
        return float(np.max(self.step_errors))

    @property
    def worst_step(self):
        return int(np.argmax(self.step_errors))

    @property
    def margin(self):
        return float(np.min(self.margins))

    @property
    def worst_margin_cell(self):
        return int(np.argmin(self.margins))


def _checked(cell_currents, branch_currents, trip):
    cells = np.asarray(cell_currents, dtype=float)
    if cells.shape != (CELLS, CODES):
        raise RecordError(f"expected {CELLS} cells by {CODES} codes, got shape {cells.shape}")
    if not np.all(np.isfinite(cells)):
        raise RecordError("cell currents hold a non-finite value")
    if not np.all(cells > 0):
        cell, code = np.argwhere(~(cells > 0))[0]
        raise RecordError(f"cell {cell} at code {code} sinks {cells[cell, code]:.4g} A, not a positive current")
    rises = np.diff(cells, axis=1)
    falling = np.argwhere(~(rises > 0))
    if falling.size:
        cell, code = falling[0]
        mean_step = (cells[cell, -1] - cells[cell, 0]) / CODE_LAST
        raise RecordError(f"cell {cell} does not rise from code {code} to {code + 1} "
                          f"({rises[cell, code] / mean_step:+.2f} of its mean trim step)")

    branches = np.asarray(branch_currents, dtype=float)
    if branches.shape != (BRANCHES,):
        raise RecordError(f"expected {BRANCHES} replica branches, got shape {branches.shape}")
    if not np.all(np.isfinite(branches)):
        raise RecordError("replica branch currents hold a non-finite value")
    if not np.all(branches > 0):
        raise RecordError(f"replica branch {int(np.argmin(branches))} is not a positive current")

    trip = np.asarray(trip, dtype=float)
    if trip.shape != () or not np.isfinite(trip):
        raise RecordError(f"trip point must be one finite current, got {trip!r}")
    return cells, branches, float(trip)


def search_cell(currents, branch, trip):
    def cmp(code):
        return currents[code] - branch > trip

    # trial 1000, then each bit kept when the cell is not above the branch, MSB first
    trials = []
    code = 0b1000
    for bit in (3, 2, 1):
        trials.append(code)
        keep = not cmp(code)
        code = (code & ~(1 << bit)) | (keep << bit) | (1 << (bit - 1))
    trials.append(code)
    final = (code & ~1) | (not cmp(code))
    return final, trials


def null_code(currents, target):
    # continuous code at which the cell meets the target, extrapolated from the end segments
    codes = np.arange(CODES)
    if target <= currents[0]:
        slope = currents[1] - currents[0]
        return (target - currents[0]) / slope
    if target >= currents[-1]:
        slope = currents[-1] - currents[-2]
        return CODE_LAST + (target - currents[-1]) / slope
    return float(np.interp(target, currents, codes))


def step_errors(currents):
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CELLS,) or not np.all(np.isfinite(currents)) or not np.all(currents > 0):
        raise RecordError(f"expected {CELLS} positive trimmed currents, got {currents!r}")
    return np.abs(currents / currents.sum() / transfer.design_steps() - 1)


def replay(cell_currents, branch_currents, trip):
    """Replay the logic's trim search on block currents.

    cell_currents[i, c] is cell i's current at trim code c, branch_currents[b] replica branch b's
    current into CAL, trip the signed trip point: the comparator decides that a cell sinks more than
    its branch when the difference exceeds trip.
    """
    cells, branches, trip = _checked(cell_currents, branch_currents, trip)

    codes = np.full(CELLS, CODE_CENTRE)
    trials = np.zeros((CELLS, 4), dtype=int)
    margins = np.zeros(CELLS)
    cal_err = False
    for position, cell in enumerate(ORDER):
        branch = branches[branch_of(position)]
        final, tried = search_cell(cells[cell], branch, trip)
        codes[cell] = final
        trials[cell] = tried
        if final in (0, CODE_LAST):
            cal_err = True

        centre = null_code(cells[cell], branch + trip)
        margins[cell] = min(centre, CODE_LAST - centre)

    trimmed = cells[np.arange(CELLS), codes]
    return Replay(codes=codes, trials=trials, cal_err=cal_err,
                  step_errors=step_errors(trimmed), margins=margins)
