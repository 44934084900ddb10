import math
from pathlib import Path

import numpy as np
import pytest

from benches import measure
from benches.records import MeasureError, RecordError
from model import tone, transfer
from post_script import run_post

ROOT = Path(__file__).resolve().parents[2]
VDD = 1.8
LN200 = math.log(200)


# transfer

def test_design_steps():
    steps = transfer.design_steps()
    assert steps.sum() == pytest.approx(1.0, abs=1e-15)
    assert steps[0] * 4e-3 == pytest.approx(38.4e-6, abs=0.05e-6)
    assert steps[7] * 4e-3 == pytest.approx(390.2e-6, abs=0.05e-6)
    np.testing.assert_allclose(steps, steps[::-1], rtol=0, atol=1e-15)


def test_transfer_points():
    steps = transfer.design_steps()
    i_out, i_outb = transfer.output_pair(np.array([0, 16, 40, 255]))
    np.testing.assert_allclose(i_out, [0.0, steps[0], steps[0] + steps[1] + 0.5 * steps[2],
                                       1 - steps[15] / 16], rtol=0, atol=1e-15)
    np.testing.assert_allclose(i_out + i_outb, 1.0, rtol=0, atol=1e-15)


def test_transfer_rejects_out_of_range_codes():
    with pytest.raises(ValueError):
        transfer.output_current([256])


# settling

def first_order(edges, taus, signs, stop, spacing=1e-12, start=0.0):
    time = np.arange(start, stop + spacing / 2, spacing)
    value = np.zeros_like(time)
    for edge, tau, sign in zip(edges, taus, signs):
        after = time >= edge
        value[after] += sign * (1 - np.exp(-(time[after] - edge) / tau))
    return time, 0.1 * value - 0.05


def test_first_order_up_step():
    time, value = first_order([2e-9], [0.2e-9], [1], 12e-9)
    assert measure.settle_ns(time, value, 2e-9, 12e-9) == pytest.approx(0.2 * LN200, rel=2e-3)


def test_first_order_down_step_on_uneven_grid():
    time = np.sort(np.concatenate([np.arange(0, 20e-9, 7e-12), np.arange(2e-9, 6e-9, 0.9e-12)]))
    value = np.where(time < 3e-9, 0.2, 0.2 * np.exp(-np.clip(time - 3e-9, 0, None) / 0.4e-9))
    result = measure.settle_ns(time, value, 3e-9, 15e-9, direction=-1)
    assert result == pytest.approx(0.4 * LN200, rel=2e-3)


def test_settling_is_counted_from_the_given_edge():
    time, value = first_order([2e-9], [0.2e-9], [1], 12e-9)
    assert measure.settle_ns(time, value, 1.5e-9, 12e-9) == pytest.approx(0.5 + 0.2 * LN200, rel=2e-3)


@pytest.mark.parametrize("up_tau, down_tau", [(0.2e-9, 0.35e-9), (0.35e-9, 0.2e-9)])
def test_worst_of_up_and_down(up_tau, down_tau):
    time, value = first_order([3e-9, 23e-9], [up_tau, down_tau], [1, -1], 40e-9)
    result = measure.step_settle_ns(time, value, 3e-9, 23e-9, 12e-9)
    assert result["settle_up_ns"] == pytest.approx(up_tau * 1e9 * LN200, rel=2e-3)
    assert result["settle_down_ns"] == pytest.approx(down_tau * 1e9 * LN200, rel=2e-3)
    assert result["settle_ns"] == pytest.approx(0.35 * LN200, rel=2e-3)


def test_swapped_edges_fail():
    time, value = first_order([3e-9, 23e-9], [0.2e-9, 0.2e-9], [1, -1], 40e-9)
    with pytest.raises(MeasureError, match="wrong way"):
        measure.step_settle_ns(time, value, 23e-9, 3e-9, 12e-9)


def test_edge_after_the_step_fails():
    time, value = first_order([3e-9], [0.2e-9], [1], 20e-9)
    with pytest.raises(MeasureError):
        measure.settle_ns(time, value, 6e-9, 18e-9, min_step=0.01)


