import numpy as np
import pytest

from benches.records import RecordError
from model import search, transfer

FULL_SCALE = 4e-3
STEPS = transfer.design_steps() * FULL_SCALE
TRIM = 0.01


def cells(offsets=None, trim=TRIM):
    # every cell its step times (1 + offset), moved by one trim step a code around code 8
    offsets = np.zeros(search.CELLS) if offsets is None else np.asarray(offsets, dtype=float)
    codes = np.arange(search.CODES) - search.CODE_CENTRE
    return STEPS[:, None] * (1 + offsets[:, None] + trim * codes[None, :])


def branches():
    # each branch its step plus half a trim step, as the replica is built
    return STEPS[:search.BRANCHES] * (1 + TRIM / 2)


def offsets(**cells_high):
    values = np.zeros(search.CELLS)
    for name, value in cells_high.items():
        values[int(name[1:])] = value
    return values


def test_order_and_branches_follow_the_logic():
    assert search.ORDER == (0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8)
    assert [search.branch_of(position) for position in range(16)] == [p // 2 for p in range(16)]
    for position, cell in enumerate(search.ORDER):
        assert search.branch_of(position) in (cell, 15 - cell)


def test_matched_cells_stay_at_code_8():
    result = search.replay(cells(), branches(), 0.0)
    np.testing.assert_array_equal(result.codes, 8)
    np.testing.assert_array_equal(result.trials, [[8, 12, 10, 9]] * 16)
    assert not result.cal_err
    assert result.step_error < 1e-12
    # the null lies half a step above code 8
    assert result.margin == pytest.approx(6.5)


def test_cell_5_percent_high_trims_down():
    result = search.replay(cells(offsets(c4=0.053)), branches(), 0.0)
    expected = np.full(16, 8)
    expected[4] = 3
    np.testing.assert_array_equal(result.codes, expected)
    np.testing.assert_array_equal(result.trials[4], [8, 4, 2, 3])
    assert not result.cal_err

    # the trimmed cell stays 0.3% high, and the sum carries that excess
    trimmed = STEPS.copy()
    trimmed[4] *= 1.003
    share = trimmed / trimmed.sum() / transfer.design_steps() - 1
    np.testing.assert_allclose(result.step_errors, np.abs(share), rtol=1e-9)
    assert result.worst_step == 4
    share = transfer.design_steps()[4]
    assert result.step_error == pytest.approx(0.003 * (1 - share) / (1 + 0.003 * share), rel=1e-9)
    assert result.margin == pytest.approx(3.2)
    assert result.worst_margin_cell == 4


def test_cell_out_of_range_raises_cal_err():
    # 11% high runs off the bottom of the range and ends at code 0 still high
    result = search.replay(cells(offsets(c6=0.11)), branches(), 0.0)
    assert result.codes[6] == 0
    assert result.cal_err
    assert result.margin == pytest.approx(-2.5)
    assert result.worst_margin_cell == 6


def test_cell_low_past_the_top_raises_cal_err():
    result = search.replay(cells(offsets(c9=-0.09)), branches(), 0.0)
    assert result.codes[9] == 15
    assert result.cal_err
    assert result.margin == pytest.approx(-2.5)


def test_code_14_is_inside_the_range():
    result = search.replay(cells(offsets(c9=-0.06)), branches(), 0.0)
    assert result.codes[9] == 14
    assert not result.cal_err


@pytest.mark.parametrize("first, second", [(0.02, -0.03), (-0.03, 0.02)])
def test_cells_sharing_a_branch_in_both_orders(first, second):
    # cells 0 and 15 share branch 0 and follow each other in the search
    result = search.replay(cells(offsets(c0=first, c15=second)), branches(), 0.0)
    code_of = {0.02: 6, -0.03: 11}
    assert result.codes[0] == code_of[first]
    assert result.codes[15] == code_of[second]
    # nulls at codes 6.5 and 11.5, the second 3.5 steps from the top
    assert result.margin == pytest.approx(3.5)
    assert result.worst_margin_cell == (0 if first < 0 else 15)


@pytest.mark.parametrize("first, second", [(0.004, 0.0), (0.0, 0.004)])
def test_worst_step_in_both_orders(first, second):
    # 0.4% of a step is under half a trim step, so no code moves and the error stays
    result = search.replay(cells(offsets(c3=first, c12=second)), branches(), 0.0)
    np.testing.assert_array_equal(result.codes, 8)
    assert result.worst_step == (3 if first else 12)
    share = transfer.design_steps()[3]
    assert result.step_error == pytest.approx(0.004 * (1 - share) / (1 + 0.004 * share), rel=1e-9)


@pytest.mark.parametrize("trip, code", [(-250e-9, 7), (0.0, 8), (100e-9, 8), (250e-9, 9)])
def test_trip_point_moves_the_decision(trip, code):
    # cell 0 is 192 nA below its branch at code 8 and 192 nA above it at code 9
    result = search.replay(cells(), branches(), trip)
    assert result.codes[0] == code
    assert result.codes[15] == code
    assert result.codes[7] == 8


def test_trip_point_enters_the_margin():
    trip = 0.5 * TRIM * STEPS[0]
    result = search.replay(cells(), branches(), trip)
    assert result.margins[0] == pytest.approx(6.0)
    assert result.margins[1] == pytest.approx(6.5 - 0.5 * STEPS[0] / STEPS[1])


def garbled(change):
    values = {"cells": cells(), "branches": branches(), "trip": 0.0}
    change(values)
    return values


def set_cell(cell, code, value):
    def change(values):
        values["cells"][cell, code] = value
    return change


@pytest.mark.parametrize("change, message", [
    (lambda v: v.update(cells=v["cells"][:15]), "16 cells"),
    (lambda v: v.update(cells=v["cells"][:, :12]), "16 codes"),
    (lambda v: v.update(cells=v["cells"].ravel()), "16 cells"),
    (lambda v: v.update(branches=v["branches"][:7]), "8 replica"),
    (lambda v: v.update(branches=np.append(v["branches"], 1e-4)), "8 replica"),
    (set_cell(3, 5, np.nan), "non-finite"),
    (set_cell(3, 0, 0.0), "not a positive"),
    (set_cell(12, 2, -1e-6), "not a positive"),
    (set_cell(7, 9, 1e-6), "does not rise"),
    (lambda v: v["cells"].__setitem__((2, 6), v["cells"][2, 5]), "does not rise"),
    (lambda v: v["branches"].__setitem__(4, np.inf), "non-finite"),
    (lambda v: v["branches"].__setitem__(2, 0.0), "positive"),
    (lambda v: v.update(trip=np.nan), "trip"),
    (lambda v: v.update(trip=[0.0, 1e-9]), "trip"),
])
def test_garbled_inputs_fail(change, message):
    values = garbled(change)
    with pytest.raises(RecordError, match=message):
        search.replay(values["cells"], values["branches"], values["trip"])


def test_missing_trip_fails():
    with pytest.raises(RecordError, match="trip"):
        search.replay(cells(), branches(), None)
