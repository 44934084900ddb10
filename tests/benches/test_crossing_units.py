from pathlib import Path

import numpy as np
import pytest

from benches import crossing
from benches.records import MeasureError, RecordError
from post_script import run_post as run_script

ROOT = Path(__file__).resolve().parents[2]
VDD = 1.8
RAMP = 100e-12
CELL = 250e-6
UNIT = 15e-6

# (leaving switch's half point, arriving switch's half point) after the clock edge, by kind of move
TIMING = {
    "unit_to_out": (0.75e-9, 0.70e-9),
    "unit_to_outb": (0.70e-9, 0.73e-9),
    "cell_out_to_mid": (0.80e-9, 0.78e-9),
    "cell_out_to_outb": (0.80e-9, 0.82e-9),
    "cell_mid_to_out": (0.85e-9, 0.79e-9),
    "cell_mid_to_outb": (0.80e-9, 0.84e-9),
    "cell_outb_to_out": (0.81e-9, 0.80e-9),
    "cell_outb_to_mid": (0.80e-9, 0.85e-9),
}


def clock(time):
    # PULSE(0 {vdd} 1n 100p 100p 1.9n 4n)
    phase = np.mod(time - 1e-9, 4e-9)
    value = VDD * (np.clip(phase / 100e-12, 0, 1) - np.clip((phase - 2.0e-9) / 100e-12, 0, 1))
    return np.where(time < 1e-9, 0.0, value)


def ramp(time, centre):
    return np.clip((time - centre) / RAMP + 0.5, 0, 1)


def record(timing=TIMING, later=None, spacing=5e-12, stop=crossing.STOP_TIME):
    # every switch of a move ramps linearly, so its half point is the ramp's centre
    time = np.arange(0, stop, spacing)
    sequence = crossing.words()
    currents = {name: np.zeros_like(time) for name in crossing.switch_names()}
    for cell in range(16):
        currents[f"c{cell}_{crossing.cell_position(cell, sequence[0])}"] += CELL
    for unit in range(16):
        currents[f"u{unit}_out" if unit < sequence[0] % 16 else f"u{unit}_outb"] += UNIT

    for cycle in range(1, sequence.size):
        edge = crossing.FIRST_EDGE + cycle * crossing.PERIOD
        for kind, leaving, arriving, _ in crossing.moves(sequence[cycle - 1], sequence[cycle]):
            leave, arrive = timing[kind]
            if later is not None:
                arrive += later(cycle, kind)
            size = UNIT if kind.startswith("unit") else CELL
            currents[leaving] -= size * ramp(time, edge + leave)
            currents[arriving] += size * ramp(time, edge + arrive)
    return time, clock(time), currents


def expected(timing, kind, later=None):
    sequence = crossing.words()
    overlaps = []
    for cycle in range(crossing.LEAD_WORDS, sequence.size):
        found = [move for move in crossing.moves(sequence[cycle - 1], sequence[cycle]) if move[0] == kind]
        leave, arrive = timing[kind]
        if later is not None:
            arrive += later(cycle, kind)
        overlaps += [leave - arrive] * len(found)
    worst = min(overlaps)
    return worst * 1e12, max(0.0, -worst / RAMP) * 100


def test_every_kind_of_move_is_in_the_words():
    sequence = crossing.words()[crossing.LEAD_WORDS - 1:]
    kinds = {move[0] for index in range(1, sequence.size) for move in crossing.moves(sequence[index - 1], sequence[index])}
    assert kinds == set(crossing.UNIT_KINDS + crossing.CELL_KINDS)


def test_moves_of_one_step():
    # 119 (segment 7, split 7) to 161 (segment 10, split 1)
    found = crossing.moves(119, 161)
    kinds = [move[0] for move in found]
    assert kinds == ["cell_mid_to_out", "cell_outb_to_out", "cell_outb_to_out", "cell_outb_to_mid"] + ["unit_to_outb"] * 6
    assert found[0][1:3] == ("c7_mid", "c7_out")
    assert found[-1][1:3] == ("u6_out", "u6_outb")
    assert found[-1][3] == ("u6_out", "u6_outb")
    assert found[0][3] == ("c7_out", "c7_mid", "c7_outb")


