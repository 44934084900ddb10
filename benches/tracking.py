import numpy as np

from benches.records import MeasureError

CELLS = 16
BRANCHES = 8
FULL_SCALE = 4e-3


def design_steps(full_scale=FULL_SCALE):
    k = np.arange(CELLS)
    return full_scale * (np.cos(k * np.pi / CELLS) - np.cos((k + 1) * np.pi / CELLS)) / 2


def branch_of(cell):
    return min(cell, CELLS - 1 - cell)


def split(currents):
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (4 * CELLS + BRANCHES,):
        raise MeasureError(f"expected {4 * CELLS + BRANCHES} currents, got {currents.size}")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise MeasureError("every cell and branch current must be finite and positive")
    codes = currents[:4 * CELLS].reshape(4, CELLS)
    return {"8": codes[0], "0": codes[1], "1": codes[2], "15": codes[3]}, currents[4 * CELLS:]


def figures(currents):
    cells, replica = split(currents)
    if np.any(cells["15"] <= cells["0"]) or np.any(cells["1"] <= cells["0"]):
        raise MeasureError("a trim does not raise its cell's current")

    steps = design_steps()
    branch = np.array([replica[branch_of(k)] for k in range(CELLS)])
    cell_error = cells["8"] / branch - 1

    # trim step as a share of the cell's own current, bit 0 alone and the mean over the range
    lsb = (cells["1"] - cells["0"]) / cells["8"]
    mean_step = (cells["15"] - cells["0"]) / 15 / cells["8"]

    # code at which the cell would equal its branch, on the mean step
    null_code = (branch - cells["0"]) / ((cells["15"] - cells["0"]) / 15)

    design_share = steps[:BRANCHES] / steps[:BRANCHES].sum()
    shape = (replica / replica.sum()) / design_share - 1
    untrimmed = np.abs((cells["8"] / cells["8"].sum()) / (steps / steps.sum()) - 1)

    figures = {
        "cell_to_branch_min_pct": 100 * cell_error.min(),
        "cell_to_branch_max_pct": 100 * cell_error.max(),
        "trim_step_min_pct": 100 * min(lsb.min(), mean_step.min()),
        "trim_step_max_pct": 100 * max(lsb.max(), mean_step.max()),
        "null_code_min": null_code.min(),
        "null_code_max": null_code.max(),
        "replica_shape_pct": 100 * shape[np.argmax(np.abs(shape))],
        "untrimmed_error_pct": 100 * untrimmed.max(),
    }
    figures.update({f"shape_b{branch}_pct": 100 * shape[branch] for branch in range(BRANCHES)})
    return figures
