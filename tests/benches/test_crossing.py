import re
from pathlib import Path

import numpy as np
import pytest

from benches import crossing
from benches.records import MeasureError, RecordError
from model import tone, transfer
from post_script import run_post as run_script

ROOT = Path(__file__).resolve().parents[2]
INCLUDE = ROOT / "benches" / "crossing_codes.inc"
VDD = 1.8
SPACING = 5e-12
# far-end differential swing at 4 ma into 25 ohm a side
SWING = 0.1
TAU = 60e-12
WIDTH = 80e-12


def clock(time):
    # PULSE(0 {vdd} 1n 100p 100p 1.9n 4n)
    phase = np.mod(time - 1e-9, 4e-9)
    rising = np.clip(phase / 100e-12, 0, 1)
    falling = np.clip((phase - 2.0e-9) / 100e-12, 0, 1)
    value = VDD * (rising - falling)
    return np.where(time < 1e-9, 0.0, value)


def pulse(time, centre, area):
    return area * np.exp(-0.5 * ((time - centre) / WIDTH) ** 2) / (WIDTH * np.sqrt(2 * np.pi))


def record(delay_rise, delay_fall, constant, planted=None, glitch_at=0.3e-9, stop=crossing.STOP_TIME):
    # each word steps after its own delay with a first-order edge, then a pulse of known area follows
    time = np.arange(0, stop, SPACING)
    levels = SWING * transfer.differential(crossing.words())
    output = np.full_like(time, levels[0])
    for cycle in range(1, levels.size):
        edge = crossing.FIRST_EDGE + cycle * crossing.PERIOD
        step = levels[cycle] - levels[cycle - 1]
        delay = delay_rise if step > 0 else delay_fall
        start = edge + delay - TAU
        after = time >= start
        output[after] += step * (1 - np.exp(-(time[after] - start) / TAU))

        area = constant
        analysed = cycle - crossing.LEAD_WORDS
        if planted is not None and analysed >= 0:
            area += planted[analysed]
        output += pulse(time, edge + delay + glitch_at, area)
    return time, clock(time), output


def ideal_steps():
    return SWING * np.diff(transfer.differential(crossing.words()[crossing.LEAD_WORDS - 1:]))


def test_words_are_the_top_benchs_one_a_clock():
    sequence = crossing.words()
    assert sequence.size == crossing.LEAD_WORDS + crossing.STEP_COUNT == 80
    np.testing.assert_array_equal(sequence[crossing.LEAD_WORDS:], tone.analysed_words()[:64])
    np.testing.assert_array_equal(sequence[:crossing.LEAD_WORDS], tone.words()[:16])
    assert np.all(np.diff(sequence) != 0)
    counts = crossing.boundaries(sequence[crossing.LEAD_WORDS - 1:])
    assert set(counts.tolist()) == {-3, -2, -1, 0, 1, 2, 3}
    assert crossing.nominal_edges().size == 65


@pytest.mark.parametrize("delays, constant", [
    ((0.80e-9, 0.85e-9), 0.3e-12),
    ((0.85e-9, 0.80e-9), -0.5e-12),
])
def test_known_delays_and_constant(delays, constant):
    results, steps, _, _ = crossing.figures(*record(*delays, constant), VDD)
    np.testing.assert_allclose(steps, ideal_steps(), rtol=1e-4)
    assert results["delay_rise_ns"] == pytest.approx(delays[0] * 1e9, abs=1e-3)
    assert results["delay_fall_ns"] == pytest.approx(delays[1] * 1e9, abs=1e-3)
    assert results["constant_mvns"] == pytest.approx(constant * 1e12, abs=0.005)
    assert results["delay_skew_ps"] == pytest.approx(50, abs=1)
    assert results["residual_mvns"] < 0.005
    assert results["residual_worst_mvns"] < 0.01


def test_swapped_directions_give_the_same_skew():
    first, _, _, _ = crossing.figures(*record(0.82e-9, 0.86e-9, 0.0), VDD)
    second, _, _, _ = crossing.figures(*record(0.86e-9, 0.82e-9, 0.0), VDD)
    assert first["delay_skew_ps"] == pytest.approx(40, abs=1)
    assert second["delay_skew_ps"] == pytest.approx(first["delay_skew_ps"], abs=0.5)
    assert first["delay_rise_ns"] == pytest.approx(second["delay_fall_ns"], abs=1e-3)


