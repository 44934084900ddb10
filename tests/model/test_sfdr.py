import numpy as np
import pytest

from benches.records import MeasureError, RecordError
from model import sfdr, tone, transfer

POINTS = np.arange(sfdr.RECORD_LENGTH)


def tone_record(*spurs, offset=0.0):
    record = np.cos(2 * np.pi * sfdr.CARRIER_BIN * POINTS / sfdr.RECORD_LENGTH) + offset
    for bin_index, level_db, phase in spurs:
        amplitude = 10 ** (level_db / 20)
        record = record + amplitude * np.cos(2 * np.pi * bin_index * POINTS / sfdr.RECORD_LENGTH + phase)
    return record


def ideal_record(steps=None):
    return sfdr.zero_order_hold(transfer.differential(tone.analysed_words(), steps))


def antisymmetric_steps(error):
    lower = np.arange(transfer.SEGMENTS) < transfer.SEGMENTS // 2
    steps = transfer.design_steps() * np.where(lower, 1 + error, 1 - error)
    return steps / steps.sum()


def test_record_layout():
    assert sfdr.RECORD_LENGTH == 4096
    assert sfdr.CARRIER_BIN == 21
    assert sfdr.LAST_BIN == 128


def test_ideal_transfer():
    assert sfdr.sfdr_db(ideal_record()) == pytest.approx(62.16, abs=0.01)


def test_ideal_transfer_depends_on_the_hold():
    # one point a sample gives 59.9 dB, so the routine must be fed the held record
    single = transfer.differential(tone.analysed_words())
    spectrum = np.abs(np.fft.rfft(single))
    single_db = 20 * np.log10(spectrum[21] / np.delete(spectrum[1:129], 20).max())
    assert single_db == pytest.approx(59.88, abs=0.01)
    assert sfdr.sfdr_db(ideal_record()) - single_db > 2.0


@pytest.mark.parametrize("error", [0.0148, -0.0148])
def test_antisymmetric_step_error(error):
    steps = antisymmetric_steps(error)
    assert steps.sum() == pytest.approx(1.0, abs=1e-15)
    assert np.max(np.abs(steps / transfer.design_steps() - 1)) == pytest.approx(0.0148, abs=1e-12)
    assert sfdr.sfdr_db(ideal_record(steps)) == pytest.approx(44.3, abs=0.2)


def test_planted_spur():
    record = tone_record((63, -50.0, 0.7))
    assert sfdr.sfdr_db(record) == pytest.approx(50.0, abs=1e-6)
    spur_bin, level = sfdr.largest_spur(record)
    assert spur_bin == 63 and level == pytest.approx(-50.0, abs=1e-6)


def test_scale_and_sign_do_not_matter():
    record = tone_record((63, -50.0, 0.7))
    assert sfdr.sfdr_db(-0.003 * record) == pytest.approx(50.0, abs=1e-6)


def test_dc_offset_is_not_a_spur():
    record = tone_record((63, -50.0, 0.0), offset=0.3)
    assert sfdr.sfdr_db(record) == pytest.approx(50.0, abs=1e-6)


@pytest.mark.parametrize("first, second, worst_bin", [
    ((30, -45.0, 0.2), (100, -55.0, 1.1), 30),
    ((30, -55.0, 0.2), (100, -45.0, 1.1), 100),
])
def test_larger_of_two_spurs(first, second, worst_bin):
    record = tone_record(first, second)
    assert sfdr.sfdr_db(record) == pytest.approx(45.0, abs=1e-6)
    assert sfdr.largest_spur(record)[0] == worst_bin


def test_search_ends_at_125_mhz():
    assert sfdr.sfdr_db(tone_record((128, -40.0, 0.0), (129, -30.0, 0.0))) == pytest.approx(40.0, abs=1e-6)


def test_search_starts_at_bin_one():
    assert sfdr.sfdr_db(tone_record((1, -40.0, 0.0))) == pytest.approx(40.0, abs=1e-6)


def test_spur_above_carrier_is_negative():
    assert sfdr.sfdr_db(tone_record((42, 6.0, 0.0))) == pytest.approx(-6.0, abs=1e-6)


