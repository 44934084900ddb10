import importlib.util
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import blocks, crossing, errors, search, sfdr, tone, transfer
from model.records import MeasureError, RecordError

ROOT = Path(__file__).resolve().parents[1]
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


def test_the_comparator_trip_is_signed_against_its_replica():
    assert errors.comparator_trip("replica_ua = 38.5\ntrip_ua = 38.45\n") == pytest.approx(-50e-9)
    assert errors.comparator_trip("trip_ua = 38.55\nreplica_ua = 38.5\n") == pytest.approx(50e-9)


@pytest.mark.parametrize("text", ["replica_ua = 38.5\n", "replica_ua = 38.5\ntrip_ua = x\n",
                                  "replica_ua = 38.5\ntrip_ua = 38.4\ntrip_ua = 38.4\n",
                                  "replica_ua = 38.5\ntrip_ua = 39.3\n"])
def test_a_missing_garbled_or_clipped_trip_fails(text):
    with pytest.raises(RecordError):
        errors.comparator_trip(text)


def test_a_missing_path_record_fails(tmp_path):
    (tmp_path / "model_cal.txt").write_text(
        " ".join(errors.CAL_COLUMNS) + "\n" + "\n".join(" ".join(["1e-4"] * len(errors.CAL_COLUMNS))
                                                       for _ in blocks.STATE_CODES) + "\n")
    with pytest.raises(RecordError):
        errors.read_blocks(tmp_path, "replica_ua = 38.5\ntrip_ua = 38.45\n")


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
    mid_ratio, compliance, split, mid_level, resistance = errors.path_parameters(word_levels(), cells)
    assert resistance == pytest.approx(25.0)
    assert compliance == pytest.approx(0.0, abs=1e-9)
    np.testing.assert_allclose(mid_ratio, 1.0)
    visited = np.unique(np.array(blocks.CROSSING_WORDS) % 16)
    np.testing.assert_allclose(split[visited], visited / 16, atol=1e-12)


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
