# ==============================================================================
# linearity.py
# Count-rate nonlinearity and charge per count
# ==============================================================================

import argparse
import re
import sys

import numpy as np

from tally import MeasurementError, edges, post

MAIN_NA = (2, 5, 10, 20, 50, 100, 200)
WIDE_NA = (1,) + MAIN_NA + (500,)
SKIP_EDGES = 2
MIN_PERIODS = 4
TAG = re.compile(r"[1-9][0-9]*n")


def fit_rate(current, rate):
    """Fit rate = slope * current + intercept, weighted by 1 / rate^2."""
    current = np.asarray(current, dtype=float)
    rate = np.asarray(rate, dtype=float)
    if current.shape != rate.shape or current.ndim != 1 or current.size < 3:
        raise MeasurementError("need at least three (current, rate) points")
    if np.any(rate <= 0):
        raise MeasurementError("every rate must be positive")
    design = np.column_stack([current / rate, 1.0 / rate])
    (slope, intercept), *_ = np.linalg.lstsq(design, np.ones_like(rate), rcond=None)
    return float(slope), float(intercept)


def nonlinearity_pct(current, rate):
    """Largest deviation from the weighted fit, in percent of the rate."""
    slope, intercept = fit_rate(current, rate)
    current = np.asarray(current, dtype=float)
    rate = np.asarray(rate, dtype=float)
    deviation = np.abs(rate - (slope * current + intercept)) / rate
    return float(100.0 * np.max(deviation))


def period_from_file(path, vdd):
    """Mean PULSE period of one linearity run."""
    rising = edges.pulse_rises(path, vdd)
    try:
        return edges.mean_period(rising, skip=SKIP_EDGES,
                                 min_periods=MIN_PERIODS)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def read_points(folder, vdd):
    """Map current in nA to mean period for every linearity_<tag>.dat."""
    points = {}
    for path in sorted(folder.glob("linearity_*.dat")):
        tag = path.stem[len("linearity_"):]
        if not TAG.fullmatch(tag):
            raise MeasurementError(
                f"{path.name}: tag {tag!r} is not a current in whole nA "
                "such as 2n or 500n")
        nano = int(tag[:-1])
        points[nano] = period_from_file(path, vdd)
    return points


def _nonlinearity_over(points, currents_na):
    current = np.array(currents_na, dtype=float) * 1e-9
    rate = np.array([1.0 / points[nano] for nano in currents_na])
    return nonlinearity_pct(current, rate)


@post.guarded
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tally.linearity",
        description="Nonlinearity and charge per count from the linearity runs.")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = post.run_dir(arguments.folder)
    vdd = post.env_float("SIGNOFF_VDD")
    points = read_points(folder, vdd)

    missing = [nano for nano in MAIN_NA if nano not in points]
    if missing:
        raise MeasurementError(
            "missing linearity runs at " + ", ".join(f"{nano} nA" for nano in missing))

    figures = []
    for nano in sorted(points):
        figures.append((f"q_{nano}n_fc", nano * 1e-9 * points[nano] * 1e15))
    figures.append(("nl_pct", _nonlinearity_over(points, MAIN_NA)))
    wide_missing = [nano for nano in WIDE_NA if nano not in points]
    if wide_missing:
        post.note("nl_wide_pct not printed: no run at "
                  + ", ".join(f"{nano} nA" for nano in wide_missing))
    else:
        figures.append(("nl_wide_pct", _nonlinearity_over(points, WIDE_NA)))
    rise = (200 * points[200]) / (2 * points[2]) - 1
    figures.append(("q_rise_pct", 100.0 * rise))
    return figures


if __name__ == "__main__":
    sys.exit(main())
