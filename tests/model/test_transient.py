import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import crossing
from benches.records import MeasureError, RecordError
from model import sfdr, tone, transfer, transient

ROOT = Path(__file__).resolve().parents[2]
SPACING = 10e-12
SWING = 0.1
TAU = 60e-12
WIDTH = 80e-12
START = tone.ANALYSIS_START - 3 * tone.CLOCK_PERIOD


def moves():
    sequence = tone.words()[tone.WARMUP_SAMPLES - 1:]
    return sequence[:-1], sequence[1:]


def planted(unit=0.0, cell=0.0, kind=3):
    units, cells = crossing.move_features(*moves())
    return unit * units[:, 0] + cell * cells[:, kind]


def top_record(delays=(0.7e-9, 0.75e-9), areas=None, stop=None):
    # far-end differential of the tone: each sample steps after its direction's delay with a
    # first-order edge, then a pulse of the planted area follows
    stop = tone.ANALYSIS_START + tone.ANALYSIS_LENGTH + 1e-9 if stop is None else stop
    time = np.arange(START, stop, SPACING)
    sequence = tone.words()
    levels = SWING * transfer.differential(sequence)
    first = tone.WARMUP_SAMPLES - 4
    output = np.full_like(time, levels[first])
    for sample in range(first + 1, sequence.size):
        edge = tone.ANALYSIS_START + (sample - tone.WARMUP_SAMPLES) * tone.CLOCK_PERIOD
        step = levels[sample] - levels[sample - 1]
        delay = delays[0] if step > 0 else delays[1]
        after = time >= edge + delay - TAU
        output[after] += step * (1 - np.exp(-(time[after] - edge - delay + TAU) / TAU))
        analysed = sample - tone.WARMUP_SAMPLES
        if areas is not None and analysed >= 0:
            centre = edge + delay + 0.3e-9
            output += areas[analysed] * np.exp(-0.5 * ((time - centre) / WIDTH) ** 2) / (WIDTH * np.sqrt(2 * np.pi))
    return time, output


def split_of(time, output):
    steps, areas, levels = transient.sample_areas(time, output)
    return transient.split(steps, areas, levels, *moves())


def test_the_fit_returns_each_planted_term():
    steps = SWING * np.diff(transfer.differential(tone.words()[tone.WARMUP_SAMPLES - 1:]))
    matrix = transient.features(steps, *moves())[-1]
    truth = np.linspace(-2, 3, matrix.shape[1]) * np.abs(matrix).max(axis=0) ** -1 * 1e-12
    chosen = np.arange(steps.size) % 2 == 0
    np.testing.assert_allclose(transient.fit(matrix, matrix @ truth, chosen), truth, rtol=1e-9)


def test_delays_alone_leave_no_residual():
    results = split_of(*top_record())
    for name in transient.SETS:
        assert results[f"residual_{name}_mvns"] < 0.01
    assert results["delay_rise_delays_ns"] == pytest.approx(0.7, abs=2e-3)
    assert results["delay_fall_delays_ns"] == pytest.approx(0.75, abs=2e-3)


@pytest.mark.parametrize("unit, cell, caught_by", [(10e-12, 0.0, "units_mid"), (0.0, 20e-12, "cells")])
def test_each_set_takes_up_its_own_term(unit, cell, caught_by):
    results = split_of(*top_record(areas=planted(unit, cell)))
    assert results["residual_delays_mvns"] > 0.1
    assert results[f"residual_{caught_by}_mvns"] < 0.02 * results["residual_delays_mvns"]
    assert results["residual_cells_mvns"] < 0.02 * results["residual_delays_mvns"]


def test_a_larger_term_leaves_a_larger_residual_and_a_lower_sfdr():
    small = split_of(*top_record(areas=planted(cell=2e-12)))
    large = split_of(*top_record(areas=planted(cell=8e-12)))
    assert large["residual_delays_mvns"] == pytest.approx(4 * small["residual_delays_mvns"], rel=0.05)
    assert large["sfdr_delays_db"] < small["sfdr_delays_db"]


def test_the_synthesis_lags_each_step_by_its_directions_delay():
    record = transient.synthesize([0.0, 1.0, 0.0], 0.6e-9, 0.9e-9, [0.0, 0.0])
    tick = tone.CLOCK_PERIOD / sfdr.POINTS_PER_SAMPLE
    assert np.count_nonzero(record[:16] == 0.0) == 2 and record[2] == pytest.approx(0.6)
    assert np.count_nonzero(record[16:] == 1.0) == 3 and record[19] == pytest.approx(0.6)
    area = transient.synthesize([0.0, 1.0], 0.0, 0.0, [2e-12])
    assert (area - 1.0).sum() * tick == pytest.approx(2e-12)


def test_a_short_record_fails():
    with pytest.raises(RecordError):
        split_of(*top_record(stop=tone.ANALYSIS_START + 100 * tone.CLOCK_PERIOD))


def test_swapped_outputs_fail():
    time, output = top_record()
    with pytest.raises(MeasureError):
        split_of(time, -output)


def test_too_few_samples_fail():
    steps, areas, levels = transient.sample_areas(*top_record())
    previous, word = moves()
    with pytest.raises(MeasureError):
        transient.split(steps[:100], areas[:100], levels[:101], previous[:100], word[:100])


def write_top(folder, time, output):
    folder.mkdir(parents=True)
    columns = {"time": time, "outp": 1.7 - output / 2, "outn": 1.7 + output / 2}
    np.savetxt(folder / "top.txt", np.column_stack(list(columns.values())), fmt="%.12e",
               header=" ".join(columns), comments=" ")


def run_split(folder, *corners):
    return subprocess.run([sys.executable, "-m", "model.transient", str(folder), *corners], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_the_command_prints_the_split_and_fails_on_a_garbled_record(tmp_path):
    write_top(tmp_path / "tt", *top_record())
    result = run_split(tmp_path, "tt")
    assert result.returncode == 0, result.stderr
    assert "tt residual_cells_mvns = " in result.stdout

    path = tmp_path / "tt" / "top.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_split(tmp_path, "tt")
    assert result.returncode != 0 and "tt:" in result.stderr


def test_the_command_fails_on_a_missing_corner(tmp_path):
    assert run_split(tmp_path, "tt").returncode != 0
