# ==============================================================================
# startup.py
# Start-up settling, reset width and overload period
# ==============================================================================

import argparse
import sys
from typing import NamedTuple

import numpy as np

from tally import MeasurementError, edges, post, wrdata

TARGET_A       = 100e-9
TARGET_BAND    = 0.01
POWER_FRACTION = 0.9
STEADY_PERIODS = 8
SETTLE_BAND    = 0.01
MIN_EDGES      = 12
STUCK_S        = 50e-9
COLUMNS        = ["time", "v(vdd)", "v(pulse)", "iph"]


class Segment(NamedTuple):
    start: float
    stop: float


class Settling(NamedTuple):
    start: float
    settle: float
    steady_period: float
    edges: int


def power_up_time(time, supply):
    """Time at which the supply first reaches 0.9 of its final value."""
    final = supply[-1]
    if not final > 0:
        raise MeasurementError(f"final supply {final} V is not positive")
    level = POWER_FRACTION * final
    first = int(np.argmax(supply >= level))
    if first == 0:
        return float(time[0])
    t0, t1 = time[first - 1], time[first]
    v0, v1 = supply[first - 1], supply[first]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def segments(time, current, power_up):
    """Stretches at the target current, from power-up or a change to it.

    A stretch ends when the current leaves the target band, or at the end of
    the run (stop is then infinite). A change to the target before power-up
    is not a start, and a stretch that power-up falls in starts at power-up.
    """
    at_target = np.abs(current - TARGET_A) <= TARGET_BAND * TARGET_A
    padded = np.concatenate([[False], at_target, [False]])
    boundary = np.flatnonzero(np.diff(padded.astype(int)))
    found = []
    for first, last in zip(boundary[0::2], boundary[1::2]):
        stop = float(time[last]) if last < time.size else float("inf")
        if stop <= power_up:
            continue
        if first == 0 or time[first] <= power_up:
            start = power_up
        else:
            start = float(time[first])
        found.append(Segment(start, stop))
    return found


def settling(rising, segment):
    """Settle time of one segment against the mean of its last periods."""
    inside = rising[(rising >= segment.start) & (rising < segment.stop)]
    label = f"segment at 100 nA from {segment.start * 1e6:.3f} us"
    if inside.size < MIN_EDGES:
        raise MeasurementError(
            f"{label}: {inside.size} rising edges, at least {MIN_EDGES} needed "
            "(missing pulses)")
    periods = np.diff(inside)
    steady = float(np.mean(periods[-STEADY_PERIODS:]))
    outside = np.flatnonzero(np.abs(periods - steady) > SETTLE_BAND * steady)
    settled_from = int(outside[-1]) + 1 if outside.size else 0
    if settled_from > periods.size - STEADY_PERIODS:
        raise MeasurementError(f"{label}: not settled within its last "
                               f"{STEADY_PERIODS} periods")
    return Settling(segment.start, float(inside[settled_from] - segment.start),
                    steady, int(inside.size))


def measure(data):
    """settle_us, longest_reset_ns and min_period_ns of one start-up run."""
    time = data["time"]
    supply = data["v(vdd)"]
    current = np.real(data["iph"])
    vdd = float(supply[-1])

    # A pulse still high at the end fails once it is longer than the longest
    # allowed reset. A shorter one may be an ordinary pulse that the end of the
    # run cut, so it is left out.
    pulse = edges.find_edges(time, data["v(pulse)"], vdd)
    if pulse.ends_high and time[-1] - pulse.rising[-1] > STUCK_S:
        raise MeasurementError("PULSE is still high at the end of the run, for "
                               f"{(time[-1] - pulse.rising[-1]) * 1e9:.1f} ns")
    widths = edges.high_widths(pulse, allow_unfinished=True).widths
    if widths.size == 0:
        raise MeasurementError("no whole PULSE in the run")

    power_up = power_up_time(time, supply)
    found = segments(time, current, power_up)
    if not found:
        raise MeasurementError("no stretch at 100 nA after power-up")
    settle = max(settling(pulse.rising, segment).settle for segment in found)

    return {
        "settle_us":        settle * 1e6,
        "longest_reset_ns": float(np.max(widths)) * 1e9,
        "min_period_ns":    edges.min_interval(pulse.rising) * 1e9,
    }


@post.guarded
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tally.startup",
        description="Start-up and overload figures from transient runs.")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--file", action="append",
                        help="wrdata file in the folder, once for each run (default startup.dat)")
    arguments = parser.parse_args(argv)

    folder = post.run_dir(arguments.folder)
    runs = [measure(wrdata.read(folder / name, COLUMNS))
            for name in arguments.file or ["startup.dat"]]
    return [("settle_us", max(run["settle_us"] for run in runs)),
            ("longest_reset_ns", max(run["longest_reset_ns"] for run in runs)),
            ("min_period_ns", min(run["min_period_ns"] for run in runs))]


if __name__ == "__main__":
    sys.exit(main())
