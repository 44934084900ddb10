import importlib.util
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from benches import crossing
from benches.records import MeasureError, RecordError
from model import blocks, errors, search, sfdr, tone, transfer

ROOT = Path(__file__).resolve().parents[2]
FULL_SCALE = 4e-3
TRIM_STEP = 0.01


def ideal_blocks(**changes):
    design = transfer.design_steps() * FULL_SCALE
    codes = np.arange(search.CODES)
    cells = design[:, None] * (1 + TRIM_STEP * (codes[None, :] - blocks.CENTRE_CODE))
    branches = design[:blocks.BRANCHES] * (1 + TRIM_STEP / 2)
    values = dict(
        cells=cells, branches=branches, trip=0.0, mid_ratio=np.ones(transfer.SEGMENTS), compliance=0.0,
        split=np.arange(transfer.SUBSTEPS) / transfer.SUBSTEPS, mid_level=np.full(transfer.SEGMENTS, 0.8),
        mid_capacitance=0.0, resistance=25.0, delay={"rise": 0.0, "fall": 0.0},
        area={"rise": 0.0, "fall": 0.0}, unit_area={"rise": 0.0, "fall": 0.0})
    values.update(changes)
    return errors.Blocks(**values)


def centre_codes():
    return np.full(transfer.SEGMENTS, blocks.CENTRE_CODE)


# the tone from block parameters
def test_ideal_blocks_give_the_ideal_transfers_sfdr():
    record = errors.tone_record(ideal_blocks(), centre_codes())
    assert sfdr.sfdr_db(record) == pytest.approx(62.16, abs=0.01)


def test_a_common_delay_moves_no_spur():
    delayed = ideal_blocks(delay={"rise": 1.1e-9, "fall": 1.1e-9})
    assert sfdr.sfdr_db(errors.tone_record(delayed, centre_codes())) == pytest.approx(62.16, abs=0.05)


def sample_areas(blocks_, codes):
    """Each analysed sample's area against its own final level, from the synthesised record."""
    record = errors.tone_record(blocks_, codes).reshape(tone.ANALYSED_SAMPLES, errors.POINTS)
    tick = tone.CLOCK_PERIOD / errors.POINTS
    i_out, i_outb = errors.output_currents(blocks_, codes, tone.words())
    levels = blocks_.resistance * (i_out - i_outb)[tone.WARMUP_SAMPLES:]
    return (record - levels[:, None]).sum(axis=1) * tick, np.diff(blocks_.resistance * (i_out - i_outb))


@pytest.mark.parametrize("rise, fall", [(0.3e-12, -0.1e-12), (-0.1e-12, 0.3e-12)])
def test_each_sample_carries_its_delay_and_an_area_for_every_boundary(rise, fall):
    delay = {"rise": 0.9e-9, "fall": 1.0e-9}
    blocks_ = ideal_blocks(delay=delay, area={"rise": rise, "fall": fall})
    areas, steps = sample_areas(blocks_, centre_codes())
    words = tone.words()
    counts = np.abs(crossing.boundaries(words))[tone.WARMUP_SAMPLES - 1:]
    steps = steps[tone.WARMUP_SAMPLES - 1:]
    expected = np.where(steps > 0, -delay["rise"] * steps + rise * counts,
                        -delay["fall"] * steps + fall * counts)
    np.testing.assert_allclose(areas, expected, atol=1e-18)
    # one boundary, two and three all occur, in both directions
    for count in (1, 2, 3):
        assert np.any((counts == count) & (steps > 0)) and np.any((counts == count) & (steps < 0))