def expected_residual(planted):
    steps = ideal_steps()
    rising = steps > 0
    matrix = np.column_stack([np.where(rising, -steps, 0), np.where(rising, 0, -steps), np.ones_like(steps)])
    solution, _, _, _ = np.linalg.lstsq(matrix, planted, rcond=None)
    left = planted - matrix @ solution
    return np.sqrt(np.mean(left ** 2)) * 1e12, np.max(np.abs(left)) * 1e12


def test_planted_residual_is_recovered():
    # an area on the steps that cross three boundaries, which no delay or constant carries
    counts = np.abs(crossing.boundaries(crossing.words()[crossing.LEAD_WORDS - 1:]))
    planted = np.where(counts == 3, 0.6e-12, 0.0)
    rms, worst = expected_residual(planted)
    assert rms > 0.2

    results, _, _, _ = crossing.figures(*record(0.8e-9, 0.8e-9, 0.0, planted), VDD)
    assert results["residual_mvns"] == pytest.approx(rms, rel=0.01)
    assert results["residual_worst_mvns"] == pytest.approx(worst, rel=0.01)

    doubled, _, _, _ = crossing.figures(*record(0.8e-9, 0.8e-9, 0.0, 2 * planted), VDD)
    assert doubled["residual_mvns"] == pytest.approx(2 * rms, rel=0.01)


def test_area_late_in_the_period_is_not_taken_as_level():
    # a pulse between half and three quarters of the period still counts in full
    results, _, _, _ = crossing.figures(*record(0.8e-9, 0.8e-9, 0.4e-12, glitch_at=1.6e-9), VDD)
    assert results["constant_mvns"] == pytest.approx(0.4, abs=0.005)
    assert results["delay_rise_ns"] == pytest.approx(0.8, abs=1e-3)


def test_fit_needs_both_directions():
    steps = np.array([0.01, 0.02, 0.03, -0.01])
    with pytest.raises(MeasureError):
        crossing.fit_delays(steps, -0.8e-9 * steps)


def test_swapped_outputs_fail():
    time, clk, output = record(0.8e-9, 0.8e-9, 0.0)
    with pytest.raises(MeasureError):
        crossing.figures(time, clk, -output, VDD)


def test_stopped_clock_fails():
    time, clk, output = record(0.8e-9, 0.8e-9, 0.0)
    clk[time > 100e-9] = 0.0
    with pytest.raises(MeasureError):
        crossing.figures(time, clk, output, VDD)


def test_short_record_fails():
    with pytest.raises(RecordError):
        crossing.figures(*record(0.8e-9, 0.8e-9, 0.0, stop=274e-9), VDD)


def test_flat_output_fails():
    time, clk, output = record(0.8e-9, 0.8e-9, 0.0)
    with pytest.raises(MeasureError):
        crossing.figures(time, clk, np.zeros_like(output), VDD)


def test_nan_fails():
    time, clk, output = record(0.8e-9, 0.8e-9, 0.0)
    output[5000] = np.nan
    with pytest.raises(RecordError):
        crossing.figures(time, clk, output, VDD)


def test_include_is_the_generator_output():
    assert INCLUDE.read_text() == crossing.code_sources()


def test_first_code_change_meets_its_retiming_edge():
    text = crossing.code_sources()
    # word 43 after word 1 puts cells 0 and 1 on out and cell 2 on mid
    assert "VA1 A1 0 PWL(\n+ 0 0 5.2n 0 5.3n {vdd}" in text
    assert "VM2 M2 0 PWL(\n+ 0 0 5.2n 0 5.3n {vdd}" in text
    edge = crossing.FIRST_EDGE + crossing.PERIOD
    assert edge == pytest.approx(7.05e-9, abs=1e-15)
    assert 5.3e-9 < edge - 1.5e-9


@pytest.mark.parametrize("deck", ["crossing.sp", "crossing_units.sp"])
def test_deck_runs_to_the_stop_time(deck):
    text = (ROOT / "benches" / deck).read_text()
    # the deck checks a little short of its stop, since the last time point can fall a hair below it
    assert re.search(rf"^tran \S+ {crossing.STOP_TIME * 1e9:.1f}n( .*)?$", text, re.MULTILINE)
    assert f"if last < {(crossing.STOP_TIME - 0.1e-9) * 1e9:.1f}n" in text
    assert "crossing_codes.inc" in text


# post script

def run_post(folder, vdd="1.8"):
    return run_script("crossing_post.py", folder, vdd=vdd)


def write_record(path, time, clk, output, drop=None):
    columns = {"time": time, "clk": clk, "outp": VDD - 0.1 - output / 2, "outn": VDD - 0.1 + output / 2}
    if drop:
        del columns[drop]
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%.15e",
               header=" ".join(names), comments=" ")


