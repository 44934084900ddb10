import numpy as np
import pytest

from benches import measure
from benches.records import MeasureError, RecordError
from post_script import run_post

VDD = 1.8
EDGE = 0.1e-9


def clock(time):
    # high until 2 ns, then a 20 ns period with 100 ps edges
    phase = np.mod(time - 2e-9, 20e-9)
    falling = np.clip(1 - phase / EDGE, 0, 1)
    rising = np.clip((phase - 10e-9) / EDGE, 0, 1) * (phase < 20e-9 - EDGE)
    level = np.where(phase < 10e-9, falling, rising)
    return VDD * np.where(time < 2e-9, 1.0, level)


def decision(time, moves):
    # moves: (comparison, delay after its strobe at 22 + 40k ns, level after it)
    value = np.zeros_like(time)
    for comparison, delay, level in sorted(moves):
        at = 22e-9 + 40e-9 * comparison + delay
        value = np.where(time >= at, VDD * level, value)
    return value


def record(folder, moves, comparisons=3, columns=("time", "ckc", "cmp")):
    time = np.arange(0, 31.6e-9 + 40e-9 * (comparisons - 1), 10e-12)
    table = {"time": time, "ckc": clock(time), "cmp": decision(time, moves)}
    lines = [" ".join(columns)]
    lines += [" ".join(f"{table[name][i]:.9e}" for name in columns) for i in range(time.size)]
    (folder / "cmp_search.txt").write_text("\n".join(lines) + "\n")


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.mark.parametrize("first, second", [(1.2e-9, 3.4e-9), (3.4e-9, 1.2e-9)])
def test_worst_settling_either_order(tmp_path, first, second):
    record(tmp_path, [(0, first, 1), (2, second, 0)])
    result = figures(run_post("cmp_search_post.py", tmp_path))
    # from the clock's 50% crossing, half an edge after the strobe starts
    assert result["cmp_settle_ns"] == pytest.approx(3.4 - 0.05, abs=0.01)


def test_unchanged_decision_is_not_a_delay(tmp_path):
    # comparison 1 keeps the 1 of comparison 0, so only the move at 0.8 ns counts
    record(tmp_path, [(0, 0.8e-9, 1)])
    result = figures(run_post("cmp_search_post.py", tmp_path))
    assert result["cmp_settle_ns"] == pytest.approx(0.8 - 0.05, abs=0.01)


def test_move_after_the_read_is_not_counted():
    time = np.arange(0, 72e-9, 10e-12)
    late = decision(time, [(0, 9.8e-9, 1)])
    with pytest.raises(MeasureError):
        measure.decision_settle_ns(time, clock(time), late, VDD / 2, [22e-9], 9.5e-9)


def test_no_move_fails(tmp_path):
    record(tmp_path, [])
    assert run_post("cmp_search_post.py", tmp_path).returncode != 0


def test_missing_column_fails(tmp_path):
    record(tmp_path, [(0, 1e-9, 1)], columns=("time", "cmp"))
    result = run_post("cmp_search_post.py", tmp_path)
    assert result.returncode != 0
    assert "ckc" in result.stderr


def test_missing_record_fails(tmp_path):
    assert run_post("cmp_search_post.py", tmp_path).returncode != 0


def test_record_without_clock_edges_fails():
    time = np.arange(0, 40e-9, 10e-12)
    flat = np.full_like(time, VDD)
    with pytest.raises((MeasureError, RecordError)):
        measure.decision_settle_ns(time, flat, decision(time, [(0, 1e-9, 1)]), VDD / 2, [22e-9], 9.5e-9)