def test_ringing_uses_the_last_exit():
    tau, period = 0.5e-9, 0.7e-9
    edge, end = 1e-9, 15e-9
    time = np.arange(0, 16e-9, 0.5e-12)
    after = np.clip(time - edge, 0, None)
    value = np.where(time < edge, 0.0, 1 - np.exp(-after / tau) * np.cos(2 * np.pi * after / period))

    # reference from a much finer grid
    fine = np.arange(0, end - edge, 0.01e-12)
    outside = np.abs(np.exp(-fine / tau) * np.cos(2 * np.pi * fine / period)) > 0.005
    expected = fine[np.flatnonzero(outside)[-1]] * 1e9
    first_entry = fine[np.flatnonzero(~outside)[0]] * 1e9

    result = measure.settle_ns(time, value, edge, end)
    assert result == pytest.approx(expected, abs=2e-3)
    assert expected - first_entry > 1.5
    assert expected < tau * 1e9 * LN200


def test_never_settling_fails():
    time, value = first_order([2e-9], [3e-9], [1], 12e-9)
    with pytest.raises(MeasureError, match="does not settle"):
        measure.settle_ns(time, value, 2e-9, 12e-9)


def test_ringing_inside_the_final_average_fails():
    time = np.linspace(0, 12e-9, 12001)
    value = np.where(time < 2e-9, 0.0, 1.0) + np.where(time > 11.5e-9, 0.02, 0.0)
    with pytest.raises(MeasureError, match="does not settle"):
        measure.settle_ns(time, value, 2e-9, 12e-9)


def test_small_step_fails():
    time, value = first_order([2e-9], [0.2e-9], [1], 12e-9)
    with pytest.raises(MeasureError, match="not larger"):
        measure.settle_ns(time, value * 0.01, 2e-9, 12e-9, min_step=0.01)


def test_settling_window_outside_record_fails():
    time, value = first_order([2e-9], [0.2e-9], [1], 12e-9)
    with pytest.raises(RecordError, match="window"):
        measure.settle_ns(time, value, 2e-9, 13e-9)
    with pytest.raises(RecordError, match="window"):
        measure.settle_ns(time, value, 0.5e-9, 10e-9)


def test_settling_nan_fails():
    time, value = first_order([2e-9], [0.2e-9], [1], 12e-9)
    value[5000] = np.nan
    with pytest.raises(RecordError, match="non-finite"):
        measure.settle_ns(time, value, 2e-9, 12e-9)


def pwl(points, time):
    corners, levels = zip(*points)
    return np.interp(time, corners, levels)


def clock(time, first_rise, period, edge=100e-12, high=None, stop=None):
    high = period / 2 - edge if high is None else high
    stop = time[-1] if stop is None else stop
    points = [(0.0, 0.0)]
    rise = first_rise - edge / 2
    while rise < stop:
        points += [(rise, 0.0), (rise + edge, VDD), (rise + edge + high, VDD), (rise + 2 * edge + high, 0.0)]
        rise += period
    return pwl(points, time)


def test_falling_edge_is_snapped_to_the_pin():
    time = np.arange(0, 40e-9, 10e-12)
    clk = clock(time, 1.05e-9, 4e-9, high=1.9e-9)
    assert measure.nearest_falling_edge(time, clk, VDD / 2, 11e-9, 0.5e-9) == pytest.approx(11.05e-9, abs=1e-13)
    with pytest.raises(MeasureError, match="no falling"):
        measure.nearest_falling_edge(time, clk, VDD / 2, 9.05e-9, 0.5e-9)


# sub-steps

def ideal_pair():
    return transfer.output_pair(np.arange(transfer.CODES))


def planted(changes):
    steps = transfer.design_steps()
    substeps = np.repeat(steps / transfer.SUBSTEPS, transfer.SUBSTEPS)
    for code, factor in changes.items():
        substeps[code] *= factor
    i_out = np.concatenate([[0.0], np.cumsum(substeps)[:-1]])
    return i_out, substeps.sum() - i_out


def test_ideal_substeps():
    error, code = measure.error_lsb(*ideal_pair())
    assert error < 1e-9
    assert 0 <= code < 255


def test_planted_substep():
    error, code = measure.error_lsb(*planted({100: 1.3}))
    assert code == 100
    assert error == pytest.approx(1.3 * 16 / 16.3 - 1, abs=1e-9)