def test_known_overlaps_and_dips():
    results = crossing.unit_figures(*record(), VDD)
    for kind in TIMING:
        overlap, dip = expected(TIMING, kind)
        assert results[f"overlap_{kind}_ps"] == pytest.approx(overlap, abs=0.5), kind
        assert results[f"dip_{kind}_pct"] == pytest.approx(dip, abs=0.2), kind
    assert results["overlap_worst_ps"] == pytest.approx(-50, abs=0.5)
    assert results["dip_worst_pct"] == pytest.approx(50, abs=0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_move_in_either_order(order):
    # the arriving switch of every unit move to outb comes later step by step, or earlier
    def later(cycle, kind):
        return (order * cycle % 68) * 0.5e-12 if kind == "unit_to_outb" else 0.0

    results = crossing.unit_figures(*record(later=later), VDD)
    overlap, dip = expected(TIMING, "unit_to_outb", later)
    assert overlap < -50
    assert results["overlap_unit_to_outb_ps"] == pytest.approx(overlap, abs=0.5)
    assert results["dip_unit_to_outb_pct"] == pytest.approx(dip, abs=0.2)
    assert results["overlap_worst_ps"] == pytest.approx(overlap, abs=0.5)


def test_lead_in_moves_are_not_judged():
    def later(cycle, kind):
        return 80e-12 if cycle < crossing.LEAD_WORDS else 0.0

    results = crossing.unit_figures(*record(later=later), VDD)
    assert results["overlap_worst_ps"] == pytest.approx(-50, abs=0.5)


def test_unequal_currents_use_the_smaller():
    # 30 ua leaves and 20 ua arrives 60 ps later: halves at 10 ua, the sum falls to 8 ua
    time = np.arange(0, 10e-9, 1e-12)
    edge = 2e-9
    leaving = 30e-6 * (1 - ramp(time, edge + 0.8e-9))
    arriving = 20e-6 * ramp(time, edge + 0.86e-9)
    overlap, dip = crossing.move_timing(time, leaving, arriving, leaving + arriving, edge)
    assert overlap == pytest.approx(RAMP / 6 - 60e-12, abs=0.2e-12)
    assert dip == pytest.approx(0.6, abs=0.002)

    # 20 ua leaves and 30 ua arrives
    leaving = 20e-6 * (1 - ramp(time, edge + 0.8e-9))
    arriving = 30e-6 * ramp(time, edge + 0.86e-9)
    overlap, dip = crossing.move_timing(time, leaving, arriving, leaving + arriving, edge)
    assert overlap == pytest.approx(RAMP / 6 - 60e-12, abs=0.2e-12)
    assert dip == pytest.approx(0.6, abs=0.002)


def test_switch_that_never_arrives_fails():
    time, clk, currents = record()
    currents["c10_mid"][:] = 0.0
    with pytest.raises(MeasureError):
        crossing.unit_figures(time, clk, currents, VDD)


def test_switch_late_by_a_period_fails():
    time = np.arange(0, 10e-9, 1e-12)
    edge = 2e-9
    leaving = 30e-6 * (1 - ramp(time, edge + 0.8e-9))
    arriving = 30e-6 * ramp(time, edge + 4.5e-9)
    with pytest.raises((MeasureError, RecordError)):
        crossing.move_timing(time, leaving, arriving, leaving + arriving, edge)


def test_short_record_fails():
    with pytest.raises(RecordError):
        crossing.unit_figures(*record(stop=274e-9), VDD)


def test_nan_fails():
    time, clk, currents = record()
    currents["u3_out"][1000] = np.nan
    with pytest.raises(RecordError):
        crossing.unit_figures(time, clk, currents, VDD)


# post script

def run_post(folder, vdd="1.8"):
    return run_script("crossing_units_post.py", folder, vdd=vdd, timeout=120)


def write_record(path, time, clk, currents, drop=None):
    columns = {"time": time, "clk": clk, **currents}
    if drop:
        del columns[drop]
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%.9e",
               header=" ".join(names), comments=" ")


def failed(result):
    return result.returncode != 0 and result.stdout == "" and result.stderr.strip() != ""


@pytest.fixture(scope="module")
def coarse():
    return record(spacing=20e-12)


def test_post(tmp_path, coarse):
    write_record(tmp_path / "crossing_units.txt", *coarse)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert len(values) == 18
    assert values["overlap_unit_to_out_ps"] == pytest.approx(50, abs=0.5)
    assert values["overlap_unit_to_outb_ps"] == pytest.approx(-30, abs=0.5)
    assert values["dip_unit_to_outb_pct"] == pytest.approx(30, abs=0.2)
    assert values["overlap_cell_outb_to_mid_ps"] == pytest.approx(-50, abs=0.5)
    assert values["dip_worst_pct"] == pytest.approx(50, abs=0.2)


def test_post_missing_column_fails(tmp_path, coarse):
    write_record(tmp_path / "crossing_units.txt", *coarse, drop="c7_mid")
    assert failed(run_post(tmp_path))


def test_post_garbled_row_fails(tmp_path, coarse):
    path = tmp_path / "crossing_units.txt"
    write_record(path, *coarse)
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert failed(run_post(tmp_path))


def test_post_early_stop_fails(tmp_path, coarse):
    time, clk, currents = coarse
    keep = time < 250e-9
    write_record(tmp_path / "crossing_units.txt", time[keep], clk[keep],
                 {name: value[keep] for name, value in currents.items()})
    assert failed(run_post(tmp_path))


def test_post_missing_file_fails(tmp_path):
    assert failed(run_post(tmp_path))


def test_post_without_supply_fails(tmp_path, coarse):
    write_record(tmp_path / "crossing_units.txt", *coarse)
    assert failed(run_post(tmp_path, vdd=None))
