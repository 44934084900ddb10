import numpy as np
import pytest

from benches import measure, tracking
from benches.records import MeasureError, RecordError


def ideal_currents(cell_scale=None, branch_scale=None, step=0.01):
    steps = tracking.design_steps()
    cell_scale = np.ones(16) if cell_scale is None else np.asarray(cell_scale)
    code8 = steps * cell_scale
    code0 = code8 * (1 - 8 * step)
    codes = [code8, code0, code0 + code8 * step, code0 + 15 * code8 * step]
    branch = steps[:8] * (1 + step / 2)
    if branch_scale is not None:
        branch = branch * branch_scale
    return np.concatenate(codes + [branch])


def test_ideal_array_centres_every_cell():
    figures = tracking.figures(ideal_currents())
    assert figures["cell_to_branch_min_pct"] == pytest.approx(-0.4975, abs=1e-3)
    assert figures["cell_to_branch_max_pct"] == pytest.approx(-0.4975, abs=1e-3)
    assert figures["trim_step_min_pct"] == pytest.approx(1.0, abs=1e-9)
    assert figures["null_code_min"] == pytest.approx(8.5, abs=1e-9)
    assert figures["untrimmed_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["replica_shape_pct"] == pytest.approx(0, abs=1e-9)


def test_high_cell_and_its_sign():
    scale = np.ones(16)
    scale[3] = 1.05
    figures = tracking.figures(ideal_currents(scale))
    assert figures["cell_to_branch_max_pct"] == pytest.approx(100 * (1.05 / 1.005 - 1), abs=1e-6)
    assert figures["null_code_min"] < 8.5 - 4


@pytest.mark.parametrize("branch", [0, 7])
def test_replica_shape_picks_the_worst_branch_in_either_order(branch):
    scale = np.ones(8)
    scale[branch] = 1.004
    scale[7 - branch] = 0.998
    figures = tracking.figures(ideal_currents(branch_scale=scale))
    assert figures["replica_shape_pct"] > 0.3


def test_garbled_currents_fail():
    with pytest.raises(MeasureError):
        tracking.figures(ideal_currents()[:-1])
    bad = ideal_currents()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        tracking.figures(bad)
    flipped = ideal_currents()
    flipped[48:64], flipped[16:32] = flipped[16:32].copy(), flipped[48:64].copy()
    with pytest.raises(MeasureError):
        tracking.figures(flipped)


def test_trim_codes_read_bits_lsb_first():
    time = np.array([0.0, 1e-9, 2e-9])
    high, low = np.full(3, 1.8), np.zeros(3)
    trims = [high, low, low, high] + [low, low, low, high]
    assert measure.trim_codes(time, trims, 1.8, 1.5e-9) == [9, 8]


def test_trim_codes_refuse_a_middle_level_and_a_short_record():
    time = np.array([0.0, 1e-9])
    middle = np.full(2, 0.9)
    with pytest.raises(MeasureError):
        measure.trim_codes(time, [middle] * 4, 1.8, 0.5e-9)
    with pytest.raises(RecordError):
        measure.trim_codes(time, [np.zeros(2)] * 4, 1.8, 2e-9)
    with pytest.raises(RecordError):
        measure.trim_codes(time, [np.zeros(2)] * 3, 1.8, 0.5e-9)
