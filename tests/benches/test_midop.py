import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches.records import MeasureError, RecordError

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("midop_post", ROOT / "benches" / "midop_post.py")
midop_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(midop_post)

FREQUENCIES = [100e6 + 50e6 * i for i in range(7)]
CONDUCTANCE = 4e-3


class Circuit:
    # a synthetic datapath whose every figure is known

    def __init__(self):
        self.mid = {k: 1.10 for k in range(16)}
        self.vdsat = {k: 0.13 for k in range(16)}
        self.x_out = {k: 0.88 for k in range(16)}
        self.x_mid = {k: 0.83 for k in range(16)}
        self.x_outb = {k: 0.875 for k in range(16)}
        self.cap = {k: 40e-15 for k in range(16)}
        self.cascode = {}
        self.source = {}

    def x(self, state, cell):
        if cell < state:
            return self.x_out[cell]
        if cell == state:
            return self.x_mid[cell]
        return self.x_outb[cell]

    def lines(self, schematic=False):
        lines = ["dalsine midop: title", "Reset re-loads circuit"]
        for state in range(-1, 17):
            mid = self.mid.get(state, 1.7)
            lines.append(f"midop state {state} mid {mid} out 1.75 outb 1.75")
            if 0 <= state <= 15:
                vds = mid - self.x_mid[state] - 0.004
                lines.append(f"midop switch {state} vds {vds} vdsat {self.vdsat[state]}")
            for cell in range(16):
                line = f"midop cell {cell} x {self.x(state, cell)} s 0.35"
                if schematic:
                    cascode = self.cascode.get((state, cell), (0.5, 0.13))
                    source = self.source.get((state, cell), (0.35, 0.19))
                    line += f" cascode {cascode[0]} {cascode[1]} source {source[0]} {source[1]}"
                lines.append(line)
        if not schematic:
            for cell in range(16):
                voltages = [1 / complex(CONDUCTANCE, 2 * math.pi * f * self.cap[cell]) for f in FREQUENCIES]
                lines.append(f"midop ac {cell} frequency " + " ".join(f"{f:g}" for f in FREQUENCIES))
                lines.append(f"midop ac {cell} real " + " ".join(f"{v.real:.9g}" for v in voltages))
                lines.append(f"midop ac {cell} imag " + " ".join(f"{v.imag:.9g}" for v in voltages))
        lines.append("Total analysis time (seconds) = 3.1")
        return lines


def figures(circuit, schematic=False):
    return midop_post.evaluate(midop_post.parse_log(circuit.lines(schematic)))


# known answers

def test_nominal_figures():
    rows, results = figures(Circuit())
    assert results["mid_margin_mv"] == pytest.approx((1.10 - 0.83 - 0.13) * 1e3)
    assert results["x_charge_fc"] == pytest.approx(40e-15 * 0.05 * 1e15, rel=1e-6)
    assert results["x_min_v"] == pytest.approx(0.83)
    assert results["x_cap_spread_pct"] < 1e-3
    assert rows[3]["cap"] == pytest.approx(40e-15, rel=1e-6)
    assert (rows[3]["x_out"], rows[3]["x_mid"], rows[3]["x_outb"]) == (0.88, 0.83, 0.875)


@pytest.mark.parametrize("worse, better", [(3, 12), (12, 3)])
def test_worst_margin_in_both_orders(worse, better):
    circuit = Circuit()
    circuit.vdsat[worse] = 0.20
    circuit.vdsat[better] = 0.18
    _, results = figures(circuit)
    assert results["mid_margin_mv"] == pytest.approx((1.10 - 0.83 - 0.20) * 1e3)


def test_margin_sign():
    circuit = Circuit()
    circuit.mid[6] = 0.93
    _, results = figures(circuit)
    assert results["mid_margin_mv"] == pytest.approx((0.93 - 0.83 - 0.13) * 1e3)
    assert results["mid_margin_mv"] < 0


@pytest.mark.parametrize("worse, better", [(2, 9), (9, 2)])
def test_worst_charge_in_both_orders(worse, better):
    circuit = Circuit()
    circuit.cap[worse] = 70e-15
    circuit.cap[better] = 60e-15
    _, results = figures(circuit)
    assert results["x_charge_fc"] == pytest.approx(70e-15 * 0.05 * 1e15, rel=1e-6)


@pytest.mark.parametrize("move", ["out", "outb"])
def test_worst_of_the_two_moves(move):
    circuit = Circuit()
    if move == "out":
        circuit.x_out[7] = 0.90
    else:
        circuit.x_outb[7] = 0.90
    _, results = figures(circuit)
    assert results["x_charge_fc"] == pytest.approx(40e-15 * 0.07 * 1e15, rel=1e-6)


