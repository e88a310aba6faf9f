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
    arguments = parser.parse_args(argv)

    folder = post.run_dir(arguments.folder)
    vdd = post.env_float("SIGNOFF_VDD")
    data = wrdata.read(folder / arguments.file, COLUMNS)
    result = check_strobe(data, vdd, arguments.latency, arguments.frame, arguments.k)
    return [("count", result.count), ("count_error", result.error)]


if __name__ == "__main__":
    sys.exit(main())
