import importlib.util
import math
from pathlib import Path

import pytest

from benches.records import MeasureError, RecordError

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("noise_post", ROOT / "benches" / "noise_post.py")
noise_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(noise_post)

CELL = "onoise_total.m.xdut.xarray.x20.msky130_fd_pr__nfet_01v8"
TRIM_MIRROR = "onoise_total.m.xdut.xarray.x3.msky130_fd_pr__pfet_01v8"
REFERENCE = "onoise_total.m.xdut.xbias.xref.msky130_fd_pr__nfet_01v8"
MIRROR = "onoise_total.m.xdut.xbias.xpd.msky130_fd_pr__pfet_01v8"
TERMINATION = "onoise_total_r.xloadp.rfar"
LEVEL = "onoise_total_r.rhigh"


def device_noise(cell=3e-6, trim_mirror=1e-8, reference=2e-8, mirror=1e-8, termination=4e-6, level=1e-10):
    return {CELL: cell, TRIM_MIRROR: trim_mirror, REFERENCE: reference, MIRROR: mirror,
            TERMINATION: termination, LEVEL: level}


def generators(devices):
    # each mosfet splits into channel and flicker noise, each resistor into thermal and flicker
    values = {}
    for name, value in devices.items():
        values[name] = value
        if name.startswith("onoise_total_r."):
            values[name + "_thermal"] = value
            values[name + "_1overf"] = 0.0
        else:
            values[name + ".id"] = value * math.sqrt(0.8)
            values[name + ".1overf"] = value * math.sqrt(0.2)
    return values


def raw_text(devices, total=None):
    values = generators(devices)
    if total is None:
        total = math.sqrt(sum(value ** 2 for value in devices.values()))
    names = ["v(onoise_total)"] + [f"v({name})" for name in values]
    numbers = [total] + list(values.values())
    # ngspice lists the input-referred totals too, as currents
    names.append("i(inoise_total)")
    numbers.append(total / 25.0)
    lines = ["Title: * run at tt, 1.8 v, 27 c", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{numbers[0]:.15e}")
    lines += [f"\t{number:.15e}" for number in numbers[1:]]
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    path = tmp_path / "noise_totals.raw"
    path.write_text(text)
    return path


def test_blocks_add_in_power(tmp_path):
    values = noise_post.read_raw(write(tmp_path, raw_text(device_noise())))
    figures = noise_post.figures(values)
    assert figures["noise_array_nv"] == pytest.approx(1e9 * math.hypot(3e-6, 1e-8), rel=1e-9)
    assert figures["noise_bias_nv"] == pytest.approx(1e9 * math.hypot(2e-8, 1e-8), rel=1e-9)
    assert figures["noise_load_nv"] == pytest.approx(4000, rel=1e-9)
    assert figures["noise_bench_nv"] == pytest.approx(0.1, rel=1e-9)
    assert figures["noise_devices"] == 6


def test_generators_are_not_counted_as_devices(tmp_path):
    values = noise_post.read_raw(write(tmp_path, raw_text(device_noise())))
    found = noise_post.devices(noise_post.output_noise(values))
    assert set(found) == set(device_noise())


def test_block_and_type_of_names():
    assert noise_post.block_and_type(CELL) == ("array", "sky130_fd_pr__nfet_01v8")
    assert noise_post.block_and_type(MIRROR) == ("bias", "sky130_fd_pr__pfet_01v8")
    assert noise_post.block_and_type(TERMINATION) == ("load", "r")
    assert noise_post.block_and_type(LEVEL) == ("bench", "r")


@pytest.mark.parametrize("value", [-1e-9, float("nan")])
def test_negative_or_nan_generator_fails(tmp_path, value):
    text = raw_text(device_noise()).replace(f"{math.sqrt(0.8) * 2e-8:.15e}", repr(value), 1)
    values = noise_post.read_raw(write(tmp_path, text))
    with pytest.raises(MeasureError, match="negative or non-finite"):
        noise_post.figures(values)


@pytest.mark.parametrize("silent", ["cell", "trim_mirror", "reference", "mirror"])
def test_silent_transistors_in_array_or_bias_fail(tmp_path, silent):
    devices = device_noise(**{silent: 0.0})
    values = noise_post.read_raw(write(tmp_path, raw_text(devices)))
    with pytest.raises(MeasureError, match="make no noise"):
        noise_post.figures(values)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_total_off_the_device_sum_fails(tmp_path, scale):
    devices = device_noise()
    total = scale * math.sqrt(sum(value ** 2 for value in devices.values()))
    values = noise_post.read_raw(write(tmp_path, raw_text(devices, total)))
    with pytest.raises(MeasureError, match="sums to"):
        noise_post.figures(values)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        noise_post.read_raw(tmp_path / "noise_totals.raw")


def test_truncated_values_fail(tmp_path):
    text = raw_text(device_noise())
    with pytest.raises(RecordError, match="values"):
        noise_post.read_raw(write(tmp_path, text[:len(text) // 2 + text[len(text) // 2:].index("\n")]))


def test_garbled_number_fails(tmp_path):
    text = raw_text(device_noise()).replace(f"{4e-6:.15e}", "4.0e-6x", 1)
    with pytest.raises(RecordError, match="bad number"):
        noise_post.read_raw(write(tmp_path, text))


def test_record_without_total_fails(tmp_path):
    text = raw_text(device_noise()).replace("v(onoise_total)\t", "v(onoise_sum)\t", 1)
    values = noise_post.read_raw(write(tmp_path, text))
    with pytest.raises(RecordError, match="no onoise_total"):
        noise_post.figures(values)


def test_main_fails_on_a_missing_folder(tmp_path, capsys):
    assert noise_post.main([str(tmp_path / "absent")]) == 1
    assert "noise_post:" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path, raw_text(device_noise()))
    assert noise_post.main([str(tmp_path)]) == 0
    assert "noise_load_nv = 4000" in capsys.readouterr().out
