import numpy as np

SEGMENTS = 16
SUBSTEPS = 16
CODES = SEGMENTS * SUBSTEPS


def design_steps():
    k = np.arange(SEGMENTS)
    return (np.cos(k * np.pi / SEGMENTS) - np.cos((k + 1) * np.pi / SEGMENTS)) / 2


def output_current(codes, steps=None):
    steps = design_steps() if steps is None else np.asarray(steps, dtype=float)
    if steps.shape != (SEGMENTS,):
        raise ValueError(f"expected {SEGMENTS} steps, got shape {steps.shape}")
    codes = np.asarray(codes)
    if np.any((codes < 0) | (codes >= CODES)):
        raise ValueError(f"codes must lie in 0..{CODES - 1}")

    segment, substep = np.divmod(codes, SUBSTEPS)
    below = np.concatenate([[0.0], np.cumsum(steps)])
    return below[segment] + substep / SUBSTEPS * steps[segment]


def output_pair(codes, steps=None):
    steps = design_steps() if steps is None else np.asarray(steps, dtype=float)
    i_out = output_current(codes, steps)
    return i_out, steps.sum() - i_out


def differential(codes, steps=None):
    i_out, i_outb = output_pair(codes, steps)
    return i_out - i_outb