@pytest.mark.parametrize("length", [4095, 4097, 256])
def test_wrong_length_fails(length):
    with pytest.raises(RecordError, match="4096"):
        sfdr.sfdr_db(np.ones(length))


def test_nan_fails():
    record = tone_record()
    record[1000] = np.nan
    with pytest.raises(RecordError, match="non-finite"):
        sfdr.sfdr_db(record)


def test_no_carrier_fails():
    with pytest.raises(MeasureError):
        sfdr.sfdr_db(np.zeros(sfdr.RECORD_LENGTH))


def held_waveform(start, delay):
    # piecewise-linear record of the ideal output, each sample held for a period with 50 ps edges
    values = transfer.differential(tone.words())
    launch = start - tone.WARMUP_SAMPLES * tone.CLOCK_PERIOD + delay
    time, value = [0.0], [values[0]]
    for index in range(1, values.size):
        edge = launch + index * tone.CLOCK_PERIOD
        time += [edge, edge + 50e-12]
        value += [values[index - 1], values[index]]
    time.append(time[-1] + 10e-9)
    value.append(value[-1])
    return np.array(time), np.array(value)


@pytest.mark.parametrize("delay", [0.3e-9, 1.7e-9, 3.9e-9])
def test_resampled_held_output(delay):
    time, value = held_waveform(tone.ANALYSIS_START, delay)
    record = sfdr.resample_window(time, value, tone.ANALYSIS_START)
    assert record.size == 4096
    assert sfdr.sfdr_db(record) == pytest.approx(62.16, abs=0.05)


def test_resampling_points():
    time = np.array([0.0, 2e-6])
    record = sfdr.resample_window(time, time, 1e-7, period=4e-9)
    np.testing.assert_allclose(record[:3], [1e-7, 1e-7 + 0.25e-9, 1e-7 + 0.5e-9], rtol=0, atol=1e-18)
    assert record[-1] == pytest.approx(1e-7 + 4095 * 0.25e-9, abs=1e-18)


@pytest.mark.parametrize("start, stop", [(1e-9, 2e-6), (0.0, 1.0235e-6)])
def test_record_not_covering_the_window_fails(start, stop):
    time = np.linspace(start, stop, 5000)
    with pytest.raises(RecordError, match="window"):
        sfdr.resample_window(time, np.sin(time * 1e8), 0.0, period=4e-9)


def test_garbled_time_fails():
    time = np.linspace(0, 2e-6, 5000)
    time[10], time[11] = time[11], time[10]
    with pytest.raises(RecordError, match="monotonic"):
        sfdr.resample_window(time, np.sin(time * 1e8), 1e-7)


def test_nan_in_time_record_fails():
    time = np.linspace(0, 2e-6, 5000)
    value = np.sin(time * 1e8)
    value[-1] = np.inf
    with pytest.raises(RecordError, match="non-finite"):
        sfdr.resample_window(time, value, 1e-7)


# settled transfer

def test_settled_record_ignores_the_first_three_quarters():
    record = ideal_record()
    rng = np.random.default_rng(3)
    glitched = record.copy().reshape(tone.ANALYSED_SAMPLES, sfdr.POINTS_PER_SAMPLE)
    glitched[:, :12] += rng.normal(0, 0.05, size=(tone.ANALYSED_SAMPLES, 1))
    glitched = glitched.ravel()
    assert sfdr.sfdr_db(glitched) < 45
    assert sfdr.sfdr_db(sfdr.settled_record(glitched)) == pytest.approx(62.16, abs=0.01)


def test_settled_record_reads_the_last_quarter():
    record = ideal_record().reshape(tone.ANALYSED_SAMPLES, sfdr.POINTS_PER_SAMPLE).copy()
    record[:, 12:] += 0.5
    settled = sfdr.settled_record(record.ravel())
    np.testing.assert_allclose(settled, ideal_record() + 0.5, rtol=0, atol=1e-12)


@pytest.mark.parametrize("length", [4095, 4097])
def test_settled_record_wrong_length_fails(length):
    with pytest.raises(RecordError):
        sfdr.settled_record(np.zeros(length))
