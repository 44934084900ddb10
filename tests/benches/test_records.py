import math

import numpy as np
import pytest

from benches.records import RecordError, read_table, read_values

TABLE = """ time                 clk_cal              ready                outp
 0.000000000000000e+00  0.000000000000000e+00  1.800000000000000e+00  1.799000000000000e+00
 1.000000000000000e-10  9.000000000000000e-01 -2.500000000000000e-03  1.750000000000000e+00
 2.500000000000000e-10  1.800000000000000e+00  0.000000000000000e+00  1.700000000000000e+00
"""


def write(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_requested_columns(tmp_path):
    table = read_table(write(tmp_path, TABLE), ["outp", "time"])
    assert list(table) == ["outp", "time"]
    np.testing.assert_array_equal(table["time"], [0.0, 1e-10, 2.5e-10])
    np.testing.assert_array_equal(table["outp"], [1.799, 1.75, 1.7])


def test_finds_columns_by_name(tmp_path):
    table = read_table(write(tmp_path, TABLE), ["ready", "clk_cal"])
    np.testing.assert_array_equal(table["ready"], [1.8, -2.5e-3, 0.0])
    np.testing.assert_array_equal(table["clk_cal"], [0.0, 0.9, 1.8])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time clk_cal ready outp\n", "no data"),
    (" time clk_cal outp\n 0 0 0\n", "missing column"),
    (TABLE + " 3e-10 1.8 0\n", "3 fields"),
    (TABLE + " 3e-10 1.8 0 1.7 0\n", "5 fields"),
    (TABLE + " 3e-10 1.8 0 1.7x\n", "bad number"),
    (TABLE + " 3e-10 1.8 nan 1.7\n", "non-finite"),
    (TABLE + " 3e-10 1.8 0 -inf\n", "non-finite"),
    (" time time ready outp\n 0 0 0 0\n", "repeated"),
])
def test_bad_tables_fail(tmp_path, text, message):
    with pytest.raises(RecordError, match=message):
        read_table(write(tmp_path, text), ["time", "ready"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        read_table(tmp_path / "absent.txt", ["time"])


def test_record_error_is_a_value_error():
    assert issubclass(RecordError, ValueError)


def test_reads_key_value_lines(tmp_path):
    path = write(tmp_path, "offset_na = 42.5\n# comment\n\nsettle_ns=1.25e0\n")
    values = read_values(path)
    assert values == {"offset_na": 42.5, "settle_ns": 1.25}
    assert read_values(path, ["settle_ns"]) == {"settle_ns": 1.25}


@pytest.mark.parametrize("text, message", [
    ("offset_na 42\n", "expected"),
    ("offset_na =\n", "expected"),
    ("offset_na = fast\n", "bad number"),
    ("offset_na = nan\n", "non-finite"),
    ("a = 1\na = 2\n", "repeated"),
])
def test_bad_key_value_lines_fail(tmp_path, text, message):
    with pytest.raises(RecordError, match=message):
        read_values(write(tmp_path, text))


def test_missing_key_fails(tmp_path):
    with pytest.raises(RecordError, match="missing key"):
        read_values(write(tmp_path, "a = 1\n"), ["a", "b"])


def test_values_are_floats(tmp_path):
    value = read_values(write(tmp_path, "a = 3\n"))["a"]
    assert isinstance(value, float) and math.isclose(value, 3.0)
