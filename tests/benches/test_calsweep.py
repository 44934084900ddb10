import numpy as np
import pytest

from benches import calsweep
from benches.records import MeasureError, RecordError

BRANCHES = np.array([38.6, 114.4, 185.7, 250.0, 304.6, 347.5, 377.1, 392.1])


def run(steps_ok=1, tight=1, error=0.5, margin=4.0, cal_err=0, scale=1.0, branch_scale=None):
    values = {"steps_ok": steps_ok, "steps_ok_tight": tight, "step_error_pct": error,
              "margin_steps": margin, "cal_err": cal_err}
    branches = BRANCHES * scale
    if branch_scale is not None:
        branches = branches * branch_scale
    values.update({f"replica_b{branch}_ua": current for branch, current in enumerate(branches)})
    return values


def write_run(folder, values, extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    text = "".join(f"{name} = {value}\n" for name, value in values.items()) + extra
    (folder / calsweep.RESULT_FILE).write_text(text)


def write_failure(folder, reason):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / calsweep.FAILURE_FILE).write_text(reason)


def test_counts_and_worst_values():
    runs = [run(), run(steps_ok=0, tight=0, error=2.1, margin=-1.5, cal_err=1),
            run(tight=0, error=0.9, margin=2.5)]
    summary = calsweep.summarise(runs)
    assert summary["runs"] == 3
    assert summary["steps_ok"] == 2
    assert summary["steps_ok_tight"] == 1
    assert summary["step_error_pct"] == pytest.approx(2.1)
    assert summary["margin_steps"] == pytest.approx(-1.5)
    assert summary["cal_err"] == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_in_both_orders(order):
    runs = [run(error=0.4, margin=5.0), run(error=1.2, margin=-0.3)]
    summary = calsweep.summarise([runs[index] for index in order])
    assert summary["step_error_pct"] == pytest.approx(1.2)
    assert summary["margin_steps"] == pytest.approx(-0.3)


def test_branch_spread():
    # every branch 1% apart in two runs: sigma over mean is 0.7071% of 1.0 and 1.0/1.01 alike
    runs = [run(scale=1.0), run(scale=1.01)]
    summary = calsweep.summarise(runs)
    expected = 100 * np.std([1.0, 1.01], ddof=1) / np.mean([1.0, 1.01])
    np.testing.assert_allclose(summary["replica_sigma_pct"], expected, rtol=1e-9)
    # a common scale leaves every share unchanged
    np.testing.assert_allclose(summary["replica_share_sigma_pct"], 0, atol=1e-9)


def test_one_branch_spread_shows_in_its_share():
    moved = np.ones(8)
    moved[3] = 1.02
    summary = calsweep.summarise([run(), run(branch_scale=moved)])
    assert np.argmax(summary["replica_sigma_pct"]) == 3
    assert summary["replica_sigma_pct"][3] == pytest.approx(100 * np.sqrt(2) * 0.01 / 1.01, rel=1e-6)
    assert summary["replica_sigma_pct"][0] == pytest.approx(0, abs=1e-12)
    assert np.argmax(summary["replica_share_sigma_pct"]) == 3


@pytest.mark.parametrize("runs, error, message", [
    ([run()], MeasureError, "at least two"),
    ([], MeasureError, "at least two"),
    ([run(), run(steps_ok=2)], RecordError, "0 or 1"),
    ([run(), run(cal_err=0.5)], RecordError, "0 or 1"),
    ([run(), run(scale=-1.0)], RecordError, "not positive"),
])
def test_bad_runs_fail(runs, error, message):
    with pytest.raises(error, match=message):
        calsweep.summarise(runs)


def test_reads_every_run_below_a_folder(tmp_path):
    write_run(tmp_path / "spec" / "calibration" / "tt_sample_1", run(error=0.3))
    write_run(tmp_path / "spec" / "calibration" / "tt_sample_2", run(error=0.8, cal_err=1))
    runs, failures = calsweep.read_corner(tmp_path, 2)
    assert sorted(values["step_error_pct"] for values in runs) == [0.3, 0.8]
    assert failures == []


