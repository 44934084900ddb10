import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import crossing, transfer
from model.records import MeasureError, RecordError

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = ROOT / "benches" / "crossing_codes.inc"
VDD = 1.8
SPACING = 5e-12
# far-end differential swing at 4 ma into 25 ohm a side
SWING = 0.1
TAU = 60e-12


def clock(time):
    # PULSE(0 {vdd} 1n 100p 100p 1.9n 4n)
    phase = np.mod(time - 1e-9, 4e-9)
    rising = np.clip(phase / 100e-12, 0, 1)
    falling = np.clip((phase - 2.0e-9) / 100e-12, 0, 1)
    value = VDD * (rising - falling)
    return np.where(time < 1e-9, 0.0, value)


def record(delay_rise, delay_fall, area_rise, area_fall, per_step=None, stop=crossing.STOP_TIME):
    # ideal steps delayed by a first-order response, plus a glitch of known area for each boundary
    time = np.arange(0, stop, SPACING)
    words = crossing.words()
    levels = SWING * transfer.differential(words)
    counts = crossing.boundaries(words)
    output = np.full_like(time, levels[0])
    width = 80e-12
    for index, edge in enumerate(crossing.nominal_edges()):
        step = levels[index + 1] - levels[index]
        rising = step > 0
        delay = delay_rise if rising else delay_fall
        start = edge + delay - TAU
        after = time >= start
        output[after] += step * (1 - np.exp(-(time[after] - start) / TAU))

        area = (area_rise if rising else area_fall) * abs(counts[index])
        if per_step is not None:
            area = per_step(index, counts[index])
        centre = edge + delay + 0.3e-9
        output += area * np.exp(-0.5 * ((time - centre) / width) ** 2) / (width * np.sqrt(2 * np.pi))
    return time, clock(time), output


def test_words_cross_one_to_three_boundaries_both_ways():
    counts = crossing.boundaries(crossing.words())
    assert set(counts.tolist()) == {-3, -2, -1, 2, 3}
    steps = np.diff(crossing.words())
    assert np.all(np.abs(steps[np.abs(steps) == 42]) == 42)
    assert np.min(np.abs(steps)) < 42


@pytest.mark.parametrize("delays, areas", [
    ((0.80e-9, 0.85e-9), (1.0e-12, -0.6e-12)),
    ((0.85e-9, 0.80e-9), (0.3e-12, -1.1e-12)),
])
def test_known_area_and_delay(delays, areas):
    time, clk, output = record(*delays, *areas)
    results, _, _ = crossing.figures(time, clk, output, VDD)
    assert results["area_rise_mvns"] == pytest.approx(areas[0] * 1e12, abs=0.01)
    assert results["area_fall_mvns"] == pytest.approx(areas[1] * 1e12, abs=0.01)
    assert results["delay_rise_ns"] == pytest.approx(delays[0] * 1e9, abs=1e-3)
    assert results["delay_fall_ns"] == pytest.approx(delays[1] * 1e9, abs=1e-3)
    assert results["delay_skew_ps"] == pytest.approx((delays[0] - delays[1]) * 1e12, abs=1)
    assert results["area_worst_mvns"] == pytest.approx(max(abs(value) for value in areas) * 1e12, abs=0.01)
    assert results["residual_rise_mvns"] < 0.01


def test_no_glitch_reads_zero():
    time, clk, output = record(0.8e-9, 0.8e-9, 0.0, 0.0)
    results, _, _ = crossing.figures(time, clk, output, VDD)
    assert abs(results["area_rise_mvns"]) < 0.01
    assert abs(results["area_fall_mvns"]) < 0.01


def test_area_scales_with_boundaries_crossed():
    time, clk, output = record(0.8e-9, 0.8e-9, 0.5e-12, -0.5e-12)
    _, steps, areas = crossing.figures(time, clk, output, VDD)
    counts = crossing.boundaries(crossing.words())
    glitch = areas + 0.8e-9 * steps
    for count in (1, 2, 3):
        for sign in (1, -1):
            chosen = counts == sign * count
            np.testing.assert_allclose(glitch[chosen], sign * count * 0.5e-12, atol=0.01e-12)