@pytest.mark.parametrize("changes, expected", [
    ({37: 1.2, 200: 1.4}, 200),
    ({37: 1.4, 200: 1.2}, 37),
])
def test_worst_of_two_substeps(changes, expected):
    error, code = measure.error_lsb(*planted(changes))
    assert code == expected
    assert error == pytest.approx(1.4 * 16 / 16.4 - 1, abs=1e-9)


def test_substep_error_is_relative_to_its_own_segment():
    # the largest segment scaled up leaves its sub-steps exact
    i_out, i_outb = planted({code: 1.1 for code in range(112, 128)})
    assert measure.error_lsb(i_out, i_outb)[0] < 1e-9


def test_last_substep_of_a_segment_counts():
    error, code = measure.error_lsb(*planted({143: 1.3}))
    assert code == 143


def test_non_monotonic_substep():
    error, code = measure.error_lsb(*planted({77: -0.2}))
    assert code == 77
    assert error > 1.0


def test_reversed_segment_fails():
    i_out, i_outb = planted({code: -1.0 for code in range(48, 64)})
    with pytest.raises(MeasureError, match="segment 3"):
        measure.error_lsb(i_out, i_outb)


def test_negative_current_convention_is_accepted():
    i_out, i_outb = planted({100: 1.3})
    error, code = measure.error_lsb(-i_out, -i_outb)
    assert code == 100


@pytest.mark.parametrize("size", [255, 257])
def test_substep_wrong_length_fails(size):
    i_out, i_outb = ideal_pair()
    with pytest.raises(RecordError, match="256"):
        measure.error_lsb(np.resize(i_out, size), np.resize(i_outb, size))


def test_substep_nan_fails():
    i_out, i_outb = ideal_pair()
    i_outb[3] = np.nan
    with pytest.raises(RecordError, match="non-finite"):
        measure.error_lsb(i_out, i_outb)


# power

def supply_current():
    time = np.sort(np.random.default_rng(7).uniform(0, 40e-9, 300))
    time = np.sort(np.concatenate([[0.0, 10e-9, 30e-9, 40e-9], time]))
    current = pwl([(0, 1e-3), (10e-9, 3e-3), (30e-9, 3e-3), (40e-9, 1e-3)], time)
    return time, current


def test_power_of_a_known_waveform():
    time, current = supply_current()
    assert measure.power_mw(time, current, VDD, 5e-9, 35e-9) == pytest.approx(VDD * 85 / 30, rel=1e-9)


def test_power_window_excludes_outside_current():
    time, current = supply_current()
    current = np.where(time > 36e-9, 1.0, current)
    assert measure.power_mw(time, current, 1.62, 10e-9, 30e-9) == pytest.approx(1.62 * 3, rel=1e-9)


def test_negative_supply_current_fails():
    time, current = supply_current()
    with pytest.raises(MeasureError, match="sign"):
        measure.power_mw(time, -current, VDD, 5e-9, 35e-9)


def test_power_window_outside_record_fails():
    time, current = supply_current()
    with pytest.raises(RecordError, match="window"):
        measure.power_mw(time, current, VDD, 5e-9, 41e-9)


# ready

CAL_PERIOD = 20e-9


def ready_record(ready_at, release=105e-9, stop=3.7e-6):
    time = np.arange(0, stop, 25e-12)
    clk_cal = clock(time, 10e-9, CAL_PERIOD)
    rst_n = pwl([(0, 0.0), (release, 0.0), (release + 100e-12, VDD)], time)
    if ready_at is None:
        ready = np.zeros_like(time)
    else:
        ready = pwl([(0, 0.0), (ready_at, 0.0), (ready_at + 100e-12, VDD)], time)
    return time, clk_cal, rst_n, ready


def edge_time(count):
    # the first rising edge after the release at 105 ns is at 110 ns
    return 110e-9 + (count - 1) * CAL_PERIOD


@pytest.mark.parametrize("count", [170, 169, 171, 1])
def test_ready_in_the_cycle_after_an_edge(count):
    record = ready_record(edge_time(count) + 0.6e-9)
    assert measure.ready_cycles(*record, VDD) == count


def test_ready_just_before_an_edge():
    record = ready_record(edge_time(171) - 0.3e-9)
    assert measure.ready_cycles(*record, VDD) == 170


def test_ready_ignores_edges_before_the_release():
    record = ready_record(edge_time(170) + 0.6e-9 + 5 * CAL_PERIOD, release=205e-9)
    assert measure.ready_cycles(*record, VDD) == 170


