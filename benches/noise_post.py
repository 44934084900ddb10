import argparse
import math
import sys
from collections import defaultdict
from pathlib import Path

# run as a script from the project root, so the package sits one level up
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.environment import run_folder  # noqa: E402
from benches.records import MeasureError, RecordError  # noqa: E402

TOTALS_FILE = "noise_totals.raw"
TOTAL = "onoise_total"
# blocks whose transistors must show noise, or the models have gone silent
NOISY_BLOCKS = ("array", "bias")
SUM_TOLERANCE = 0.01


def read_raw(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from error

    header = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        names_start = lines.index("Variables:") + 1
        values_start = lines.index("Values:") + 1
    except (KeyError, ValueError) as error:
        raise RecordError(f"{path}: not an ascii raw file ({error})") from None
    if points != 1:
        raise RecordError(f"{path}: expected one point, got {points}")

    names = []
    for line in lines[names_start:names_start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise RecordError(f"{path}: bad variable line {line!r}")
        names.append(fields[1])

    # the first value shares its line with the point index
    tokens = " ".join(lines[values_start:]).split()
    if len(names) != count or len(tokens) != count + 1:
        raise RecordError(f"{path}: {len(names)} names and {len(tokens) - 1} values, expected {count}")
    values = []
    for name, text in zip(names, tokens[1:]):
        try:
            values.append(float(text))
        except ValueError:
            raise RecordError(f"{path}: bad number {text!r} for {name}") from None
    return dict(zip(names, values))


def output_noise(values):
    # output generators are voltages, v(onoise_total...); input-referred ones are currents
    noise = {}
    for name, value in values.items():
        if name.startswith("v(") and name.endswith(")"):
            inner = name[2:-1]
            if inner == TOTAL or inner.startswith(TOTAL + ".") or inner.startswith(TOTAL + "_"):
                noise[inner] = value
    if TOTAL not in noise:
        raise RecordError(f"no {TOTAL} in the record")
    return noise


def devices(noise):
    # a device's total has its generators below it: NAME.id for a mosfet, NAME_thermal for a resistor
    names = set(noise) - {TOTAL}
    found = {}
    for name in names:
        for separator in ".", "_":
            parent = name.rpartition(separator)[0]
            if parent in names:
                found[parent] = noise[parent]
    return found


def block_and_type(device):
    # onoise_total.m.xdut.xarray.x0.msky130_fd_pr__nfet_01v8 or onoise_total_r.xloadn.r1
    kind, _, path = device[len(TOTAL) + 1:].partition(".")
    parts = path.split(".")
    if parts[0] == "xdut" and len(parts) > 2:
        block = parts[1].removeprefix("x")
    elif parts[0].startswith("xload"):
        block = "load"
    else:
        block = "bench"
    model = parts[-1].removeprefix("m") if kind == "m" else kind
    return block, model


def figures(values):
    noise = output_noise(values)
    bad = sorted(name for name, value in noise.items() if not (math.isfinite(value) and value >= 0))
    if bad:
        shown = ", ".join(f"{name} = {noise[name]}" for name in bad[:5])
        raise MeasureError(f"{len(bad)} negative or non-finite noise generator(s): {shown}")

    found = devices(noise)
    if not found:
        raise MeasureError("no device noise in the record")

    power = defaultdict(float)
    model_power = defaultdict(float)
    for name, value in found.items():
        block, model = block_and_type(name)
        power[block] += value ** 2
        model_power[(block, model)] += value ** 2

    for block in NOISY_BLOCKS:
        if power[block] <= 0:
            raise MeasureError(f"the {block} block makes no noise")
        silent = [model for (owner, model), value in model_power.items() if owner == block and value <= 0]
        if silent:
            raise MeasureError(f"{', '.join(sorted(silent))} in the {block} block make no noise")

    total = noise[TOTAL]
    summed = math.sqrt(sum(power.values()))
    if not total > 0 or abs(summed / total - 1) > SUM_TOLERANCE:
        raise MeasureError(f"device noise sums to {summed:.6g} V against a total of {total:.6g} V")

    results = {f"noise_{block}_nv": 1e9 * math.sqrt(value) for block, value in sorted(power.items())}
    results["noise_devices"] = len(found)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise bench, output noise by block")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(argv)

    try:
        folder = options.folder or run_folder()
        results = figures(read_raw(Path(folder) / TOTALS_FILE))
    except (ValueError, OSError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
