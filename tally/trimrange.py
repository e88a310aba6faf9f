# ==============================================================================
# trimrange.py
# Charge per count at trim codes 0 and 31
# ==============================================================================

import argparse
import sys

import numpy as np

from tally import MeasurementError, edges, post

CHARGE_FC = 80.0
SKIP = 1
PERIODS = 3

# A steady ramp repeats its period to about 0.3% from the second count on. A
# double fire or a missed count moves one period by far more.
SPREAD = 0.02


def read_current(text):
    """Photocurrent that the deck echoed into its log, in amperes."""
    current = post.logged_value(text, "iph_na") * 1e-9
    if current <= 0:
        raise MeasurementError(f"iph_na must be positive, not {current * 1e9:g}")
    return current


def charge_per_count(rising, current, skip=SKIP, periods=PERIODS, spread=SPREAD):
    """Charge per count in fC from the mean PULSE period after skip rises.

    Every one of the periods must lie within spread of their mean, so that a
    second pulse within one count, or a lost one, fails rather than reads as
    spare.
    """
    rising = np.asarray(rising, dtype=float)[:skip + periods + 1]
    mean = edges.mean_period(rising, skip=skip, min_periods=periods)
    intervals = np.diff(rising[skip:])
    worst = float(np.max(np.abs(intervals / mean - 1)))
    if worst > spread:
        raise MeasurementError(
            "PULSE periods of " + ", ".join(f"{value * 1e9:.1f}" for value in intervals)
            + f" ns differ by up to {100 * worst:.1f}% from their mean, more than "
            f"{100 * spread:.0f}%, so the one-shot fired twice in a count or missed one")
    return current * mean * 1e15


@post.guarded
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tally.trimrange",
        description="Charge per count at trim codes 0 and 31, and the spare at each end.")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--low", default="trimrange_code0.dat", help="wrdata of v(pulse) at code 0")
    parser.add_argument("--high", default="trimrange_code31.dat",
                        help="wrdata of v(pulse) at code 31")
    parser.add_argument("--log", default="run.log", help="the deck's log")
    arguments = parser.parse_args(argv)

    folder = post.run_dir(arguments.folder)
    vdd = post.env_float("SIGNOFF_VDD")
    current = read_current(post.read_log(folder, arguments.log))

    q_low = charge_per_count(edges.pulse_rises(folder / arguments.low, vdd), current)
    q_high = charge_per_count(edges.pulse_rises(folder / arguments.high, vdd), current)
    return [
        ("q0_fc", q_low),
        ("low_spare_pct", 100.0 * (1 - q_low / CHARGE_FC)),
        ("q31_fc", q_high),
        ("high_spare_pct", 100.0 * (q_high / CHARGE_FC - 1)),
    ]


if __name__ == "__main__":
    sys.exit(main())
