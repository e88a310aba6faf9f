# ==============================================================================
# post.py
# Shared helpers for the bench post scripts
# ==============================================================================

import math
import os
import re
import sys
from pathlib import Path

from tally import MeasurementError


def run_dir(argument):
    """Return the run folder from the command line or from SIGNOFF_DIR."""
    text = argument if argument is not None else os.environ.get("SIGNOFF_DIR")
    if not text:
        raise MeasurementError("no run folder given and SIGNOFF_DIR is not set")
    folder = Path(text)
    if not folder.is_dir():
        raise MeasurementError(f"run folder {folder} does not exist")
    return folder


def env_float(name):
    """Return a numeric environment variable, failing if unset or garbled."""
    text = os.environ.get(name)
    if text is None or not text.strip():
        raise MeasurementError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite: {text!r}")
    return value


def read_log(folder, name="run.log"):
    """Text of a log in the run folder, failing if it is missing."""
    path = folder / name
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    return path.read_text(errors="replace")


def logged_value(text, name):
    """The one number that a deck echoed into its log as 'name = value'."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} lines give {name} in the run log, one must")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{name} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite: {found[0]!r}")
    return value


def figure(name, value):
    """Print one figure as a 'name = number' line."""
    if isinstance(value, int):
        print(f"{name} = {value:d}")
    else:
        print(f"{name} = {value:.6g}")


def note(message):
    print(message, file=sys.stderr)


def guarded(main):
    """Wrap a post script's main, which returns its figures as (name, value).

    Figures are printed only once every one has been measured, so a run that
    fails part way leaves no partial figures on stdout.
    """
    def wrapper(argv=None):
        try:
            figures = main(argv)
        except MeasurementError as error:
            note(f"error: {error}")
            return 1
        for name, value in figures:
            figure(name, value)
        return 0
    return wrapper