def test_failed_runs_count_against_the_limits(tmp_path):
    write_run(tmp_path / "tt_sample_1", run(error=0.3))
    write_run(tmp_path / "tt_sample_2", run(tight=0, error=0.9))
    write_failure(tmp_path / "tt_sample_3", "cell 15 does not rise from code 7 to 8\n")
    runs, failures = calsweep.read_corner(tmp_path, 3)
    assert failures == ["tt_sample_3: cell 15 does not rise from code 7 to 8"]

    summary = calsweep.summarise(runs, failures)
    assert (summary["runs"], summary["failed"]) == (3, 1)
    assert (summary["steps_ok"], summary["steps_ok_tight"]) == (2, 1)
    assert summary["step_error_pct"] == pytest.approx(0.9)
    assert "tt tt_sample_3: cell 15" in calsweep.format_summary({"tt": summary})


def test_every_run_failed(tmp_path):
    summary = calsweep.summarise([], ["a: no result", "b: no result"])
    assert (summary["runs"], summary["failed"], summary["steps_ok"]) == (2, 2, 0)
    assert np.isnan(summary["step_error_pct"])
    row = calsweep.format_summary({"fast_hot": summary}).splitlines()[1].split()
    assert row == ["fast_hot", "2", "2", "0/2", "0/2", "none", "none", "0"]


def test_one_finished_run_has_no_spread():
    summary = calsweep.summarise([run()], ["a: no result"])
    assert summary["steps_ok"] == 1
    assert np.all(np.isnan(summary["replica_sigma_pct"]))


def test_missing_run_fails(tmp_path):
    write_run(tmp_path / "tt_sample_1", run())
    (tmp_path / "tt_sample_2").mkdir()
    with pytest.raises(RecordError, match="1 results and 0 failed runs, expected 2"):
        calsweep.read_corner(tmp_path, 2)


def test_failure_without_reason_fails(tmp_path):
    write_run(tmp_path / "tt_sample_1", run())
    write_failure(tmp_path / "tt_sample_2", "\n")
    with pytest.raises(RecordError, match="no reason"):
        calsweep.read_corner(tmp_path, 2)


def test_result_beside_a_failure_fails(tmp_path):
    write_run(tmp_path / "tt_sample_1", run())
    write_run(tmp_path / "tt_sample_2", run())
    write_failure(tmp_path / "tt_sample_2", "ngspice exited with status 1")
    with pytest.raises(RecordError, match="a result and a failure"):
        calsweep.read_corner(tmp_path, 3)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(RecordError, match="no such folder"):
        calsweep.read_corner(tmp_path / "absent", 20)


@pytest.mark.parametrize("drop, extra, message", [
    ("margin_steps", "", "missing key"),
    (None, "cal_err = 1\n", "repeated key"),
    (None, "step_error_pct\n", "expected 'key = value'"),
])
def test_garbled_run_fails(tmp_path, drop, extra, message):
    values = run()
    if drop:
        del values[drop]
    write_run(tmp_path / "tt_sample_1", values, extra)
    write_run(tmp_path / "tt_sample_2", run())
    with pytest.raises(RecordError, match=message):
        calsweep.read_corner(tmp_path, 2)


def test_main_prints_a_row_per_corner(tmp_path, capsys):
    for corner, error in (("tt", 0.4), ("slow_cold", 6.2)):
        write_run(tmp_path / corner / "sample_1", run(error=error))
        write_run(tmp_path / corner / "sample_2", run(steps_ok=0, tight=0, error=error + 1, cal_err=1))
    status = calsweep.main(["--samples", "2", f"tt={tmp_path / 'tt'}", f"slow_cold={tmp_path / 'slow_cold'}"])
    assert status == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["tt", "2", "0", "1/2", "1/2", "1.40", "4.00", "1"]
    assert lines[2].split() == ["slow_cold", "2", "0", "1/2", "1/2", "7.20", "4.00", "1"]


def test_main_fails_on_a_short_corner(tmp_path, capsys):
    write_run(tmp_path / "tt" / "sample_1", run())
    assert calsweep.main(["--samples", "20", f"tt={tmp_path / 'tt'}"]) == 1
    assert "expected 20" in capsys.readouterr().err


def test_main_prints_then_fails_on_a_failed_run(tmp_path, capsys):
    write_run(tmp_path / "tt" / "sample_1", run())
    write_run(tmp_path / "tt" / "sample_2", run())
    write_failure(tmp_path / "tt" / "sample_3", "cell 0 does not rise from code 7 to 8")
    assert calsweep.main(["--samples", "3", f"tt={tmp_path / 'tt'}"]) == 1
    output = capsys.readouterr()
    assert output.out.splitlines()[1].split()[:5] == ["tt", "3", "1", "2/3", "2/3"]
    assert "sample_3: cell 0 does not rise" in output.out
    assert "1 runs failed" in output.err
