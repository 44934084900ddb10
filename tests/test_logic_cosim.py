import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "cosim" / "dalsine_cosim.so"
CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "cosim" / "tests"
SOURCES = sorted((ROOT / "rtl").glob("dalsine_*.sv"))

VDD = 1.8
CKC_PERIOD = 20e-9
FS_PINS = 200
FSI_CAL = 160
CELL_ORDER = [0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8]

# edge numbers counted from the first CKC rising edge after the release (edge 0)
SEARCH_START = 18
RESTORE_START = SEARCH_START + 16 * 9
READY_EDGE = RESTORE_START + 8
READY_EDGE_SKIPPED = 2 + 8

LOG_FAILURES = ("cannot open shared library", "d_cosim failed", "mismatched", "error", "no entry function")


class TableError(ValueError):
    pass


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise TableError(f"{path} has no data")
    names = [name.removeprefix("v(").removesuffix(")") for name in lines[0].split()]
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as exc:
        raise TableError(f"{path}: {exc}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise TableError(f"{path} has rows of the wrong length")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path} holds a value that is not finite")

    # a linearized plot writes its time vector again beside the scale
    table = {}
    for i, name in enumerate(names):
        if name in table and not (name == "time" and np.array_equal(data[:, i], table["time"])):
            raise TableError(f"{path} has column {name} twice")
        table[name] = data[:, i]
    if names[0] != "time" or np.any(np.diff(table["time"]) <= 0):
        raise TableError(f"{path} has no increasing time column first")
    return table


def column(table, name):
    if name not in table:
        raise TableError(f"column {name} missing")
    return table[name]


def crossings(table, name, rising=True, level=0.5 * VDD):
    time = table["time"]
    value = column(table, name)
    above = value > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def bit(table, name, at):
    value = float(np.interp(at, table["time"], column(table, name)))
    if value < 0.1 * VDD:
        return 0
    if value > 0.9 * VDD:
        return 1
    raise TableError(f"{name} is {value:.3f} V at {at * 1e9:.2f} ns, between the rails")


def bus(table, name, width, at):
    return sum(bit(table, f"{name}{i}", at) << i for i in range(width))


def trim_codes(table, at):
    trim = bus(table, "trim", 64, at)
    return [(trim >> (4 * cell)) & 15 for cell in range(16)]


def decode(word):
    segment, fraction = divmod(word, 16)
    return (1 << segment) - 1, 1 << segment, (1 << fraction) - 1


def cal_edges(edges):
    """CKC rising edges from the first after the last release of RST_N."""
    release = crossings(edges, "rst_n")[-1]
    clock = crossings(edges, "ckc")
    return clock[clock > release]


def reference(cmp_before, cal_en=True, count=READY_EDGE + 6):
    """Pin states after each CKC edge, from the search protocol."""
    codes = [8] * 16
    cal_err = 0
    states = []
    for k in range(count):
        state = dict(calsel=0, repsel=1, pre=1, stb=0, fsi=FSI_CAL, calen=1, ready=0)
        restore, ready = (RESTORE_START, READY_EDGE) if cal_en else (2, READY_EDGE_SKIPPED)
        if cal_en and SEARCH_START <= k < RESTORE_START + 1:
            position, cycle = divmod(k - SEARCH_START, 9)
            if cycle == 0 and position > 0:
                previous = CELL_ORDER[position - 1]
                codes[previous] = (codes[previous] & 0b1110) | (1 - cmp_before[k])
                if codes[previous] in (0, 15):
                    cal_err = 1
            if k < RESTORE_START:
                cell = CELL_ORDER[position]
                if cycle == 1:
                    codes[cell] = 0b1000
                elif cycle in (3, 5, 7):
                    decided = (9 - cycle) // 2
                    codes[cell] = codes[cell] & ~(1 << decided) | ((1 - cmp_before[k]) << decided)
                    codes[cell] |= 1 << (decided - 1)
                state.update(calsel=1 << cell, repsel=1 << min(cell, 15 - cell),
                             pre=int(cycle % 2 == 0), stb=int(cycle % 2 == 1))
        if k >= restore:
            state.update(fsi=FS_PINS, calen=0)
        if k >= ready:
            state.update(repsel=0, ready=1)
        state.update(codes=list(codes), cal_err=cal_err)
        states.append(state)
    return states


def measured(states, at):
    return dict(calsel=bus(states, "calsel", 16, at), repsel=bus(states, "repsel", 8, at),
                pre=bit(states, "pre", at), stb=bit(states, "stb", at), fsi=bus(states, "fsi", 8, at),
                calen=bit(states, "calen", at), ready=bit(states, "ready", at),
                codes=trim_codes(states, at), cal_err=bit(states, "cal_err", at))


