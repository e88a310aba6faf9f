# ==============================================================================
# conftest.py
# Waveform builders and wrdata writer for the script tests
# ==============================================================================

import numpy as np
import pytest


def pulse_corners(rises, widths, vdd, edge=1e-9):
    """Corner points of trapezoid pulses crossing vdd / 2 at rise and rise + width."""
    rises = np.asarray(rises, dtype=float)
    widths = np.broadcast_to(np.asarray(widths, dtype=float), rises.shape)
    half = edge / 2
    time = np.column_stack([rises - half, rises + half,
                            rises + widths - half, rises + widths + half]).ravel()
    value = np.tile([0.0, vdd, vdd, 0.0], rises.size)
    return time, value


def step_corners(changes, levels, edge=1e-9):
    """Corner points of a waveform at levels[0] that moves to levels[j + 1] at changes[j]."""
    time, value = [], []
    for when, before, after in zip(changes, levels[:-1], levels[1:]):
        time += [when - edge / 2, when + edge / 2]
        value += [before, after]
    return np.array(time), np.array(value, dtype=float)


def sample(grid, corners, level=0.0):
    """Evaluate a piecewise-linear waveform given by its corners on a time grid."""
    time, value = corners
    if time.size == 0:
        return np.full(grid.shape, level)
    return np.interp(grid, time, value)


@pytest.fixture
def write_wrdata(tmp_path):
    """Return a function writing columns in the wrdata form into tmp_path."""
    def write(name, columns):
        names = list(columns)
        table = np.column_stack([np.asarray(columns[key], dtype=float) for key in names])
        path = tmp_path / name
        with path.open("w") as stream:
            stream.write(" " + " ".join(f"{key:<15}" for key in names) + "\n")
            np.savetxt(stream, table, fmt="% .8e")
        return path
    return write