def test_factor_two_in_capacitance_or_step():
    _, nominal = figures(Circuit())
    doubled_cap = Circuit()
    doubled_cap.cap = {k: 80e-15 for k in range(16)}
    doubled_step = Circuit()
    doubled_step.x_out = {k: 0.93 for k in range(16)}
    assert figures(doubled_cap)[1]["x_charge_fc"] == pytest.approx(2 * nominal["x_charge_fc"], rel=1e-6)
    assert figures(doubled_step)[1]["x_charge_fc"] == pytest.approx(2 * nominal["x_charge_fc"], rel=1e-6)


def test_states_pair_with_the_moves():
    # cell 4 sits on out from state 5 and on outb up to state 3: a swapped state would read 0 mv
    circuit = Circuit()
    circuit.x_out[4] = 0.86
    circuit.x_outb[4] = 0.84
    rows, _ = figures(circuit)
    assert rows[4]["x_out"] == 0.86 and rows[4]["x_outb"] == 0.84
    assert rows[4]["charge"] == pytest.approx(40e-15 * 0.03, rel=1e-6)


@pytest.mark.parametrize("first, second", [((5, 11), (14, 2)), ((14, 2), (5, 11))])
def test_schematic_margins_over_every_state(first, second):
    # the cascode is worst at the first (state, cell), the source at the second
    circuit = Circuit()
    circuit.cascode[first] = (0.30, 0.14)
    circuit.cascode[second] = (0.32, 0.14)
    circuit.source[first] = (0.26, 0.20)
    circuit.source[second] = (0.25, 0.20)
    rows, results = figures(circuit, schematic=True)
    assert results["cascode_margin_mv"] == pytest.approx(160)
    assert results["source_margin_mv"] == pytest.approx(50)
    assert "x_charge_fc" not in results
    assert rows[first[1]]["cascode"] == pytest.approx(0.16)
    assert rows[second[1]]["source"] == pytest.approx(0.05)


def test_negative_cascode_margin():
    circuit = Circuit()
    circuit.cascode[(0, 0)] = (0.10, 0.14)
    _, results = figures(circuit, schematic=True)
    assert results["cascode_margin_mv"] == pytest.approx(-40)


# missing or garbled records

def drop(lines, start):
    index = next(i for i, line in enumerate(lines) if line.startswith(start))
    return lines[:index] + lines[index + 1:]


@pytest.mark.parametrize("start", ["midop state 16 ", "midop switch 7 ", "midop cell 3 ", "midop ac 5 imag"])
def test_missing_record_fails(start):
    lines = drop(Circuit().lines(), start)
    with pytest.raises(RecordError):
        midop_post.evaluate(midop_post.parse_log(lines))


@pytest.mark.parametrize("old, new", [
    ("midop cell 3 x 0.875 s 0.35", "midop cell 3 x s 0.35"),
    ("midop cell 3 x 0.875 s 0.35", "midop cell 3 x 0.875 s nan"),
    ("midop cell 3 x 0.875 s 0.35", "midop cell 3 x 0.875 s 0.35 0.1"),
    ("midop cell 3 x 0.875 s 0.35", "midop cell 3 x 0,875 s 0.35"),
    ("midop state 2 mid", "midop state 2 level"),
    ("midop state 2 ", "midop state 2x "),
    ("midop ac 4 frequency", "midop ac 4 freq"),
    ("midop cell 3 x 0.875 s 0.35", "midop cell 16 x 0.875 s 0.35"),
])
def test_garbled_record_fails(old, new):
    lines = Circuit().lines()
    index = next(i for i, line in enumerate(lines) if line.startswith(old))
    lines[index] = lines[index].replace(old, new, 1)
    with pytest.raises(RecordError):
        midop_post.evaluate(midop_post.parse_log(lines))


def test_repeated_state_fails():
    lines = Circuit().lines()
    index = next(i for i, line in enumerate(lines) if line.startswith("midop state 4 "))
    lines.insert(index, lines[index])
    with pytest.raises(RecordError, match="repeated"):
        midop_post.parse_log(lines)


def test_short_ac_record_fails():
    lines = [line.rsplit(" ", 1)[0] if line.startswith("midop ac 6 real") else line for line in Circuit().lines()]
    with pytest.raises(RecordError, match="unequal"):
        midop_post.evaluate(midop_post.parse_log(lines))