def test_area_once_a_step_is_not_read_as_once_a_boundary():
    # the same area on every step, whatever it crosses, does not fit a term per boundary
    time, clk, output = record(0.8e-9, 0.8e-9, 0.0, 0.0, per_step=lambda index, count: np.sign(count) * 1e-12)
    results, _, _ = crossing.figures(time, clk, output, VDD)
    assert results["residual_rise_mvns"] > 0.1


def test_swapped_outputs_fail():
    time, clk, output = record(0.8e-9, 0.8e-9, 0.5e-12, -0.5e-12)
    with pytest.raises(MeasureError):
        crossing.figures(time, clk, -output, VDD)


def test_stopped_clock_fails():
    time, clk, output = record(0.8e-9, 0.8e-9, 0.5e-12, -0.5e-12)
    clk[time > 100e-9] = 0.0
    with pytest.raises(MeasureError):
        crossing.figures(time, clk, output, VDD)


def test_short_record_fails():
    time, clk, output = record(0.8e-9, 0.8e-9, 0.5e-12, -0.5e-12, stop=200e-9)
    with pytest.raises(RecordError):
        crossing.figures(time, clk, output, VDD)


def test_flat_output_fails():
    time, clk, output = record(0.8e-9, 0.8e-9, 0.0, 0.0)
    with pytest.raises(MeasureError):
        crossing.figures(time, clk, np.zeros_like(output), VDD)


def test_nan_fails():
    time, clk, output = record(0.8e-9, 0.8e-9, 0.0, 0.0)
    output[5000] = np.nan
    with pytest.raises(RecordError):
        crossing.figures(time, clk, output, VDD)


def test_fit_needs_two_boundary_counts():
    steps = np.array([0.01, 0.02, 0.03])
    with pytest.raises(MeasureError):
        crossing.fit_direction(steps, -0.8e-9 * steps, np.array([2, 2, 2]))


def test_include_is_the_generator_output():
    assert INCLUDE.read_text() == crossing.code_sources()


def test_first_code_change_meets_the_retiming_edge():
    text = crossing.code_sources()
    # word 43 after word 1 turns on cell 1 and lifts the split to 11 sixteenths
    assert "VA1 A1 0 PWL(\n+ 0 0 41.2n 0 41.3n {vdd}" in text
    edge = crossing.nominal_edges()[0]
    assert 41.3e-9 < edge - 1.5e-9
    assert edge == pytest.approx(43.05e-9, abs=1e-15)


# post script

def run_post(folder, vdd="1.8"):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "benches/crossing_post.py"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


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
    write_record(tmp_path / "crossing.txt", *record(0.82e-9, 0.84e-9, 0.9e-12, -0.4e-12))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["area_rise_mvns"]) == pytest.approx(0.9, abs=0.01)
    assert float(values["area_fall_mvns"]) == pytest.approx(-0.4, abs=0.01)
    assert float(values["delay_skew_ps"]) == pytest.approx(-20, abs=1)


def test_post_missing_column_fails(tmp_path):
    write_record(tmp_path / "crossing.txt", *record(0.8e-9, 0.8e-9, 0.0, 0.0), drop="outn")
    assert failed(run_post(tmp_path))


def test_post_garbled_row_fails(tmp_path):
    path = tmp_path / "crossing.txt"
    write_record(path, *record(0.8e-9, 0.8e-9, 0.0, 0.0))
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert failed(run_post(tmp_path))


def test_post_missing_file_fails(tmp_path):
    assert failed(run_post(tmp_path))


def test_post_without_supply_fails(tmp_path):
    write_record(tmp_path / "crossing.txt", *record(0.8e-9, 0.8e-9, 0.0, 0.0))
    assert failed(run_post(tmp_path, vdd=None))