def test_ready_that_never_rises_fails():
    with pytest.raises(MeasureError, match="READY never rises"):
        measure.ready_cycles(*ready_record(None), VDD)


def test_ready_high_through_reset_fails():
    time, clk_cal, rst_n, ready = ready_record(None)
    with pytest.raises(MeasureError, match="READY never rises"):
        measure.ready_cycles(time, clk_cal, rst_n, np.full_like(time, VDD), VDD)


def test_reset_that_never_rises_fails():
    time, clk_cal, rst_n, ready = ready_record(edge_time(170) + 0.6e-9)
    with pytest.raises(MeasureError, match="RST_N never rises"):
        measure.ready_cycles(time, clk_cal, np.zeros_like(time), ready, VDD)


def test_ready_before_any_clock_fails():
    time, clk_cal, rst_n, ready = ready_record(107e-9)
    with pytest.raises(MeasureError, match="before any"):
        measure.ready_cycles(time, clk_cal, rst_n, ready, VDD)


# post scripts

def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def write_table(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.15e", header=" ".join(names), comments=" ")


def failed(result):
    return result.returncode != 0 and result.stdout == "" and result.stderr.strip() != ""


def substep_columns(i_out, i_outb):
    return {"code": np.arange(transfer.CODES, dtype=float), "iout": i_out * 4e-3, "ioutb": i_outb * 4e-3}


def test_substep_post(tmp_path):
    write_table(tmp_path / "substep.txt", substep_columns(*planted({180: 1.3})))
    result = run_post("substep_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["error_code"] == 180
    assert values["error_lsb"] == pytest.approx(1.3 * 16 / 16.3 - 1, rel=1e-5)


def test_substep_post_out_of_order_codes_fail(tmp_path):
    columns = substep_columns(*ideal_pair())
    columns["code"] = columns["code"][::-1].copy()
    write_table(tmp_path / "substep.txt", columns)
    assert failed(run_post("substep_post.py", tmp_path))


def test_substep_post_missing_column_fails(tmp_path):
    columns = substep_columns(*ideal_pair())
    del columns["ioutb"]
    write_table(tmp_path / "substep.txt", columns)
    assert failed(run_post("substep_post.py", tmp_path))


def test_post_without_run_folder_fails():
    assert failed(run_post("substep_post.py", None))


def test_post_with_missing_file_fails(tmp_path):
    assert failed(run_post("substep_post.py", tmp_path))


def step_columns(up_tau, down_tau):
    up_edge, down_edge = 11.05e-9, 35.05e-9
    time, diff = first_order([up_edge, down_edge], [up_tau, down_tau], [1, -1], 60e-9, spacing=2e-12)
    clk = clock(time, 1.05e-9, 4e-9, high=1.9e-9)
    diff = diff * 2

    # far-end voltages fall with their own output current
    return {"time": time, "clk": clk, "outp": VDD - 0.05 - diff / 2, "outn": VDD - 0.05 + diff / 2}


@pytest.mark.parametrize("up_tau, down_tau", [(0.25e-9, 0.3e-9), (0.3e-9, 0.25e-9)])
def test_step_post(tmp_path, up_tau, down_tau):
    write_table(tmp_path / "step.txt", step_columns(up_tau, down_tau))
    result = run_post("step_post.py", tmp_path, "--up", "11e-9", "--down", "35e-9", "--window", "20e-9")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_up_ns"] == pytest.approx(up_tau * 1e9 * LN200, rel=5e-3)
    assert values["settle_down_ns"] == pytest.approx(down_tau * 1e9 * LN200, rel=5e-3)
    assert values["settle_ns"] == pytest.approx(0.3 * LN200, rel=5e-3)


def test_step_post_swapped_edges_fail(tmp_path):
    write_table(tmp_path / "step.txt", step_columns(0.25e-9, 0.3e-9))
    assert failed(run_post("step_post.py", tmp_path, "--up", "35e-9", "--down", "11e-9", "--window", "20e-9"))


def test_step_post_rising_clock_edge_fails(tmp_path):
    write_table(tmp_path / "step.txt", step_columns(0.25e-9, 0.3e-9))
    assert failed(run_post("step_post.py", tmp_path, "--up", "9e-9", "--down", "35e-9", "--window", "20e-9"))


def test_step_post_missing_column_fails(tmp_path):
    columns = step_columns(0.25e-9, 0.3e-9)
    del columns["outn"]
    write_table(tmp_path / "step.txt", columns)
    assert failed(run_post("step_post.py", tmp_path, "--up", "11e-9", "--down", "35e-9", "--window", "20e-9"))


def test_step_post_without_supply_fails(tmp_path):
    write_table(tmp_path / "step.txt", step_columns(0.25e-9, 0.3e-9))
    result = run_post("step_post.py", tmp_path, "--up", "11e-9", "--down", "35e-9", "--window", "20e-9",
                      vdd=None)
    assert failed(result)


def top_columns(ready_edge=170, stop=5.04e-6, output_delay=0.6e-9):
    i_out, i_outb = transfer.output_pair(tone.words())
    launch = tone.FIRST_WORD_TIME + tone.OUTPUT_LATENCY + output_delay
    corners, out_levels, outb_levels = [0.0], [0.0], [1.0]
    for index in range(tone.words().size):
        edge = launch + index * tone.CLOCK_PERIOD
        corners += [edge, edge + 50e-12]
        out_levels += [out_levels[-1], i_out[index]]
        outb_levels += [outb_levels[-1], i_outb[index]]

    time = np.unique(np.concatenate([np.arange(0, stop, 0.5e-9), corners]))
    time = time[time <= stop]
    _, clk_cal, rst_n, ready = ready_record(edge_time(ready_edge) + 0.6e-9)
    grid = np.arange(0, 3.7e-6, 25e-12)
    return {
        "time": time,
        "clk_cal": np.interp(time, grid, clk_cal),
        "rst_n": np.interp(time, grid, rst_n),
        "ready": np.interp(time, grid, ready),
        "outp": VDD - 0.1 * np.interp(time, corners, out_levels),
        "outn": VDD - 0.1 * np.interp(time, corners, outb_levels),
        "ivdd": 5e-3 + 1e-3 * np.sin(2 * np.pi * time / tone.CLOCK_PERIOD),
    }


FINAL_CODES = [9, 8, 7, 8, 10, 8, 6, 8, 8, 5, 8, 11, 8, 7, 8, 12]


def trim_columns(final=FINAL_CODES, reset=None, cal_err=0.0, stop=5.04e-6, vdd=VDD):
    # every trim at code 8 until the search starts at 1 us, then the final codes
    reset = [8] * 16 if reset is None else reset
    time = np.array([0.0, 0.999e-6, 1.0e-6, stop])
    columns = {"time": time, "cal_err": np.array([0.0, 0.0, cal_err, cal_err]) * vdd}
    for cell in range(16):
        for bit in range(4):
            before = (reset[cell] >> bit) & 1
            after = (final[cell] >> bit) & 1
            columns[f"trim_{4 * cell + bit}"] = vdd * np.array([before, before, after, after], dtype=float)
    return columns


def test_top_post_codes(tmp_path):
    write_table(tmp_path / "top.txt", top_columns())
    reset = [8] * 16
    reset[5] = 0
    write_table(tmp_path / "top_trims.txt", trim_columns(reset=reset, cal_err=1.0))
    values = figures(run_post("top_post.py", tmp_path).stdout)
    assert values["reset_codes_off"] == 1
    assert values["cal_err"] == 1
    assert [values[f"code_{cell}"] for cell in range(16)] == FINAL_CODES


def test_top_post_without_trims_fails(tmp_path):
    write_table(tmp_path / "top.txt", top_columns())
    assert failed(run_post("top_post.py", tmp_path))


def test_top_post(tmp_path):
    write_table(tmp_path / "top.txt", top_columns())
    write_table(tmp_path / "top_trims.txt", trim_columns())
    result = run_post("top_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["reset_codes_off"] == 0
    assert values["cal_err"] == 0
    assert values["ready_cycles"] == 170
    assert values["sfdr_db"] == pytest.approx(62.16, abs=0.05)
    assert values["power_mw"] == pytest.approx(9.0, rel=1e-3)


def test_top_post_at_the_low_supply(tmp_path):
    write_table(tmp_path / "top.txt", top_columns(ready_edge=180))
    write_table(tmp_path / "top_trims.txt", trim_columns(vdd=1.62))
    result = run_post("top_post.py", tmp_path, vdd="1.62")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ready_cycles"] == 180
    assert values["power_mw"] == pytest.approx(1.62 * 5, rel=1e-3)


def test_top_post_short_record_fails(tmp_path):
    write_table(tmp_path / "top.txt", top_columns(stop=5.03e-6))
    write_table(tmp_path / "top_trims.txt", trim_columns())
    assert failed(run_post("top_post.py", tmp_path))


def test_top_post_start_option(tmp_path):
    write_table(tmp_path / "top.txt", top_columns())
    write_table(tmp_path / "top_trims.txt", trim_columns())
    result = run_post("top_post.py", tmp_path, "--start", "3.9e-6")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["sfdr_db"] < 50


def test_top_post_garbled_row_fails(tmp_path):
    path = tmp_path / "top.txt"
    write_table(path, top_columns())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert failed(run_post("top_post.py", tmp_path))


# gate crossing shift

def _ramp(start, rising=True):
    time = np.linspace(0, 20e-9, 2001)
    value = np.clip((time - start) / 100e-12, 0, 1) * 1.8
    return time, value if rising else 1.8 - value


def test_first_crossing_of_a_ramp():
    time, value = _ramp(5e-9)
    assert measure.first_crossing(time, value, 0.9, 1e-9) == pytest.approx(5.05e-9, abs=1e-13)


def test_first_crossing_takes_the_edge_after_the_time_given():
    time = np.linspace(0, 20e-9, 2001)
    value = 1.8 * ((np.abs(time - 4e-9) < 1e-9) | (np.abs(time - 12e-9) < 1e-9))
    assert measure.first_crossing(time, value, 0.9, 8e-9) == pytest.approx(11e-9, abs=2e-11)


def test_first_crossing_of_the_wrong_sense_fails():
    time, value = _ramp(5e-9)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, value, 0.9, 1e-9, rising=False)


@pytest.mark.parametrize("rise_shift, fall_shift, expected",
                         [(12e-12, -30e-12, 30.0), (-30e-12, 12e-12, 30.0), (18e-12, 7e-12, 18.0)])
def test_crossing_shift_is_the_worst_in_both_orders(rise_shift, fall_shift, expected):
    # both edges move, by unequal amounts, so a sum or a mean of the two cannot pass
    time, rise = _ramp(5e-9)
    _, fall = _ramp(8e-9, rising=False)
    _, later_rise = _ramp(5e-9 + rise_shift)
    _, later_fall = _ramp(8e-9 + fall_shift, rising=False)
    reference = {"time": time, "a": rise, "b": fall}
    other = {"time": time, "a": later_rise, "b": later_fall}
    edges = [("a", 1e-9, True), ("b", 1e-9, False)]
    assert measure.crossing_shift_ps(reference, other, 0.9, edges) == pytest.approx(expected, abs=0.1)
    assert measure.crossing_shift_ps(other, reference, 0.9, edges) == pytest.approx(expected, abs=0.1)


def test_crossing_shift_missing_column_fails():
    time, value = _ramp(5e-9)
    with pytest.raises(KeyError):
        measure.crossing_shift_ps({"time": time, "a": value}, {"time": time}, 0.9, [("a", 1e-9, True)])


# step bench's mid step

MID_ARGUMENTS = ("--up", "11e-9", "--down", "35e-9", "--window", "20e-9",
                 "--mid-up", "59e-9", "--mid-down", "71e-9", "--mid-window", "12e-9")


def mid_step_columns(mid_up_tau, mid_down_tau, mid_swing=0.145):
    edges = [11.05e-9, 35.05e-9, 59.05e-9, 71.05e-9]
    time = np.arange(0, 90e-9 + 1e-12, 2e-12)
    diff = np.zeros_like(time)
    for edge, tau, height in zip(edges, [0.25e-9, 0.3e-9, mid_up_tau, mid_down_tau], [0.2, -0.2, 0.1, -0.1]):
        after = time >= edge
        diff[after] += height * (1 - np.exp(-(time[after] - edge) / tau))

    # mid falls from cell 0's level to cell 7's over the mid step and comes back
    mid = np.full_like(time, 0.9)
    for edge, sign in zip(edges[2:], [-1, 1]):
        after = time >= edge
        mid[after] += sign * mid_swing * (1 - np.exp(-(time[after] - edge) / 0.1e-9))

    return {"time": time, "clk": clock(time, 1.05e-9, 4e-9, high=1.9e-9),
            "outp": VDD - 0.05 - diff / 2, "outn": VDD - 0.05 + diff / 2, "mid": mid}


@pytest.mark.parametrize("mid_up_tau, mid_down_tau", [(0.2e-9, 0.4e-9), (0.4e-9, 0.2e-9)])
def test_step_post_mid_step(tmp_path, mid_up_tau, mid_down_tau):
    write_table(tmp_path / "step.txt", mid_step_columns(mid_up_tau, mid_down_tau))
    result = run_post("step_post.py", tmp_path, *MID_ARGUMENTS)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_up_ns"] == pytest.approx(0.25 * LN200, rel=5e-3)
    assert values["settle_down_ns"] == pytest.approx(0.3 * LN200, rel=5e-3)
    assert values["settle_ns"] == pytest.approx(0.3 * LN200, rel=5e-3)
    assert values["settle_mid_up_ns"] == pytest.approx(mid_up_tau * 1e9 * LN200, rel=5e-3)
    assert values["settle_mid_down_ns"] == pytest.approx(mid_down_tau * 1e9 * LN200, rel=5e-3)
    assert values["settle_mid_ns"] == pytest.approx(0.4 * LN200, rel=5e-3)
    assert values["mid_swing_mv"] == pytest.approx(145, rel=1e-3)


def test_step_post_without_mid_step_prints_the_full_scale_figures_only(tmp_path):
    write_table(tmp_path / "step.txt", mid_step_columns(0.2e-9, 0.4e-9))
    result = run_post("step_post.py", tmp_path, *MID_ARGUMENTS[:6])
    assert result.returncode == 0, result.stderr
    assert set(figures(result.stdout)) == {"settle_ns", "settle_up_ns", "settle_down_ns"}


def test_step_post_mid_edges_swapped_fail(tmp_path):
    write_table(tmp_path / "step.txt", mid_step_columns(0.2e-9, 0.4e-9))
    arguments = list(MID_ARGUMENTS)
    arguments[7], arguments[9] = arguments[9], arguments[7]
    assert failed(run_post("step_post.py", tmp_path, *arguments))


def test_step_post_mid_step_not_played_fails(tmp_path):
    columns = mid_step_columns(0.2e-9, 0.4e-9)
    time = columns["time"]
    held = time >= 59.05e-9
    settled = np.interp(58e-9, time, columns["outn"] - columns["outp"])
    columns["outp"][held] = VDD - 0.05 - settled / 2
    columns["outn"][held] = VDD - 0.05 + settled / 2
    write_table(tmp_path / "step.txt", columns)
    assert failed(run_post("step_post.py", tmp_path, *MID_ARGUMENTS))


def test_step_post_mid_step_past_the_record_fails(tmp_path):
    write_table(tmp_path / "step.txt", mid_step_columns(0.2e-9, 0.4e-9))
    arguments = list(MID_ARGUMENTS)
    arguments[-1] = "30e-9"
    assert failed(run_post("step_post.py", tmp_path, *arguments))


def test_step_post_mid_column_missing_fails(tmp_path):
    columns = mid_step_columns(0.2e-9, 0.4e-9)
    del columns["mid"]
    write_table(tmp_path / "step.txt", columns)
    assert failed(run_post("step_post.py", tmp_path, *MID_ARGUMENTS))


@pytest.mark.parametrize("dropped", ["--mid-up", "--mid-down", "--mid-window"])
def test_step_post_partial_mid_arguments_fail(tmp_path, dropped):
    write_table(tmp_path / "step.txt", mid_step_columns(0.2e-9, 0.4e-9))
    arguments = list(MID_ARGUMENTS)
    index = arguments.index(dropped)
    del arguments[index:index + 2]
    result = run_post("step_post.py", tmp_path, *arguments)
    assert result.returncode != 0 and result.stdout == ""


def test_step_post_garbled_mid_row_fails(tmp_path):
    write_table(tmp_path / "step.txt", mid_step_columns(0.2e-9, 0.4e-9))
    path = tmp_path / "step.txt"
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].rsplit(" ", 1)[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    assert failed(run_post("step_post.py", tmp_path, *MID_ARGUMENTS))