def test_mixed_forms_fail():
    extracted = Circuit().lines()
    schematic = Circuit().lines(schematic=True)
    index = next(i for i, line in enumerate(schematic) if line.startswith("midop cell 9 "))
    schematic[index] = extracted[index]
    with pytest.raises(RecordError, match="mix"):
        midop_post.parse_log(schematic)


def test_ac_in_a_schematic_run_fails():
    lines = Circuit().lines(schematic=True) + [line for line in Circuit().lines() if line.startswith("midop ac")]
    with pytest.raises(RecordError, match="schematic"):
        midop_post.evaluate(midop_post.parse_log(lines))


def test_wrong_switch_device_fails():
    lines = Circuit().lines()
    index = next(i for i, line in enumerate(lines) if line.startswith("midop switch 8 "))
    lines[index] = "midop switch 8 vds 0.9 vdsat 0.13"
    with pytest.raises(MeasureError, match="mid switch of cell 8"):
        midop_post.evaluate(midop_post.parse_log(lines))


def test_capacitance_off_its_plateau_fails():
    # a 100 ff branch through 4 kohm, whose pole at 400 mhz moves c by more than 10% over the span
    lines = Circuit().lines()
    voltages = []
    for f in FREQUENCIES:
        omega = 2 * math.pi * f
        voltages.append(1 / (CONDUCTANCE + 1j * omega * 40e-15 + 1 / (4e3 + 1 / (1j * omega * 100e-15))))
    for i, line in enumerate(lines):
        if line.startswith("midop ac 11 real"):
            lines[i] = "midop ac 11 real " + " ".join(f"{v.real:.9g}" for v in voltages)
        elif line.startswith("midop ac 11 imag"):
            lines[i] = "midop ac 11 imag " + " ".join(f"{v.imag:.9g}" for v in voltages)
    with pytest.raises(MeasureError, match="cell 11 moves"):
        midop_post.evaluate(midop_post.parse_log(lines))


# post script and summary

def run_post(folder, schematic=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_SCHEMATIC_ARRAY", None)
    if schematic is not None:
        environment["SIGNOFF_SCHEMATIC_ARRAY"] = schematic
    return subprocess.run([sys.executable, str(ROOT / "benches" / "midop_post.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_post_prints_figures_and_table(tmp_path):
    circuit = Circuit()
    circuit.cap[6] = 50e-15
    (tmp_path / "run.log").write_text("\n".join(circuit.lines()) + "\n")
    result = run_post(tmp_path, "0.0")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["x_charge_fc"]) == pytest.approx(2.5, rel=1e-5)
    assert float(printed["mid_margin_mv"]) == pytest.approx(140, rel=1e-5)
    table = (tmp_path / "midop_table.txt").read_text().splitlines()
    assert table[0].split()[-2:] == ["cx_ff", "charge_fc"]
    assert table[7].split()[0] == "6" and table[7].split()[-1] == "2.50"
    assert len(table) == 1 + 16 + len(printed)


def test_post_fails_on_the_wrong_array(tmp_path):
    (tmp_path / "run.log").write_text("\n".join(Circuit().lines()) + "\n")
    result = run_post(tmp_path, "1.0")
    assert result.returncode != 0
    assert "other array" in result.stderr


def test_post_fails_without_log(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "midop_table.txt").exists()


def test_post_fails_on_empty_log(tmp_path):
    (tmp_path / "run.log").write_text("")
    assert run_post(tmp_path).returncode != 0


def write_runs(root, corner, extracted, schematic):
    for view, circuit, parameter in (("extracted", extracted, "0.0"), ("schematic", schematic, "1.0")):
        folder = root / corner / view / "spec" / "midop" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("\n".join(circuit.lines(view == "schematic")) + "\n")
        assert run_post(folder, parameter).returncode == 0


def test_summary_passes_and_marks(tmp_path, capsys):
    write_runs(tmp_path, "tt", Circuit(), Circuit())
    assert midop_post.summary(tmp_path, ["tt"]) == 0

    charged = Circuit()
    charged.cap[0] = 100e-15
    write_runs(tmp_path, "slow_cold", charged, Circuit())
    capsys.readouterr()
    assert midop_post.summary(tmp_path, ["tt", "slow_cold"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "(!)" not in lines[1] and "(!)" in lines[2]


def test_summary_fails_on_a_missing_run(tmp_path):
    write_runs(tmp_path, "tt", Circuit(), Circuit())
    assert midop_post.summary(tmp_path, ["tt", "fast_hot"]) == 1
