# ==============================================================================
# frames.py
# Frame count check of the whole channel
# ==============================================================================

import argparse
import sys
from typing import NamedTuple

import numpy as np

from tally import MeasurementError, edges, post, wrdata

COUNT_BITS = 16
SETTLE = 1e-6
COLUMNS = ["time", "v(pulse)", "v(clk)", "v(frame)"] + [
    f"v(count{bit})" for bit in range(COUNT_BITS)]


class Strobe(NamedTuple):
    count: int
    start: float
    stop: float
    pulses: int

    @property
    def error(self):
        return self.count - self.pulses


def read_count(data, when, vdd):
    """COUNT at one time, each bit high above vdd / 2."""
    count = 0
    for bit in range(COUNT_BITS):
        level = np.interp(when, data["time"], data[f"v(count{bit})"])
        if level > vdd / 2:
            count += 1 << bit
    return count


def check_strobe(data, vdd, latency, strobe, k=None):
    """COUNT at a FRAME strobe (1-based) and the PULSE edges in its window.

    The frame edge of a strobe is the CLK rising edge latency periods before
    the CLK edge that raised FRAME. The window runs from the previous
    strobe's frame edge, or for the first strobe the CLK edge 2^k periods
    earlier, up to but not including this strobe's frame edge.
    """
    if latency < 0:
        raise MeasurementError(f"latency must not be negative, not {latency}")
    if strobe < 1:
        raise MeasurementError(f"strobe numbers start at 1, not {strobe}")
    time = data["time"]
    clk = edges.find_edges(time, data["v(clk)"], vdd).rising
    frame = edges.find_edges(time, data["v(frame)"], vdd)
    pulse = edges.find_edges(time, data["v(pulse)"], vdd).rising

    # Strobes with COUNT settled
    # COUNT is registered with FRAME, so it is read 1 us after the strobe rises
    # and the strobe itself may run past the end of the data.
    rises = frame.rising[frame.rising + SETTLE <= time[-1]]
    if rises.size < strobe:
        raise MeasurementError(
            f"{rises.size} FRAME strobes with COUNT settled in the data, strobe {strobe} asked")

    # Frame edges as CLK edge indices
    launch = np.searchsorted(clk, rises, side="right") - 1
    frame_edge = launch - latency
    if strobe == 1:
        if k is None or k < 0:
            raise MeasurementError("strobe 1 needs k (0 or more) for its previous frame edge")
        previous = frame_edge[0] - (1 << k)
    else:
        previous = frame_edge[strobe - 2]
    current = frame_edge[strobe - 1]
    if previous < 0 or current < 0:
        raise MeasurementError(
            f"strobe {strobe}: its window starts before the first CLK edge in the data")

    start, stop = clk[previous], clk[current]
    return Strobe(read_count(data, rises[strobe - 1] + SETTLE, vdd), float(start), float(stop),
                  edges.count_in_window(pulse, start, stop))


def carry_error(pulse, reference, window):
    """PULSE edges in a window less those a steady rate gives.

    The rate is the mean PULSE period over the reference window. The residue
    carried into the window is the time since the last PULSE before it, so a
    steady rate fills the window with floor((stop - last) / period) edges.
    """
    pulse = np.asarray(pulse, dtype=float)
    inside = pulse[(pulse >= reference[0]) & (pulse < reference[1])]
    if inside.size < 3:
        raise MeasurementError(
            f"{inside.size} PULSE edges in the reference window, at least 3 needed")
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    start, stop = window
    if not stop > start:
        raise MeasurementError(f"window {start} to {stop} is empty")
    before = pulse[pulse < start]
    if before.size == 0:
        raise MeasurementError("no PULSE edge before the window carries its residue")
    expected = int(np.floor((stop - before[-1]) / period))
    return edges.count_in_window(pulse, start, stop) - expected


def pulse_summary(data, vdd):
    """First PULSE rising edge in us and the widest whole PULSE in ns."""
    pulse = edges.find_edges(data["time"], data["v(pulse)"], vdd)
    widths = edges.high_widths(pulse, allow_unfinished=True).widths
    if widths.size == 0:
        raise MeasurementError("no whole PULSE in the data")
    return [1e6 * float(pulse.rising[0]), 1e9 * float(widths.max())]


@post.guarded
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tally.frames",
        description="COUNT at one FRAME strobe against the PULSE edges in its window.")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--file", default="channel.dat", help="wrdata file in the folder")
    parser.add_argument("--latency", type=int, required=True,
                        help="CLK periods from the frame edge to the strobe's CLK edge")
    parser.add_argument("--frame", type=int, required=True, help="strobe number, from 1")
    parser.add_argument("--k", type=int, help="frame length 2^k periods, for strobe 1")
    parser.add_argument("--pulses", action="store_true",
                        help="also print the first PULSE time and the widest PULSE")
    reference = parser.add_mutually_exclusive_group()
    reference.add_argument("--reference", type=int,
                           help="strobe whose PULSE rate the frame is checked against")
    reference.add_argument("--reference-window", type=float, nargs=2, metavar=("START", "STOP"),
                           help="times in us whose PULSE rate the frame is checked against")
    arguments = parser.parse_args(argv)

    folder = post.run_dir(arguments.folder)
    vdd = post.env_float("SIGNOFF_VDD")
    data = wrdata.read(folder / arguments.file, COLUMNS)
    result = check_strobe(data, vdd, arguments.latency, arguments.frame, arguments.k)
    figures = [("count", result.count), ("count_error", result.error)]
    window = None
    if arguments.reference is not None:
        reference = check_strobe(data, vdd, arguments.latency, arguments.reference, arguments.k)
        window = (reference.start, reference.stop)
    elif arguments.reference_window is not None:
        window = tuple(1e-6 * time for time in arguments.reference_window)
        if not window[1] > window[0]:
            raise MeasurementError(f"reference window {arguments.reference_window} is empty")
    if window is not None:
        pulse = edges.find_edges(data["time"], data["v(pulse)"], vdd).rising
        figures.append(("carry_error", carry_error(pulse, window, (result.start, result.stop))))
    if arguments.pulses:
        first, widest = pulse_summary(data, vdd)
        figures += [("first_pulse_us", first), ("pulse_width_max_ns", widest)]
    return figures


if __name__ == "__main__":
    sys.exit(main())
