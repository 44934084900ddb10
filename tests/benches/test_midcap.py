from pathlib import Path

import numpy as np
import pytest

from benches import measure
from benches.records import MeasureError, RecordError
from post_script import run_post as run_script

ROOT = Path(__file__).resolve().parents[2]
FREQUENCY = 2e6 * 10 ** (np.arange(21) / 10)


def node_voltage(frequency, capacitance, conductance=5e-3, branch=None):
    # unit current into g parallel c, with an optional series rc branch (c, r) beside them
    omega = 2 * np.pi * frequency
    admittance = conductance + 1j * omega * capacitance
    if branch is not None:
        branch_capacitance, resistance = branch
        admittance = admittance + 1 / (resistance + 1 / (1j * omega * branch_capacitance))
    return 1 / admittance


# capacitance from the admittance

def test_parallel_rc():
    value, spread = measure.node_capacitance(FREQUENCY, node_voltage(FREQUENCY, 344e-15), 20e6)
    assert value == pytest.approx(344e-15, rel=1e-9)
    assert spread < 1e-9


def test_frequency_between_points():
    value, _ = measure.node_capacitance(FREQUENCY, node_voltage(FREQUENCY, 290e-15, 1e-3), 17e6)
    assert value == pytest.approx(290e-15, rel=1e-9)


def test_spread_over_the_decade():
    # a 100 ff branch through 10 kohm, whose pole at 159 mhz costs 3% at the top of the decade
    voltage = node_voltage(FREQUENCY, 300e-15, branch=(100e-15, 10e3))
    value, spread = measure.node_capacitance(FREQUENCY, voltage, 20e6)
    corner = 1 / (2 * np.pi * 10e3 * 100e-15)

    def seen(frequency):
        return 300e-15 + 100e-15 / (1 + (frequency / corner) ** 2)

    assert value == pytest.approx(seen(20e6), rel=1e-9)
    assert spread == pytest.approx(1 - seen(20e6 * np.sqrt(10)) / seen(20e6), rel=1e-6)


def test_inductive_node_fails():
    voltage = np.conj(node_voltage(FREQUENCY, 300e-15))
    with pytest.raises(MeasureError, match="not capacitive"):
        measure.node_capacitance(FREQUENCY, voltage, 20e6)


def test_record_short_of_the_decade_fails():
    inside = FREQUENCY < 50e6
    with pytest.raises(RecordError, match="needs"):
        measure.node_capacitance(FREQUENCY[inside], node_voltage(FREQUENCY[inside], 300e-15), 20e6)


@pytest.mark.parametrize("garble", ["nan", "order", "length", "zero"])
def test_garbled_record_fails(garble):
    frequency = FREQUENCY.copy()
    voltage = node_voltage(frequency, 300e-15)
    if garble == "nan":
        voltage[4] = np.nan
    elif garble == "order":
        frequency[[3, 4]] = frequency[[4, 3]]
    elif garble == "length":
        voltage = voltage[:-1]
    else:
        voltage[7] = 0
    with pytest.raises(RecordError):
        measure.node_capacitance(frequency, voltage, 20e6)


# post script

def write_cell(folder, cell, capacitance, level=0.9, branch=None, frequency=FREQUENCY):
    voltage = node_voltage(frequency, capacitance, branch=branch)
    table = np.column_stack([frequency, voltage.real, voltage.imag, np.full(frequency.size, level)])
    np.savetxt(folder / f"midcap_cell{cell}.txt", table, fmt="%.15e",
               header="frequency vreal vimag vmid", comments=" ")


def write_cells(folder, capacitances, levels=(0.9, 0.75, 0.9)):
    for cell, capacitance, level in zip((0, 7, 15), capacitances, levels):
        write_cell(folder, cell, capacitance, level)


def run_post(folder, vdd="1.62"):
    return run_script("midcap_post.py", folder, vdd=vdd)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def failed(result):
    return result.returncode != 0 and result.stdout == "" and result.stderr.strip() != ""


@pytest.mark.parametrize("capacitances, largest", [
    ((290e-15, 344e-15, 289e-15), 344),
    ((310e-15, 288e-15, 309e-15), 310),
    ((290e-15, 288e-15, 312e-15), 312),
])
def test_post_figures(tmp_path, capacitances, largest):
    write_cells(tmp_path, capacitances)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["mid_cap_ff"] == pytest.approx(largest, rel=1e-5)
    for cell, capacitance in zip((0, 7, 15), capacitances):
        assert values[f"mid_cap_cell{cell}_ff"] == pytest.approx(capacitance * 1e15, rel=1e-5)
    assert (values["mid_v_cell0"], values["mid_v_cell7"], values["mid_v_cell15"]) == (0.9, 0.75, 0.9)
    assert values["mid_cap_spread_pct"] < 1e-3


def test_post_capacitance_not_flat_fails(tmp_path):
    write_cells(tmp_path, (290e-15, 344e-15, 289e-15))
    # a 200 ff branch through 40 kohm has its pole at 20 mhz, so c moves 20% within the decade
    write_cell(tmp_path, 7, 300e-15, 0.75, branch=(200e-15, 40e3))
    result = run_post(tmp_path)
    assert failed(result)
    assert "decade" in result.stderr


def test_post_missing_cell_fails(tmp_path):
    write_cells(tmp_path, (290e-15, 344e-15, 289e-15))
    (tmp_path / "midcap_cell15.txt").unlink()
    assert failed(run_post(tmp_path))


def test_post_missing_column_fails(tmp_path):
    write_cells(tmp_path, (290e-15, 344e-15, 289e-15))
    path = tmp_path / "midcap_cell7.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")
    assert failed(run_post(tmp_path))


def test_post_garbled_number_fails(tmp_path):
    write_cells(tmp_path, (290e-15, 344e-15, 289e-15))
    path = tmp_path / "midcap_cell0.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert failed(run_post(tmp_path))


@pytest.mark.parametrize("levels", [(0.9, 0.75, 1.7), (0.9, -0.1, 0.9)])
def test_post_level_outside_the_supply_fails(tmp_path, levels):
    write_cells(tmp_path, (290e-15, 344e-15, 289e-15), levels)
    assert failed(run_post(tmp_path))


def test_post_level_not_one_value_fails(tmp_path):
    write_cells(tmp_path, (290e-15, 344e-15, 289e-15))
    path = tmp_path / "midcap_cell7.txt"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].rsplit(" ", 1)[0] + " 7.6e-01"
    path.write_text("\n".join(lines) + "\n")
    assert failed(run_post(tmp_path))


def test_post_without_run_folder_fails():
    assert failed(run_post(None))


def test_post_without_supply_fails(tmp_path):
    write_cells(tmp_path, (290e-15, 344e-15, 289e-15))
    assert failed(run_post(tmp_path, vdd=None))
