# ==============================================================================
# edges.py
# Edge and period measurement on sampled waveforms
# ==============================================================================

from typing import NamedTuple

import numpy as np

from tally import MeasurementError, wrdata


class Edges(NamedTuple):
    rising: np.ndarray
    falling: np.ndarray
    ends_high: bool


def find_edges(time, value, vdd, low=0.3, mid=0.5, high=0.7):
    """Find rising and falling edges with hysteresis.

    Levels are fractions of vdd. A rising edge counts when the waveform
    passes the high level after having been below the low level, and a
    falling edge the other way round. The edge time is the linear
    interpolation of the last crossing of the middle level before the far
    level is passed. ends_high is true when the last level passed is high.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be 1-D arrays of one length")
    if time.size < 2:
        raise MeasurementError("waveform has fewer than two samples")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not increasing")
    if not vdd > 0:
        raise MeasurementError(f"vdd must be positive, not {vdd}")
    if not 0 <= low < mid < high <= 1:
        raise MeasurementError("levels must satisfy 0 <= low < mid < high <= 1")
    v_low, v_mid, v_high = low * vdd, mid * vdd, high * vdd

    # Level states
    state = np.zeros(value.size, dtype=int)
    state[value < v_low] = -1
    state[value > v_high] = 1
    decided = np.flatnonzero(state)
    if decided.size == 0:
        return Edges(np.empty(0), np.empty(0), False)
    states = state[decided]
    change = np.flatnonzero(np.diff(states)) + 1
    passed = decided[change]
    rising_at = passed[states[change] > 0]
    falling_at = passed[states[change] < 0]

    # Middle-level crossings
    below = value < v_mid
    up = np.flatnonzero(below[:-1] & ~below[1:])
    down = np.flatnonzero(~below[:-1] & below[1:])

    rising = _crossing_times(time, value, v_mid, up, rising_at)
    falling = _crossing_times(time, value, v_mid, down, falling_at)
    return Edges(rising, falling, bool(states[-1] > 0))


def _crossing_times(time, value, level, crossings, passed):
    """Interpolate the last crossing that precedes each level passage."""
    if passed.size == 0:
        return np.empty(0)
    index = crossings[np.searchsorted(crossings, passed, side="left") - 1]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


class Widths(NamedTuple):
    widths: np.ndarray
    unfinished: bool


def high_widths(edges, allow_unfinished=False):
    """Return the high time of every pulse, rising edge to the next fall.

    A fall before the first rise is ignored. A waveform that ends high has an
    unfinished pulse, which is an error unless allow_unfinished is set, when
    it is left out and flagged instead.
    """
    rising, falling = edges.rising, edges.falling
    falling = falling[falling > rising[0]] if rising.size else falling[:0]
    unfinished = bool(edges.ends_high)
    if unfinished and not allow_unfinished:
        raise MeasurementError("waveform ends high, so its last pulse is unfinished")
    whole = rising[:falling.size]
    if whole.size != falling.size or np.any(falling < whole):
        raise MeasurementError("rising and falling edges do not alternate")
    return Widths(falling - whole, unfinished)


def mean_period(edge_times, skip=0, min_periods=1):
    """Mean period over the whole periods after skipping leading edges."""
    edge_times = np.asarray(edge_times, dtype=float)[skip:]
    periods = edge_times.size - 1
    if periods < min_periods:
        raise MeasurementError(
            f"{max(periods, 0)} whole periods after skipping {skip} edges, "
            f"at least {min_periods} needed")
    return (edge_times[-1] - edge_times[0]) / periods


def count_in_window(edge_times, start, stop):
    """Number of edges at or after start and before stop."""
    edge_times = np.asarray(edge_times, dtype=float)
    first = np.searchsorted(edge_times, start, side="left")
    last = np.searchsorted(edge_times, stop, side="left")
    return int(max(last - first, 0))


def min_interval(edge_times):
    """Smallest interval between consecutive edges."""
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.size < 2:
        raise MeasurementError(f"{edge_times.size} edges, at least 2 needed")
    return float(np.min(np.diff(edge_times)))


def pulse_rises(path, vdd):
    """Rising edges of v(pulse) in a wrdata file."""
    data = wrdata.read(path, ["time", "v(pulse)"])
    return find_edges(data["time"], data["v(pulse)"], vdd).rising
