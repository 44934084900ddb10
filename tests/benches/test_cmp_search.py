import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests" / "cases" / "cmp_search_behavioural.sp"
STEP_NA = 800 / 2**6


def run_search(folder, after_zero, after_one, cmp_node="CMP"):
    deck = CASE.read_text().replace("$ROOT", str(ROOT))
    deck = deck.replace(".param after_zero=60n", f".param after_zero={after_zero}n")
    deck = deck.replace(".param after_one=-140n", f".param after_one={after_one}n")
    deck = re.sub(r"\bCMP\b", cmp_node, deck)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("after_zero, after_one", [(60, -140), (170, -40), (-90, 35), (-20, -115)])
def test_known_trip_points(tmp_path, after_zero, after_one):
    status, figures = run_search(tmp_path, after_zero, after_one)
    assert status == 0
    assert figures["trip_after_zero_na"] == pytest.approx(after_zero, abs=STEP_NA / 2)
    assert figures["trip_after_one_na"] == pytest.approx(after_one, abs=STEP_NA / 2)
    worst = max(abs(after_zero), abs(after_one))
    assert figures["trip_worst_na"] == pytest.approx(worst, abs=STEP_NA / 2)
    assert 2 * 6 + 1 <= figures["comparisons"] <= 3 * 6 + 3


def test_no_memory_needs_no_extra_comparison(tmp_path):
    status, figures = run_search(tmp_path, 30, 30)
    assert status == 0
    assert figures["trip_after_zero_na"] == pytest.approx(30, abs=STEP_NA / 2)
    assert figures["trip_after_one_na"] == pytest.approx(30, abs=STEP_NA / 2)


def test_trip_beyond_the_window_fails(tmp_path):
    status, figures = run_search(tmp_path, 60, -500)
    assert status != 0
    assert "trip_worst_na" not in figures


def test_comparator_stuck_at_zero_fails(tmp_path):
    status, figures = run_search(tmp_path, 5000, 5000)
    assert status != 0
    assert "trip_worst_na" not in figures


def test_missing_decision_fails(tmp_path):
    status, figures = run_search(tmp_path, 60, -140, cmp_node="CMPX")
    assert status != 0
    assert "trip_worst_na" not in figures