def check_log(log):
    text = log.read_text(errors="replace").lower()
    for marker in LOG_FAILURES:
        for line in text.splitlines():
            if marker in line:
                raise AssertionError(f"{log}: {line.strip()}")


@pytest.fixture(scope="module")
def library():
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing: run tools/build_cosim.sh first")
    built = LIBRARY.stat().st_mtime
    stale = [source.name for source in SOURCES if source.stat().st_mtime > built]
    if stale:
        pytest.fail(f"{LIBRARY} is older than {', '.join(stale)}: run tools/build_cosim.sh again")
    return LIBRARY


@pytest.fixture(scope="module")
def simulate(library):
    results = {}

    def run(case):
        if case not in results:
            folder = RUNS / case
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
            deck = (CASES / f"{case}.sp").read_text().replace("$ROOT", str(ROOT))
            (folder / "deck.sp").write_text(deck)
            with open(folder / "run.log", "w") as log:
                status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                        stderr=subprocess.STDOUT).returncode
            assert status == 0, f"ngspice exited with {status}, see {folder / 'run.log'}"
            check_log(folder / "run.log")
            results[case] = read_table(folder / "edges.txt"), read_table(folder / "states.txt")
        return results[case]

    return run


def check_protocol(edges, states, cal_en=True):
    clock = cal_edges(edges)
    cmp_before = [bit(states, "cmp", t - 5e-9) for t in clock]
    last = states["time"][-1] - 0.75 * CKC_PERIOD
    expected = reference(cmp_before, cal_en=cal_en, count=min(int(np.sum(clock < last)), READY_EDGE + 6))
    for k, state in enumerate(expected):
        got = measured(states, clock[k] + 0.75 * CKC_PERIOD)
        assert got == state, f"after CKC edge {k}: got {got}, expected {state}"
    return clock


def check_ready(edges, expected_edge, delay):
    clock = cal_edges(edges)
    ready = crossings(edges, "ready")
    assert len(ready) == 1, f"READY rose {len(ready)} times"
    count = int(np.sum(clock < ready[0])) - 1
    assert count == expected_edge, f"READY at CKC edge {count} after the first, expected {expected_edge}"
    lag = ready[0] - clock[count]
    assert delay < lag < delay + 0.2e-9, f"READY {lag * 1e9:.3f} ns after its CKC edge"


def check_decode_after_ready(edges, states, word):
    ready = crossings(edges, "ready")[0]
    before = ready - 1e-9
    assert [bus(states, name, 16, before) for name in "aml"] == [0, 0, 0]
    after = ready + 20e-9
    assert tuple(bus(states, name, 16, after) for name in "aml") == decode(word)


def test_read_table_refuses_a_garbled_file(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a) v(b)\n0 0 1.8\n1e-9 1.8 0\n")
    table = read_table(good)
    assert table["b"][1] == 0 and table["a"][1] == 1.8
    garbled = (" time v(a)\n0 0\n1e-9 x\n", " time v(a)\n0 0\n1e-9 nan\n", " time v(a)\n0 0 0\n1e-9 1\n",
               " time v(a) v(a)\n0 0 0\n1e-9 1 1\n", " time v(a)\n1e-9 0\n0 1\n", "")
    for text in garbled:
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(TableError):
            read_table(bad)
    with pytest.raises(TableError):
        read_table(tmp_path / "missing.txt")
    with pytest.raises(TableError):
        column(table, "c")


def test_crossings_and_levels_on_a_known_ramp():
    table = {"time": np.array([0, 1e-9, 2e-9, 3e-9]), "x": np.array([0, 1.8, 1.8, 0])}
    assert np.allclose(crossings(table, "x"), [0.5e-9])
    assert np.allclose(crossings(table, "x", rising=False), [2.5e-9])
    assert bit(table, "x", 1.5e-9) == 1 and bit(table, "x", 0) == 0
    with pytest.raises(TableError):
        bit(table, "x", 0.5e-9)


def test_reference_follows_the_protocol():
    low = reference([0] * 200)
    high = reference([1] * 200)
    assert low[SEARCH_START]["calsel"] == 1 and low[SEARCH_START + 9]["calsel"] == 1 << 15
    assert [low[SEARCH_START + c]["codes"][0] for c in range(10)] == [8, 8, 8, 12, 12, 14, 14, 15, 15, 15]
    assert [high[SEARCH_START + c]["codes"][0] for c in range(10)] == [8, 8, 8, 4, 4, 2, 2, 1, 1, 0]
    assert low[READY_EDGE - 1]["ready"] == 0 and low[READY_EDGE]["ready"] == 1
    assert low[-1]["codes"] == [15] * 16 and high[-1]["codes"] == [0] * 16
    assert low[-1]["cal_err"] == 1 and high[SEARCH_START + 8]["cal_err"] == 0
    assert reference([0] * 20, cal_en=False, count=20)[-1]["codes"] == [8] * 16