def failed(result):
    return result.returncode != 0 and result.stdout == "" and result.stderr.strip() != ""


def test_post(tmp_path):
    write_record(tmp_path / "crossing.txt", *record(0.84e-9, 0.82e-9, -0.2e-12))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert set(values) == {"residual_mvns", "residual_worst_mvns", "delay_rise_ns", "delay_fall_ns",
                           "delay_skew_ps", "constant_mvns", "split_delays_mvns", "split_units_mid_mvns",
                           "split_cells_mvns"}
    assert values["delay_rise_ns"] == pytest.approx(0.84, abs=1e-3)
    assert values["delay_fall_ns"] == pytest.approx(0.82, abs=1e-3)
    assert values["delay_skew_ps"] == pytest.approx(20, abs=1)
    assert values["constant_mvns"] == pytest.approx(-0.2, abs=0.005)
    assert values["residual_mvns"] < 0.005


def test_post_missing_column_fails(tmp_path):
    write_record(tmp_path / "crossing.txt", *record(0.8e-9, 0.8e-9, 0.0), drop="outn")
    assert failed(run_post(tmp_path))


def test_post_garbled_row_fails(tmp_path):
    path = tmp_path / "crossing.txt"
    write_record(path, *record(0.8e-9, 0.8e-9, 0.0))
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert failed(run_post(tmp_path))


def test_post_early_stop_fails(tmp_path):
    write_record(tmp_path / "crossing.txt", *record(0.8e-9, 0.8e-9, 0.0, stop=250e-9))
    assert failed(run_post(tmp_path))


def test_post_missing_file_fails(tmp_path):
    assert failed(run_post(tmp_path))


def test_post_without_supply_fails(tmp_path):
    write_record(tmp_path / "crossing.txt", *record(0.8e-9, 0.8e-9, 0.0))
    assert failed(run_post(tmp_path, vdd=None))


# split of the residual by what moves
def split_case(unit_area=0.0, cell_area=0.0):
    sequence = crossing.words()[crossing.LEAD_WORDS - 1:]
    previous, word = sequence[:-1], sequence[1:]
    steps = SWING * np.diff(transfer.differential(sequence))
    units, cells = crossing.move_features(previous, word)
    areas = -0.7e-9 * steps + 0.1e-12 + unit_area * units[:, 0] + cell_area * cells[:, 3]
    return steps, areas, previous, word


def test_split_of_delays_alone_is_zero():
    split = crossing.residual_split(*split_case())
    assert max(split) < 1e-18


def test_split_finds_the_unit_term():
    # 1 mv ns per unit of full scale moved to out, far more than the delays leave
    split = crossing.residual_split(*split_case(unit_area=1e-12 / 0.1))
    assert split[0] > 20 * split[1]
    assert split[1] < 1e-16


def test_split_finds_a_cell_term():
    split = crossing.residual_split(*split_case(cell_area=1e-12))
    assert split[0] > 1e-15
    assert split[2] < 1e-17


def test_unit_moves_follow_the_split_bits():
    units, cells = crossing.move_features(np.array([16 * 3 + 2, 16 * 3 + 9]), np.array([16 * 3 + 9, 16 * 5 + 4]))
    steps = transfer.design_steps()
    assert units[0, 0] == pytest.approx(7 * steps[3] / 16)
    assert units[0, 1] == 0
    assert units[1, 1] == pytest.approx(5 * steps[5] / 16)
    assert units[1, 2] == pytest.approx(steps[5] - steps[3])
    # cell 3 leaves mid to out, cell 4 goes from outb to out, cell 5 joins mid from outb
    kinds = dict(zip(crossing.CELL_KINDS, cells[1]))
    assert kinds["cell_mid_to_out"] == pytest.approx(steps[3])
    assert kinds["cell_outb_to_out"] == pytest.approx(steps[4])
    assert kinds["cell_outb_to_mid"] == pytest.approx(steps[5])
    assert kinds["cell_out_to_mid"] == 0


def test_split_with_unequal_counts_fails():
    steps, areas, previous, word = split_case()
    with pytest.raises(MeasureError):
        crossing.residual_split(steps[:-1], areas, previous, word)


def test_split_of_too_few_steps_fails():
    steps, areas, previous, word = split_case()
    with pytest.raises(MeasureError):
        crossing.residual_split(steps[:20], areas[:20], previous[:20], word[:20])
