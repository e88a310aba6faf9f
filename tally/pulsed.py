# ==============================================================================
# pulsed.py
# Counts of an LED frame and the frame after it
# ==============================================================================

import argparse
import sys

import numpy as np

from tally import MeasurementError, edges, post, wrdata

CHARGE = 80e-15
SETUP = ("ambient_na", "led_na", "led_start_us", "frame_us")


def read_setup(text):
    """Light and LED window that the deck echoed into its log."""
    setup = {name: post.logged_value(text, name) for name in SETUP}
    for name in SETUP:
        if setup[name] < 0:
            raise MeasurementError(f"{name} must not be negative, not {setup[name]:g}")
    if setup["frame_us"] <= 0:
        raise MeasurementError("the frame must be longer than zero")
    return setup


def frame_figures(rising, setup, end):
    """PULSE edges of the LED frame and the next frame against photocharge / 80 fC."""
    start = setup["led_start_us"] * 1e-6
    frame = setup["frame_us"] * 1e-6
    if end < start + 2 * frame:
        raise MeasurementError(
            f"the run ends at {end * 1e6:.3f} us, before the frame after the LED ends "
            f"at {(start + 2 * frame) * 1e6:.3f} us")

    led = edges.count_in_window(rising, start, start + frame)
    after = edges.count_in_window(rising, start + frame, start + 2 * frame)
    led_expected = setup["led_na"] * 1e-9 * frame / CHARGE
    after_expected = setup["ambient_na"] * 1e-9 * frame / CHARGE
    if led_expected <= 0:
        raise MeasurementError("no LED current, so the LED frame has no photocharge")
    return [
        ("led_count", led),
        ("led_expected", led_expected),
        ("led_error_counts", led - led_expected),
        ("led_error_pct", 100.0 * (led - led_expected) / led_expected),
        ("after_count", after),
        ("after_expected", after_expected),
        ("after_error_counts", after - after_expected),
    ]


@post.guarded
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tally.pulsed",
        description="Counts of the LED frame and the frame after it.")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--file", default="pulsed.dat", help="wrdata file of v(pulse)")
    parser.add_argument("--log", default="run.log", help="the deck's log")
    arguments = parser.parse_args(argv)

    folder = post.run_dir(arguments.folder)
    vdd = post.env_float("SIGNOFF_VDD")
    setup = read_setup(post.read_log(folder, arguments.log))

    data = wrdata.read(folder / arguments.file, ["time", "v(pulse)"])
    rising = edges.find_edges(data["time"], data["v(pulse)"], vdd).rising
    return frame_figures(rising, setup, float(data["time"][-1]))


if __name__ == "__main__":
    sys.exit(main())