def test_decode_and_bit_order(simulate):
    edges, states = simulate("logic_cosim_decode")
    check_ready(edges, READY_EDGE_SKIPPED, 0)
    check_decode_after_ready(edges, states, 0x35)

    assert [bus(states, name, 16, 390e-9) for name in "aml"] == [0x0007, 0x0008, 0x001F]
    for at, word in [(430e-9, 0xCA), (470e-9, 0x0F), (510e-9, 0xF0), (550e-9, 0x00), (590e-9, 0xFF),
                     (650e-9, 0x5A)]:
        assert tuple(bus(states, name, 16, at) for name in "aml") == decode(word), f"word {word:#04x}"
    assert bus(states, "fsi", 8, 650e-9) == FS_PINS

    # zero logic delay leaves the bridges' own few tens of ps
    clock = crossings(edges, "ckd")
    for name in ("a0", "l0"):
        change = crossings(edges, name)[0]
        lag = change - clock[clock < change][-1]
        assert 0 < lag < 0.2e-9, f"{name} {lag * 1e9:.3f} ns after CKD"


def test_reset_values(simulate):
    edges, states = simulate("logic_cosim_reset")
    reset_state = dict(calsel=0, repsel=1, pre=1, stb=0, fsi=FSI_CAL, calen=1, ready=0, codes=[8] * 16,
                       cal_err=0)
    first_release, second_release = crossings(edges, "rst_n")
    reassert = crossings(edges, "rst_n", rising=False)[0]

    for at in (15e-9, first_release - 2e-9, reassert + 3e-9, second_release - 2e-9):
        assert measured(states, at) == reset_state, f"at {at * 1e9:.1f} ns"
        assert bus(states, "trim", 64, at) == 0x8888888888888888
        assert [bus(states, name, 16, at) for name in "aml"] == [0, 0, 0]

    # the search has moved before the reset is asserted again
    before = measured(states, reassert - 2e-9)
    assert [before["codes"][cell] for cell in (0, 15, 1, 14, 2)] == [15, 15, 15, 8, 8]
    assert before["cal_err"] == 1

    # asynchronous assert: every output returns before the next CKC edge
    clock = crossings(edges, "ckc")
    next_edge = clock[clock > reassert][0]
    for name in ("cal_err", "trim0"):
        fall = crossings(edges, name, rising=False)
        fall = fall[fall > reassert][0]
        assert fall - reassert < 0.2e-9 and fall < next_edge

    restart = cal_edges(edges)
    assert bus(states, "calsel", 16, restart[SEARCH_START] - 5e-9) == 0
    assert bus(states, "calsel", 16, restart[SEARCH_START] + 5e-9) == 1


def test_search_with_comparator_low(simulate):
    edges, states = simulate("logic_cosim_search_low")
    check_protocol(edges, states)
    check_ready(edges, READY_EDGE, 0)
    end = states["time"][-1]
    assert trim_codes(states, end) == [15] * 16
    assert bit(states, "cal_err", end) == 1
    assert bus(states, "fsi", 8, end) == FS_PINS and bit(states, "calen", end) == 0
    check_decode_after_ready(edges, states, 0x35)


def test_search_with_comparator_high(simulate):
    edges, states = simulate("logic_cosim_search_high")
    check_protocol(edges, states)
    check_ready(edges, READY_EDGE, 0)
    end = states["time"][-1]
    assert trim_codes(states, end) == [0] * 16
    assert bit(states, "cal_err", end) == 1


def test_search_with_alternating_decisions(simulate):
    edges, states = simulate("logic_cosim_search_mixed")
    check_protocol(edges, states)
    check_ready(edges, READY_EDGE, 0)
    end = states["time"][-1]
    codes = trim_codes(states, end)
    assert set(codes) == {0b0101, 0b1010}, codes
    assert bit(states, "cal_err", end) == 0


def test_calibration_skipped_with_logic_delay(simulate):
    edges, states = simulate("logic_cosim_calen_low")
    check_protocol(edges, states, cal_en=False)
    check_ready(edges, READY_EDGE_SKIPPED, 1.5e-9)
    check_decode_after_ready(edges, states, 0x35)
    end = states["time"][-1]
    assert trim_codes(states, end) == [8] * 16 and bit(states, "cal_err", end) == 0

    clock = crossings(edges, "ckd")
    change = crossings(edges, "a0")[0]
    lag = change - clock[clock < change][-1]
    assert 1.5e-9 < lag < 1.7e-9, f"a0 {lag * 1e9:.3f} ns after CKD"
