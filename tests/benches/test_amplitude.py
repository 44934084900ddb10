import importlib.util
from pathlib import Path

import numpy as np
import pytest

from benches import amplitude
from benches.records import MeasureError, RecordError
from model import sfdr, tone, transfer

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("fs255_post", ROOT / "benches" / "fs255_post.py")
fs255_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(fs255_post)

FULL_SCALE = 0.159
COLUMNS = ["time", "clk_cal", "rst_n", "ready", "outp", "outn", "ivdd"]


def tone_samples(first_scale=1.0, full_scale=FULL_SCALE, offset=2e-3):
    ideal = transfer.differential(tone.analysed_words())
    scale = np.full(ideal.shape, full_scale)
    scale[amplitude.cycle_window(0)] *= first_scale
    return scale * ideal + offset


def write_record(folder, samples, sign=1):
    # a held staircase on the resampling grid, with one sample of margin either side
    step = tone.CLOCK_PERIOD / sfdr.POINTS_PER_SAMPLE
    held = sfdr.zero_order_hold(samples)
    held = np.concatenate([np.full(sfdr.POINTS_PER_SAMPLE, held[0]), held,
                           np.full(sfdr.POINTS_PER_SAMPLE, held[-1])])
    time = tone.ANALYSIS_START + (np.arange(held.size) - sfdr.POINTS_PER_SAMPLE) * step
    outp = 1.7 - sign * held / 2
    outn = 1.7 + sign * held / 2
    ones = np.ones_like(time)
    table = np.column_stack([time, ones, ones, ones, outp, outn, 5e-3 * ones])
    path = Path(folder) / "top.txt"
    np.savetxt(path, table, header=" ".join(COLUMNS), comments="")
    return path


def test_equal_cycles_give_zero():
    samples = tone_samples()
    record = sfdr.zero_order_hold(samples)
    results = amplitude.first_last(record)
    assert results["first_last_pct"] == pytest.approx(0, abs=1e-9)
    assert results["full_scale_mv"] == pytest.approx(1e3 * FULL_SCALE, rel=1e-9)


@pytest.mark.parametrize("first_scale", [1.0005, 0.9995])
def test_known_ratio_and_its_sign(first_scale):
    record = sfdr.zero_order_hold(tone_samples(first_scale))
    assert amplitude.first_last(record)["first_last_pct"] == pytest.approx(100 * (first_scale - 1), abs=1e-9)


def test_only_the_settled_quarter_counts():
    samples = tone_samples()
    record = sfdr.zero_order_hold(samples).reshape(tone.ANALYSED_SAMPLES, sfdr.POINTS_PER_SAMPLE)
    record[amplitude.cycle_window(0), :4] *= 3
    assert amplitude.first_last(record.ravel())["first_last_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first_scale", [0.5, 2.0])
def test_twofold_step_fails_the_limit(first_scale):
    pct = amplitude.first_last(sfdr.zero_order_hold(tone_samples(first_scale)))["first_last_pct"]
    assert pct == pytest.approx(100 * (first_scale - 1), abs=1e-9)
    assert not amplitude.within_limit(pct)


def test_limit_is_inclusive_and_symmetric():
    assert amplitude.within_limit(0.1)
    assert amplitude.within_limit(-0.1)
    assert not amplitude.within_limit(0.1001)
    assert not amplitude.within_limit(-0.1001)


def test_inverted_tone_fails():
    with pytest.raises(MeasureError, match="sign"):
        amplitude.first_last(-sfdr.zero_order_hold(tone_samples()))


def test_short_or_non_finite_record_fails():
    record = sfdr.zero_order_hold(tone_samples())
    with pytest.raises(RecordError):
        amplitude.first_last(record[:-1])
    record[100] = np.nan
    with pytest.raises(RecordError):
        amplitude.first_last(record)


def test_cycle_windows_cover_the_record():
    assert amplitude.cycle_window(0) == slice(0, 12)
    assert amplitude.cycle_window(tone.CYCLES - 1) == slice(244, 256)
    with pytest.raises(ValueError):
        amplitude.cycle_window(tone.CYCLES)


def test_post_reads_a_known_record(tmp_path, capsys):
    write_record(tmp_path, tone_samples(1.0005))
    assert fs255_post.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "first_last_pct = 0.05" in out
    assert "full_scale_mv = 159" in out


@pytest.mark.parametrize("first_scale", [0.5, 2.0])
def test_post_fails_a_twofold_step(tmp_path, capsys, first_scale):
    write_record(tmp_path, tone_samples(first_scale))
    assert fs255_post.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "first_last_pct" in captured.out
    assert "more than 0.1%" in captured.err


def test_post_fails_swapped_outputs(tmp_path, capsys):
    write_record(tmp_path, tone_samples(), sign=-1)
    assert fs255_post.main([str(tmp_path)]) == 1
    assert "sign" in capsys.readouterr().err


def test_post_fails_a_missing_record(tmp_path, capsys):
    assert fs255_post.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_post_fails_a_garbled_record(tmp_path, capsys):
    path = write_record(tmp_path, tone_samples())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert fs255_post.main([str(tmp_path)]) == 1
    assert "bad number" in capsys.readouterr().err


def test_post_fails_a_record_that_stops_early(tmp_path, capsys):
    path = write_record(tmp_path, tone_samples())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2000]) + "\n")
    assert fs255_post.main([str(tmp_path)]) == 1
    assert "window needs" in capsys.readouterr().err
