import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import join_fingers  # noqa: E402

FINGER = "sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.9 as=0.3 ps=2.1 w=1.6 l=2"


def subckt(*lines):
    return [".subckt cell A B G S"] + list(lines) + [".ends cell"]


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def test_fingers_of_one_device_join_whatever_their_orientation():
    out = join_fingers.join(subckt(f"X0 A G S S {FINGER}", f"X1 S G A S {FINGER}", f"X2 A G S S {FINGER}",
                                   "Cw0 A G 1e-15"))
    joined = devices(out)
    assert len(joined) == 1
    words = dict(word.split("=") for word in joined[0].split()[6:])
    assert float(words["w"]) == pytest.approx(4.8)
    assert int(words["nf"]) == 3
    assert float(words["ad"]) == pytest.approx(0.6)
    assert float(words["ps"]) == pytest.approx(6.3)
    assert "Cw0 A G 1e-15" in out


def test_other_gate_width_or_length_stays_apart():
    other_width = FINGER.replace("w=1.6", "w=1.5")
    other_length = FINGER.replace("l=2", "l=0.5")
    out = join_fingers.join(subckt(f"X0 A G S S {FINGER}", f"X1 A B S S {FINGER}",
                                   f"X2 A G S S {other_width}", f"X3 A G S S {other_length}"))
    assert len(devices(out)) == 4


def test_units_are_read():
    out = join_fingers.join(subckt(f"X0 A G S S {FINGER.replace('w=1.6', 'w=1600n')}"))
    words = dict(word.split("=") for word in devices(out)[0].split()[6:])
    assert float(words["w"]) == pytest.approx(1.6e-6)


@pytest.mark.parametrize("line", [
    "X0 A G S S sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.9 as=0.3 ps=2.1 l=2",
    "X0 A G S S sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.9 as=0.3 ps=2.1 w=1.6 l=2 m=2",
    "X0 A G S S sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.9 as=0.3 ps=2.1 w=one l=2",
    "X0 A G S",
])
def test_garbled_devices_fail(line):
    with pytest.raises(join_fingers.NetlistError):
        join_fingers.join(subckt(line))


def test_unclosed_subcircuit_fails():
    with pytest.raises(join_fingers.NetlistError):
        join_fingers.join([".subckt cell A", f"X0 A A A A {FINGER}"])


def test_missing_input_fails(tmp_path):
    assert join_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
