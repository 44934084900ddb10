import numpy as np
import pytest

from benches.records import RecordError
from model import calibration, transfer

STEPS = transfer.design_steps() * 4e-3


def cell_table(offsets=None):
    offsets = np.zeros(16) if offsets is None else np.asarray(offsets, dtype=float)
    codes = np.arange(16) - 8
    return STEPS[:, None] * (1 + offsets[:, None] + 0.01 * codes[None, :])


def branch_currents():
    return STEPS[:8] * 1.005


def log_text(cells=None, branches=None, replica_ua="38.6267", trip_ua="38.5361"):
    cells = cell_table() if cells is None else cells
    branches = branch_currents() if branches is None else branches
    lines = ["Circuit: calibration testbench", "Warning: Pdibl2 = -0.0026261 is negative."]
    for code in range(16):
        lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", f"trim code {code}"]
        lines += [f"i(vcell{cell}) = {cells[cell, code]:.10e}" for cell in range(16)]
    for branch in range(8):
        lines += [f"replica branch {branch}", f"i(vreplica) = {branches[branch]:.10e}"]
    lines += ["Circuit: cmp testbench", f"replica_ua = {replica_ua}", f"trip_ua = {trip_ua}",
              "offset_na = 90.6", "precharge_gate_v = 0.00041"]
    return "\n".join(lines) + "\n"


def test_reads_every_current():
    cells = cell_table(np.linspace(-0.02, 0.03, 16))
    branches = branch_currents() * np.linspace(0.99, 1.01, 8)
    read_cells, read_branches, trip = calibration.parse_log(log_text(cells, branches))
    np.testing.assert_allclose(read_cells, cells, rtol=1e-10)
    np.testing.assert_allclose(read_branches, branches, rtol=1e-10)
    assert trip == pytest.approx(-90.6e-9, rel=1e-6)


@pytest.mark.parametrize("replica_ua, trip_ua, trip", [
    ("38.6267", "38.5361", -90.6e-9),
    ("38.5361", "38.6267", 90.6e-9),
    ("392.1", "392.25", 150e-9),
])
def test_trip_point_keeps_its_sign(replica_ua, trip_ua, trip):
    assert calibration.parse_log(log_text(replica_ua=replica_ua, trip_ua=trip_ua))[2] == pytest.approx(trip)


def drop(text, line):
    lines = text.splitlines()
    lines.remove(line)
    return "\n".join(lines)


def replace(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


BASE = log_text()
FIRST_CELL = next(line for line in BASE.splitlines() if line.startswith("i(vcell5)"))


@pytest.mark.parametrize("text, message", [
    ("", "missing"),
    (drop(BASE, FIRST_CELL), "cell 5 at code 0"),
    (replace(BASE, "trim code 11\n", ""), "given twice"),
    (replace(BASE, "trim code 0\n", ""), "before any trim code"),
    (replace(BASE, "trim code 15", "trim code 16"), "out of range"),
    (replace(BASE, "i(vcell3)", "i(vcell16)"), "out of range"),
    (replace(BASE, "replica branch 6\n", ""), "given twice"),
    (replace(BASE, "replica branch 0\n", ""), "before any branch"),
    (replace(BASE, "replica branch 7", "replica branch 8"), "out of range"),
    (drop(BASE, "trip_ua = 38.5361"), "trip_ua missing"),
    (drop(BASE, "replica_ua = 38.6267"), "replica_ua missing"),
    (BASE + "trip_ua = 38.6\n", "given twice"),
    (replace(BASE, FIRST_CELL, "i(vcell5) = 3.8e-05x"), "bad number"),
    (replace(BASE, FIRST_CELL, "i(vcell5) = nan"), "non-finite"),
    (replace(BASE, "trip_ua = 38.5361", "trip_ua = 37.8298"), "end of the bisection window"),
    (replace(BASE, "trip_ua = 38.5361", "trip_ua = 39.4235"), "end of the bisection window"),
    (BASE + "Error: no such vector i(vcell3)\n", "simulator reported"),
    ("error: decision not measured\n" + BASE, "simulator reported"),
])
def test_missing_or_garbled_logs_fail(text, message):
    with pytest.raises(RecordError, match=message):
        calibration.parse_log(text)


def figures(offsets=None, trip=0.0):
    return calibration.figures(cell_table(offsets), branch_currents(), trip)


def test_figures_of_a_matched_array():
    values = figures()
    assert values["steps_ok"] == 1
    assert values["steps_ok_tight"] == 1
    assert values["step_error_pct"] == pytest.approx(0, abs=1e-9)
    assert values["cal_err"] == 0
    assert values["margin_steps"] == pytest.approx(6.5)
    assert values["replica_b0_ua"] == pytest.approx(STEPS[0] * 1.005e6)
    assert values["replica_b7_ua"] == pytest.approx(STEPS[7] * 1.005e6)
    assert [values[f"code_{cell}"] for cell in range(16)] == [8] * 16


@pytest.mark.parametrize("offset, ok, tight, cal_err", [
    # 0.4% stays after trim, 9% high ends at code 0 one step high, 11% high three steps high
    (0.004, 1, 1, 0),
    (0.09, 1, 0, 1),
    (0.11, 0, 0, 1),
])
def test_step_limits(offset, ok, tight, cal_err):
    offsets = np.zeros(16)
    offsets[6] = offset
    values = figures(offsets)
    residual = offset if offset < 0.005 else offset - 0.08
    share = transfer.design_steps()[6]
    assert values["step_error_pct"] == pytest.approx(100 * residual * (1 - share) / (1 + residual * share))
    assert (values["steps_ok"], values["steps_ok_tight"], values["cal_err"]) == (ok, tight, cal_err)
    assert values["worst_step"] == 6


def test_trip_offset_is_reported_in_na():
    values = figures(trip=-120e-9)
    assert values["trip_offset_na"] == pytest.approx(-120)


def test_format_keeps_integers_and_six_digits():
    text = calibration.format_figures({"steps_ok": 1, "step_error_pct": 0.123456789, "code_3": 12})
    assert text == "steps_ok = 1\nstep_error_pct = 0.123457\ncode_3 = 12\n"


def test_simulator_notes_pass_and_errors_fail():
    calibration.check_messages("Note: Starting dynamic gmin stepping\nWarning: Pdibl2 = -0.0026 is negative.\n")
    with pytest.raises(RecordError, match="line 2: simulator reported"):
        calibration.check_messages("Note: Starting dynamic gmin stepping\nError: &i(vcell$cell): no such variable.\n")


def load_bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parents[2] / "benches" / "calibration.py"
    spec = importlib.util.spec_from_file_location("calibration_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_deck_keeps_bench_helpers_and_drops_blocks(tmp_path):
    bench = load_bench()
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n"
                    ".lib /kit/models.lib tt\n"
                    ".include ../spice/dalsine_bias.spice\n"
                    ".include $ROOT/benches/launch_flop.inc\n"
                    ".param vdd=1.8\n"
                    "x1 a b launch_flop\n")
    text = bench.with_blocks(deck, "HEADER", "NETLIST").splitlines()

    assert text[:3] == ["title", ".include HEADER", ".include NETLIST"]
    assert f".include {bench.ROOT}/benches/launch_flop.inc" in text
    assert not any("dalsine_bias" in line or ".lib" in line or "vdd=" in line for line in text)
    assert "x1 a b launch_flop" in text
