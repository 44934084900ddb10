import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

GOOD = "checks = 358\nfailures = 0\n"

FAILED = """fail: search: READY edge: 169, expected 170
fail: cell 9 11% high: CAL_ERR: 0
checks = 358
failures = 2
"""

RESET = """unknown: reset from time 0, no clock edge yet: cal_err is x
unknown: reset held, no clock edge yet: l[3] is z
checks = 92
reset_unknowns = 2
"""


def test_good_log():
    assert bench.parse_summary(GOOD, "failures", "fail:") == (0, 358)


def test_log_with_failures():
    assert bench.parse_summary(FAILED, "failures", "fail:") == (2, 358)


def test_reset_log_with_unknowns():
    assert bench.parse_summary(RESET, "reset_unknowns", "unknown:") == (2, 92)
    clean = "checks = 92\nreset_unknowns = 0\n"
    assert bench.parse_summary(clean, "reset_unknowns", "unknown:") == (0, 92)


@pytest.mark.parametrize("text", [
    "",
    "checks = 358\n",
    "failures = 0\n",
    "fail: search: READY edge: 169, expected 170\nchecks = 358\n",
])
def test_missing_summary_fails(text):
    with pytest.raises(bench.LogicBenchError):
        bench.parse_summary(text, "failures", "fail:")


@pytest.mark.parametrize("value", ["", "x", "2x", "-1", "1.0", "0 0"])
def test_garbled_number_fails(value):
    with pytest.raises(bench.LogicBenchError):
        bench.parse_summary(f"checks = 358\nfailures = {value}\n", "failures", "fail:")


def test_duplicated_summary_fails():
    with pytest.raises(bench.LogicBenchError, match="twice"):
        bench.parse_summary(GOOD + "failures = 0\n", "failures", "fail:")
    with pytest.raises(bench.LogicBenchError, match="twice"):
        bench.parse_summary("checks = 1\n" + GOOD, "failures", "fail:")


def test_failure_lines_must_match_the_count():
    # a cut log keeps its summary but loses lines, a stale one the other way round
    with pytest.raises(bench.LogicBenchError):
        bench.parse_summary(FAILED.replace("failures = 2", "failures = 0"), "failures", "fail:")
    with pytest.raises(bench.LogicBenchError):
        bench.parse_summary(FAILED.replace("failures = 2", "failures = 3"), "failures", "fail:")


def test_other_lines_fail():
    with pytest.raises(bench.LogicBenchError, match="not understood"):
        bench.parse_summary("VCD info: dumpfile opened\n" + GOOD, "failures", "fail:")
    with pytest.raises(bench.LogicBenchError, match="not understood"):
        bench.parse_summary(RESET, "failures", "fail:")


def test_no_checks_fails():
    with pytest.raises(bench.LogicBenchError, match="no checks"):
        bench.parse_summary("checks = 0\nfailures = 0\n", "failures", "fail:")


def test_failing_tool_stops_the_run(tmp_path):
    with pytest.raises(bench.LogicBenchError, match="status 3"):
        bench.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "tool.log", tmp_path)


def test_missing_folder_or_tool_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1
    assert capsys.readouterr().out == ""

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.shutil, "which", lambda tool: None)
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iverilog is not on the PATH" in captured.err