@pytest.mark.parametrize("rise, fall", [(0.04e-12, -0.11e-12), (-0.11e-12, 0.04e-12)])
def test_each_sample_carries_an_area_for_every_unit_moved_and_mids_charge(rise, fall):
    delay = {"rise": 0.6e-9, "fall": 0.7e-9}
    mid_level = 0.95 - 0.01 * np.arange(transfer.SEGMENTS)
    capacitance = 250e-15
    blocks_ = ideal_blocks(delay=delay, unit_area={"rise": rise, "fall": fall}, mid_level=mid_level,
                           mid_capacitance=capacitance)
    areas, steps = sample_areas(blocks_, centre_codes())
    words = tone.words()[tone.WARMUP_SAMPLES - 1:]
    steps = steps[tone.WARMUP_SAMPLES - 1:]
    units = np.diff(words % 16)
    # mid's charge is r c times mid's step, split by the new sub-step
    mid_step = np.diff(mid_level[words // 16])
    charge = 25.0 * capacitance * mid_step * (2 * (words[1:] % 16) / 16 - 1)
    expected = np.where(steps > 0, -delay["rise"] * steps + rise * units,
                        -delay["fall"] * steps + fall * units) + charge
    np.testing.assert_allclose(areas, expected, atol=1e-19)
    # units move both ways in both directions, and mid's charge is of both signs
    assert np.abs(charge).max() > 1e-15
    assert np.any(charge > 1e-16) and np.any(charge < -1e-16)
    for rising in (steps > 0, steps < 0):
        assert np.any(rising & (units > 0)) and np.any(rising & (units < 0))


def test_an_area_a_boundary_costs_sfdr_and_a_larger_one_more():
    small = ideal_blocks(area={"rise": 1.0e-12, "fall": -1.0e-12})
    large = ideal_blocks(area={"rise": 5.0e-12, "fall": -5.0e-12})
    small_db = sfdr.sfdr_db(errors.tone_record(small, centre_codes()))
    large_db = sfdr.sfdr_db(errors.tone_record(large, centre_codes()))
    assert large_db < small_db < 62.16
    # once the boundaries' spur outgrows the transfer's own, five times the area costs 14 dB
    assert small_db - large_db == pytest.approx(20 * np.log10(5), abs=1.0)


def test_mid_charge_follows_the_new_sub_step_and_mids_step():
    words = np.array([16 * 3 + 4, 16 * 5 + 12, 16 * 5 + 12])
    mid = np.array([0.80, 0.76, 0.76])
    areas = errors.mid_areas(words, mid, 300e-15, 25.0)
    # mid falls by 40 mv, the new split sends 12/16 of the charge that it gives up to out
    assert areas[0] == pytest.approx(25.0 * 300e-15 * -0.04 * (2 * 12 / 16 - 1))
    assert areas[1] == 0


def test_mid_charge_of_a_rising_mid_below_half_the_split():
    words = np.array([16 * 6 + 9, 16 * 1 + 3])
    areas = errors.mid_areas(words, np.array([0.76, 0.81]), 250e-15, 25.0)
    # mid rises by 50 mv and 3/16 of its charge is drawn from out
    assert areas[0] == pytest.approx(25.0 * 250e-15 * 0.05 * (2 * 3 / 16 - 1))
    assert areas[0] < 0


def test_compliance_scales_each_side_by_its_own_voltage():
    compliance = 0.04
    blocks_ = ideal_blocks(compliance=compliance)
    words = tone.words()
    i_out, i_outb = errors.output_currents(blocks_, centre_codes(), words)

    # each side's cells follow that side's drop below the mean half of full scale, at the fixed point
    design = transfer.design_steps() * FULL_SCALE
    segment, substep = np.divmod(words, 16)
    below = np.array([design[:k].sum() for k in segment])
    above = np.array([design[k + 1:].sum() for k in segment])
    mid = design[segment] * substep / 16
    gain = compliance * 25.0
    half = FULL_SCALE / 2
    expected_out = (below * (1 + gain * half) + mid) / (1 + gain * below)
    expected_outb = (above * (1 + gain * half) + design[segment] - mid) / (1 + gain * above)
    # two passes of the model's iteration leave 3e-8 of the fixed point; the term itself is 2e-3
    np.testing.assert_allclose(i_out, expected_out, rtol=1e-6)
    np.testing.assert_allclose(i_outb, expected_outb, rtol=1e-6)
    assert i_out.max() < transfer.output_current(words).max() * FULL_SCALE * (1 - 0.5 * gain * half)


def test_a_cells_current_on_mid_follows_its_mid_ratio():
    mid_ratio = np.ones(transfer.SEGMENTS)
    mid_ratio[5] = 0.97
    words = np.array([16 * 5 + 4, 16 * 6 + 4])
    i_out, i_outb = errors.output_currents(ideal_blocks(mid_ratio=mid_ratio), centre_codes(), words)
    design = transfer.design_steps() * FULL_SCALE
    assert i_out[0] == pytest.approx(design[:5].sum() + 0.97 * design[5] * 4 / 16)
    assert i_outb[0] == pytest.approx(design[6:].sum() + 0.97 * design[5] * 12 / 16)
    assert i_out[1] + i_outb[1] == pytest.approx(FULL_SCALE)


def planted_crossings(truth):
    words = np.array(blocks.CROSSING_WORDS)
    steps = np.diff(transfer.output_current(words)) * FULL_SCALE * 25.0
    units = np.diff(words % 16)
    counts = np.abs(crossing.boundaries(words))
    areas = np.array([-truth[name][0] * step + truth[name][1] * unit + truth[name][2] * count
                      for step, unit, count, name in zip(steps, units, counts, np.where(steps > 0, "rise", "fall"))])
    return steps, areas, words


@pytest.mark.parametrize("order", [1, -1])
def test_the_fit_recovers_known_crossing_terms(order):
    truth = {"rise": (0.9e-9, 0.05e-12, 0.3e-12), "fall": (1.0e-9, -0.08e-12, -0.4e-12)}
    if order < 0:
        truth = {"rise": truth["fall"], "fall": truth["rise"]}
    delay, unit_area, area, condition = errors.fit_crossings(*planted_crossings(truth))
    for name in ("rise", "fall"):
        assert delay[name] == pytest.approx(truth[name][0], rel=1e-6)
        assert unit_area[name] == pytest.approx(truth[name][1], rel=1e-6)
        assert area[name] == pytest.approx(truth[name][2], rel=1e-6)
    assert 1 < condition < 10


def planted_path_record(truth, mid_level, capacitance, resistance=25.0):
    """A path record whose steps carry known delays and areas besides mid's charge."""
    tick = 5e-12
    time = np.arange(0, blocks.STOP_TIME + tick / 2, tick)
    rising_edges = blocks.clock_rising_edges()
    clock_points = [(0.0, 0.0)]
    for rising in rising_edges:
        falling = rising + blocks.EDGE + blocks.CLOCK_HIGH
        clock_points += [(rising, 0.0), (rising + blocks.EDGE, 1.8),
                         (falling, 1.8), (falling + blocks.EDGE, 0.0)]
    clock = np.interp(time, *np.array(clock_points).T)

    words = np.array(blocks.CROSSING_WORDS)
    levels = resistance * transfer.differential(words) * FULL_SCALE
    segments, substeps = np.divmod(words, 16)
    output = np.full(time.size, levels[0])
    mid = np.full(time.size, mid_level[segments[0]])
    charge = resistance * capacitance * np.diff(mid_level[segments]) * (2 * substeps[1:] / 16 - 1)
    for index, edge in enumerate(blocks.nominal_edges()):
        step = levels[index + 1] - levels[index]
        name = "rise" if step > 0 else "fall"
        delay, unit, boundary = truth[name]
        output += step * np.clip((time - edge - delay) / 10e-12 + 0.5, 0, 1)
        # the areas as a raised-cosine pulse of 200 ps early in the step
        extra = (unit * (substeps[index + 1] - substeps[index])
                 + boundary * abs(segments[index + 1] - segments[index]))
        phase = np.clip((time - edge - 0.1e-9) / 200e-12, 0, 1)
        output += (extra + charge[index]) / 200e-12 * (1 - np.cos(2 * np.pi * phase))
        mid_step = mid_level[segments[index + 1]] - mid_level[segments[index]]
        mid += mid_step * np.clip((time - edge) / 50e-12, 0, 1)
    common = 1.75
    return {"time": time, "v(clk)": clock, "v(out)": common - output / 2, "v(outb)": common + output / 2,
            "v(mid)": mid}


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_terms_take_mids_charge_off_before_the_fit(order):
    truth = {"rise": (0.5e-9, 0.03e-12, -0.07e-12), "fall": (0.55e-9, -0.05e-12, -0.2e-12)}
    if order < 0:
        truth = {"rise": truth["fall"], "fall": truth["rise"]}
    mid_level = 0.95 - 0.02 * np.arange(transfer.SEGMENTS)
    table = planted_path_record(truth, mid_level, 250e-15)
    delay, unit_area, area, _ = errors.crossing_terms(table, 25.0, 250e-15)
    for name in ("rise", "fall"):
        assert delay[name] == pytest.approx(truth[name][0], rel=1e-3)
        assert unit_area[name] == pytest.approx(truth[name][1], abs=1e-3 * 1e-12)
        assert area[name] == pytest.approx(truth[name][2], abs=1e-3 * 1e-12)


def test_the_fit_refuses_words_that_leave_its_terms_collinear():
    words = np.array([85, 127, 85, 127, 85, 127, 85, 127, 85, 127, 85, 127, 85])
    steps = np.diff(words) * 1.1e-3
    with pytest.raises(MeasureError):
        errors.fit_crossings(steps, -1e-9 * steps, words)


def test_the_crossing_words_keep_the_fit_well_conditioned():
    words = np.array(blocks.CROSSING_WORDS)
    steps = np.diff(transfer.output_current(words)) * FULL_SCALE * 25.0
    assert errors.condition_number(errors.form_columns(steps, words)) < 5
    assert set(words // 16) == set(blocks.MOVING_CELLS)


def midac_table(capacitance, conductance=1 / 280, level=1.05):
    frequency = np.logspace(np.log10(5e6), np.log10(80e6), 7)
    voltage = 1 / (conductance + 2j * np.pi * frequency * capacitance)
    return {"frequency": frequency, "vreal": voltage.real, "vimag": voltage.imag,
            "vmid": np.full(frequency.size, level)}


@pytest.mark.parametrize("capacitance", [120e-15, 250e-15])
def test_mids_capacitance_from_its_admittance(capacitance):
    found, level = errors.mid_capacitance(midac_table(capacitance), 1.8)
    assert found == pytest.approx(capacitance, rel=1e-9)
    assert level == pytest.approx(1.05)


def test_a_midac_record_without_a_level_fails():
    with pytest.raises(RecordError):
        errors.mid_capacitance(midac_table(250e-15, level=0.0), 1.8)


# step errors after the replayed search
def test_a_cell_off_by_more_than_the_trim_range_fails_the_step_row():
    bad = ideal_blocks()
    cells = bad.cells.copy()
    cells[0] *= 0.90
    values, step_errors, untrimmed = errors.figures(replace(bad, cells=cells))
    assert values["steps_ok"] == 0 and values["cal_err"] == 1
    # cell 0 ends at code 15, 7% over its own 10% low, and the rest take up its share
    assert values["worst_step"] == 0 and step_errors[0] < -errors.STEP_LIMIT
    assert untrimmed[0] == pytest.approx(0.90 / (1 - 0.1 * transfer.design_steps()[0]) - 1)


@pytest.mark.parametrize("first, second", [(0, 15), (15, 0)])
def test_the_worst_step_is_the_larger_error_in_either_order(first, second):
    blocks_ = ideal_blocks()
    cells = blocks_.cells.copy()
    cells[first] *= 1.004
    cells[second] *= 0.985
    values, step_errors, _ = errors.figures(replace(blocks_, cells=cells, trip=0.0))
    assert values["worst_step"] == second == int(np.argmax(np.abs(step_errors)))


# block results
def cal_table(states=len(blocks.STATE_CODES)):
    design = transfer.design_steps() * FULL_SCALE
    table = {"i(vreplica)": np.linspace(40e-6, 390e-6, states)}
    for cell in range(transfer.SEGMENTS):
        table[f"i(vcell{cell})"] = design[cell] * (1 + TRIM_STEP * (np.array(blocks.STATE_CODES[:states]) - 8))
    return table


def test_cal_currents_rebuild_every_code_from_the_trim_bits():
    cells, branches = errors.cal_currents(cal_table())
    design = transfer.design_steps() * FULL_SCALE
    np.testing.assert_allclose(cells[3], design[3] * (1 + TRIM_STEP * (np.arange(16) - 8)))
    assert branches.shape == (8,)


def test_a_cal_table_short_of_a_state_fails():
    with pytest.raises(RecordError):
        errors.cal_currents(cal_table(states=7))


def model_bisection():
    return errors.bisection(load_bench().comparator_deck((ROOT / "benches" / "cmp.sp").read_text()))


def test_the_model_bisects_the_cmp_window_six_times():
    half_window, count = model_bisection()
    assert half_window == pytest.approx(0.8e-6)
    assert count == 6


def test_the_comparator_trip_is_signed_against_its_replica():
    window = model_bisection()
    assert errors.comparator_trip("replica_ua = 38.5\ntrip_ua = 38.45\n", *window) == pytest.approx(-50e-9)
    assert errors.comparator_trip("trip_ua = 38.55\nreplica_ua = 38.5\n", *window) == pytest.approx(50e-9)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset", [0.7875, 0.776])
def test_a_trip_within_one_step_of_the_windows_edge_fails(sign, offset):
    # six equal decisions, a comparator stuck at one answer, end half a 25 na step inside the edge
    window = model_bisection()
    with pytest.raises(RecordError):
        errors.comparator_trip(f"replica_ua = 38.5\ntrip_ua = {38.5 + sign * offset}\n", *window)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset", [0.7625, 0.774])
def test_a_trip_just_inside_the_limit_passes(sign, offset):
    window = model_bisection()
    trip = errors.comparator_trip(f"replica_ua = 38.5\ntrip_ua = {38.5 + sign * offset}\n", *window)
    assert trip == pytest.approx(sign * offset * 1e-6)


@pytest.mark.parametrize("text", ["replica_ua = 38.5\n", "replica_ua = 38.5\ntrip_ua = x\n",
                                  "replica_ua = 38.5\ntrip_ua = 38.4\ntrip_ua = 38.4\n",
                                  "replica_ua = 38.5\ntrip_ua = 39.3\n"])
def test_a_missing_garbled_or_clipped_trip_fails(text):
    with pytest.raises(RecordError):
        errors.comparator_trip(text, *model_bisection())


@pytest.mark.parametrize("change", [("while step < 6", "while step < n"),
                                    ("replica + 0.8e-6", "replica + 0.7e-6"),
                                    ("let low = replica - 0.8e-6\n", "")])
def test_a_comparator_deck_without_a_plain_bisection_fails(change):
    deck = load_bench().comparator_deck((ROOT / "benches" / "cmp.sp").read_text())
    assert change[0] in deck
    with pytest.raises(RecordError):
        errors.bisection(deck.replace(*change))


def write_cal_record(path):
    table = cal_table()
    path.write_text(" ".join(errors.CAL_COLUMNS) + "\n"
                    + "\n".join(" ".join(f"{table[name][state]:.9e}" for name in errors.CAL_COLUMNS)
                                for state in range(len(blocks.STATE_CODES))) + "\n")


def run_folder(folder, fs_record):
    write_cal_record(folder / "model_cal.txt")
    if fs_record:
        write_cal_record(folder / "model_cal_fs.txt")
    deck = load_bench().comparator_deck((ROOT / "benches" / "cmp.sp").read_text())
    (folder / "model_comparator.sp").write_text(deck)
    return "replica_ua = 38.5\ntrip_ua = 38.45\n"


def test_a_missing_path_record_fails(tmp_path):
    log = run_folder(tmp_path, fs_record=False)
    with pytest.raises(RecordError, match="model_path.txt"):
        errors.read_blocks(tmp_path, log)


@pytest.mark.parametrize("full_scale, fs_record", [(160, True), (200, False), (128, False)])
def test_the_cal_record_at_the_pins_fs_is_read_exactly_when_fs_is_not_160(tmp_path, full_scale, fs_record):
    log = run_folder(tmp_path, fs_record)
    with pytest.raises(RecordError, match="model_cal_fs.txt"):
        errors.read_blocks(tmp_path, log, full_scale)


@pytest.mark.parametrize("full_scale, fs_record", [(160, False), (200, True)])
def test_the_fs_record_that_matches_fs_gets_past_the_cal_records(tmp_path, full_scale, fs_record):
    # the run then stops at the path record, which this folder lacks
    log = run_folder(tmp_path, fs_record)
    with pytest.raises(RecordError, match="model_path.txt"):
        errors.read_blocks(tmp_path, log, full_scale)


def test_a_missing_comparator_deck_fails(tmp_path):
    log = run_folder(tmp_path, fs_record=False)
    (tmp_path / "model_comparator.sp").unlink()
    with pytest.raises(RecordError, match="comparator deck"):
        errors.read_blocks(tmp_path, log)


def test_a_garbled_cal_record_fails(tmp_path):
    (tmp_path / "model_cal.txt").write_text(" ".join(errors.CAL_COLUMNS) + "\n1e-4 nan\n")
    with pytest.raises(RecordError):
        errors.read_blocks(tmp_path, "replica_ua = 38.5\ntrip_ua = 38.45\n")


def word_levels(total_spread=0.0):
    words = np.array(blocks.CROSSING_WORDS)
    design = transfer.design_steps() * FULL_SCALE
    segments, substeps = np.divmod(words, 16)
    i_out = np.array([design[:k].sum() + m / 16 * design[k] for k, m in zip(segments, substeps)])
    i_outb = FULL_SCALE - i_out
    i_outb[0] *= 1 + total_spread
    levels = {"i(vout)": -i_out, "i(voutb)": -i_outb, "v(out)": 1.8 - 25 * i_out,
              "v(outb)": 1.8 - 25 * i_outb, "v(mid)": 0.95 - 0.01 * np.sqrt(design[segments] * 1e6)}
    for cell in blocks.MOVING_CELLS:
        levels[f"i(vx{cell})"] = np.full(len(words), design[cell])
    return levels


def test_path_parameters_from_ideal_word_levels():
    cells = ideal_blocks().cells
    mid_ratio, split, mid_level, resistance = errors.path_parameters(word_levels(), cells)
    assert resistance == pytest.approx(25.0)
    np.testing.assert_allclose(mid_ratio, 1.0)
    visited = np.unique(np.array(blocks.CROSSING_WORDS) % 16)
    np.testing.assert_allclose(split[visited], visited / 16, atol=1e-12)


def test_mid_ratio_and_mids_level_from_word_levels():
    words = np.array(blocks.CROSSING_WORDS)
    design = transfer.design_steps() * FULL_SCALE
    ratio = 1 - 0.01 * (np.arange(len(blocks.MOVING_CELLS)) + 1)
    levels = word_levels()
    for cell in blocks.MOVING_CELLS:
        levels[f"i(vx{cell})"] = np.where(words // 16 == cell, ratio[cell], 1.0) * design[cell]
    mid_ratio, _, _, _ = errors.path_parameters(levels, ideal_blocks().cells)
    np.testing.assert_allclose(mid_ratio[:8], ratio, rtol=1e-12)
    np.testing.assert_allclose(mid_ratio[8:], ratio[::-1], rtol=1e-12)
    # mid's level is the words' line in the square root of the cell on mid, at each cell's own current
    on_mid = ratio[words // 16] * design[words // 16]
    levels["v(mid)"] = 0.95 - 6.0 * np.sqrt(on_mid)
    _, _, mid_level, _ = errors.path_parameters(levels, ideal_blocks().cells)
    np.testing.assert_allclose(mid_level, 0.95 - 6.0 * np.sqrt(design), rtol=1e-9)


def compliance_table(slope, segment=blocks.CROSSING_WORDS[0] // 16, move=-0.1):
    """A 2 by 2 sweep of both outputs, each cell following its own side by the slope."""
    design = transfer.design_steps() * FULL_SCALE
    out = 1.75 + np.array([0, move, 0, move])
    outb = 1.70 + np.array([0, 0, move, move])
    table = {"v(outi)": out, "v(outbi)": outb}
    for cell in range(transfer.SEGMENTS):
        side = out if cell < segment else outb
        if cell == segment:
            side = 0.5 * (out + outb)
        table[f"i(vx{cell})"] = design[cell] * (1 + slope * (side - side.mean()))
    # the cell on mid follows neither side by the slope, and must be left out
    table[f"i(vx{segment})"] *= 1 + 0.3 * (out - out.mean())
    return table


@pytest.mark.parametrize("slope", [0.005, -0.003])
def test_compliance_from_the_sweep_of_both_outputs(slope):
    assert errors.compliance(compliance_table(slope)) == pytest.approx(slope, rel=1e-9)


@pytest.mark.parametrize("change", ["rows", "still", "dead"])
def test_a_short_unmoved_or_dead_compliance_record_fails(change):
    table = compliance_table(0.005)
    if change == "rows":
        table = {name: values[:2] for name, values in table.items()}
    elif change == "still":
        table = compliance_table(0.005, move=-0.001)
    else:
        table["i(vx9)"] = np.zeros(4)
    with pytest.raises((RecordError, MeasureError)):
        errors.compliance(table)


def test_an_unsettled_bias_fails_the_path_parameters():
    with pytest.raises(MeasureError):
        errors.path_parameters(word_levels(total_spread=0.01), ideal_blocks().cells)


# decks
STEER = (ROOT / "spice" / "dalsine_steer.spice").read_text()


def test_steering_lines_take_the_cores_sizes():
    core = (ROOT / "spice" / "dalsine_core.spice").read_text()
    lines = blocks.steering_lines(core, STEER)
    assert "xsteer7 VDD 0 XS7 A7 M7 CALS CKR CKRB OUTI MID OUTBI CAL dalsine_steer wsw=8.67" in lines
    # cells 8 to 15 stay on outb as their switches alone, their mid switches on mid
    assert "xsteer15 VDD 0 XS15 CALS CALS CALS CKR CKRB OUTI MID OUTBI CAL model_steer_held wsw=1.54" in lines
    assert lines.count(" MID OUTBI CAL dalsine_steer") == 8
    assert lines.count(" MID OUTBI CAL model_steer_held") == 8


def test_the_held_cell_keeps_the_switches_with_their_gates_at_the_outb_levels():
    held = blocks.held_cell(STEER).splitlines()
    assert held[0].startswith(".subckt model_steer_held VDD VSS X A M CALSEL CKR CKRB OUT MID OUTB CAL ")
    gates = {words[1]: words[2] for words in map(str.split, held[1:-1])}
    assert gates == {"OUT": "VSS", "MID": "VSS", "OUTB": "VDD", "CAL": "CALSEL"}
    mid = next(line for line in held if line.split()[1] == "MID")
    assert "w={wmid}" in mid and "nf=2" in mid


def test_a_steering_cell_without_a_mid_switch_fails():
    without = "\n".join(line for line in STEER.splitlines() if not line.startswith("xsm "))
    with pytest.raises(RecordError):
        blocks.held_cell(without)
    with pytest.raises(RecordError):
        blocks.held_cell("* no cells here\n")


def test_a_core_without_a_steering_cell_fails():
    core = (ROOT / "spice" / "dalsine_core.spice").read_text()
    without = "\n".join(line for line in core.splitlines() if not line.startswith("xsteer3 "))
    with pytest.raises(RecordError):
        blocks.steering_lines(without, STEER)


def test_the_committed_codes_are_the_generators_output():
    assert (ROOT / "benches" / "model_codes.inc").read_text() == blocks.path_sources()


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_the_model_shortens_the_comparators_bisection_once():
    bench = load_bench()
    deck = (ROOT / "benches" / "cmp.sp").read_text()
    assert "while step < 6" in bench.comparator_deck(deck)
    with pytest.raises(ValueError):
        bench.comparator_deck(deck.replace("while step < 8", "while step < 7"))
