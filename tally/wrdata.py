# ==============================================================================
# wrdata.py
# Reader for ngspice wrdata files with a name header
# ==============================================================================

import warnings
from pathlib import Path

import numpy as np

from tally import MeasurementError


def read(path, names=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to array, in file order, the scale first.
    ngspice writes a complex vector as two columns of the same name (real,
    then imaginary), and such a pair is returned as one complex array. When
    names is given, only those vectors are returned, matched without regard
    to case, and a missing one is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")

    # Header
    header = None
    with path.open() as stream:
        for skipped, line in enumerate(stream):
            if line.strip():
                header = line.split()
                break
    if header is None:
        raise MeasurementError(f"{path}: file is empty")
    if all(_is_number(field) for field in header):
        raise MeasurementError(
            f"{path}: first line holds numbers, not vector names "
            "(was wr_vecnames set?)")

    # Rows
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, skiprows=skipped + 1, comments=None,
                               ndmin=2, dtype=float)
    except ValueError:
        _find_bad_row(path, len(header))
        raise MeasurementError(f"{path}: unreadable data rows") from None
    if table.size == 0:
        raise MeasurementError(f"{path}: header only, no data rows")
    if table.shape[1] != len(header):
        raise MeasurementError(
            f"{path}: {table.shape[1]} columns where the header "
            f"names {len(header)}")
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0])
        raise MeasurementError(
            f"{path}: non-finite value in data row {row + 1}")

    # Columns, with complex pairs joined
    vectors = {}
    column = 0
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            value = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            value = table[:, column]
            column += 1
        if name.lower() in (known.lower() for known in vectors):
            raise MeasurementError(f"{path}: vector {name} appears twice")
        vectors[name] = value

    if names is None:
        return vectors
    return select(vectors, names, path)


def select(vectors, names, source="data"):
    """Pick the named vectors, matched without regard to case."""
    folded = {name.lower(): name for name in vectors}
    chosen = {}
    for name in names:
        key = folded.get(name.lower())
        if key is None:
            raise MeasurementError(
                f"{source}: no vector {name} (has {', '.join(vectors)})")
        chosen[name] = vectors[key]
    return chosen


def _find_bad_row(path, width):
    """Raise with the line number of the first ragged or non-numeric row."""
    with path.open() as stream:
        lines = [(number, line) for number, line in enumerate(stream, 1)
                 if line.strip()]
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != width:
            raise MeasurementError(
                f"{path}, line {number}: {len(fields)} fields "
                f"where the header names {width}")
        if not all(_is_number(field) for field in fields):
            raise MeasurementError(
                f"{path}, line {number}: non-numeric field in "
                f"{line.strip()!r}")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
