# ==============================================================================
# trimrange.py
# Charge per count at trim codes 0 and 31
# ==============================================================================

import argparse
import re
import sys

import numpy as np

from tally import MeasurementError, edges, post, wrdata

CHARGE_FC = 80.0
SKIP = 1
PERIODS = 3

# A steady ramp repeats its period to about 0.3% from the second count on. A
# double fire or a missed count moves one period by far more.
SPREAD = 0.02


def read_current(text):
    """Photocurrent that the deck echoed into its log, in amperes."""
    found = re.findall(r"(?m)^iph_na = (\S+)\s*$", text)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} lines give iph_na in the run log, one must")
    try:
        current = float(found[0]) * 1e-9
    except ValueError:
        raise MeasurementError(f"iph_na is not a number: {found[0]!r}") from None
    if not np.isfinite(current) or current <= 0:
        raise MeasurementError(f"iph_na must be finite and positive, not {found[0]}")
    return current


def charge_per_count(rising, current, skip=SKIP, periods=PERIODS, spread=SPREAD):
    """Charge per count in fC from the mean PULSE period after skip rises.

    Every one of the periods must lie within spread of their mean, so that a
    second pulse within one count, or a lost one, fails rather than reads as
    spare.
    """
    rising = np.asarray(rising, dtype=float)
    if rising.size < skip + periods + 1:
        raise MeasurementError(
            f"{rising.size} PULSE rises, {skip + periods + 1} needed for {periods} periods "
            f"after {skip} skipped")
    used = rising[skip:skip + periods + 1]
    intervals = np.diff(used)
    mean = float(np.mean(intervals))
    worst = float(np.max(np.abs(intervals / mean - 1)))
    if worst > spread:
        raise MeasurementError(
            "PULSE periods of " + ", ".join(f"{value * 1e9:.1f}" for value in intervals)
            + f" ns differ by up to {100 * worst:.1f}% from their mean, more than "
            f"{100 * spread:.0f}%, so the one-shot fired twice in a count or missed one")
    return current * mean * 1e15


def code_charge(folder, name, current, vdd):
    data = wrdata.read(folder / name, ["time", "v(pulse)"])
    rising = edges.find_edges(data["time"], data["v(pulse)"], vdd).rising
    return charge_per_count(rising, current)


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
    log = folder / arguments.log
    if not log.is_file():
        raise MeasurementError(f"{log} does not exist")
    current = read_current(log.read_text(errors="replace"))

    q_low = code_charge(folder, arguments.low, current, vdd)
    q_high = code_charge(folder, arguments.high, current, vdd)
    return [
        ("q0_fc", q_low),
        ("low_spare_pct", 100.0 * (1 - q_low / CHARGE_FC)),
        ("q31_fc", q_high),
        ("high_spare_pct", 100.0 * (q_high / CHARGE_FC - 1)),
    ]


if __name__ == "__main__":
    sys.exit(main())
