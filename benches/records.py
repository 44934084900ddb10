import math
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    pass


class MeasureError(ValueError):
    pass


def _read_lines(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from error
    return [line for line in text.splitlines() if line.strip()]


def _parse_float(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{path}:{line_number}: bad number {text!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"{path}:{line_number}: non-finite value {text!r}")
    return value


def read_table(path, columns):
    lines = _read_lines(path)
    if not lines:
        raise RecordError(f"{path}: empty file")

    names = lines[0].split()
    if len(set(names)) != len(names):
        raise RecordError(f"{path}: repeated column name in {names}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise RecordError(f"{path}: missing column(s) {', '.join(missing)}; have {', '.join(names)}")
    if len(lines) < 2:
        raise RecordError(f"{path}: no data rows")

    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(
                f"{path}:{line_number}: {len(fields)} fields, expected {len(names)}")
        rows.append([_parse_float(field, path, line_number) for field in fields])

    table = np.array(rows, dtype=float)
    return {name: table[:, names.index(name)].copy() for name in columns}


def read_values(path, keys=None):
    values = {}
    for line_number, line in enumerate(_read_lines(path), start=1):
        stripped = line.split("#", 1)[0].strip()
        if not stripped:
            continue
        if "=" not in stripped:
            raise RecordError(f"{path}:{line_number}: expected 'key = value', got {line!r}")
        key, text = (part.strip() for part in stripped.split("=", 1))
        if not key or not text:
            raise RecordError(f"{path}:{line_number}: expected 'key = value', got {line!r}")
        if key in values:
            raise RecordError(f"{path}:{line_number}: repeated key {key!r}")
        values[key] = _parse_float(text, path, line_number)

    if keys is not None:
        missing = [key for key in keys if key not in values]
        if missing:
            raise RecordError(f"{path}: missing key(s) {', '.join(missing)}")
        values = {key: values[key] for key in keys}
    return values
