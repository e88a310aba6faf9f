# ==============================================================================
# flow.py
# Violations and corner slacks of the routed counter
# ==============================================================================

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree

from tally import MeasurementError, post

CORNERS = ("slow", "fast")

ROUTE_LOG   = "logs/5_2_route.log"
DRC_REPORT  = "reports/5_route_drc.rpt"
GDS_REPORT  = "reports/6_drc.lyrdb"
STA_REPORT  = "reports/sta_{corner}.rpt"

DRC_TOTAL   = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
DRC_ENTRY   = re.compile(r"^violation type:", re.M)
ANTENNA     = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations", re.M)
CORNER_LINE = re.compile(r"^corner (\S+)\s*$", re.M)
SLACK_LINE  = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)


def drc_count(log, report):
    """Routing DRC count of the last detailed-route pass, checked against its report."""
    totals = DRC_TOTAL.findall(log)
    if not totals:
        raise MeasurementError("route log has no 'Number of violations' line")
    total = int(totals[-1])
    entries = len(DRC_ENTRY.findall(report))
    if entries != total:
        raise MeasurementError(f"route log gives {total} DRC violations, "
                               f"its report lists {entries}")
    return total


def gds_drc_count(text):
    """Items in the KLayout report database of the final GDS."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise MeasurementError(f"GDS DRC report is not valid XML: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise MeasurementError("GDS DRC report has no item list")
    return len(items.findall("item"))


def antenna_count(log):
    """Nets with antenna violations from the check after detailed routing."""
    found = ANTENNA.findall(log)
    if not found:
        raise MeasurementError("route log has no antenna check line")
    return int(found[-1])


def corner_slacks(text, corner):
    """Worst setup and hold slack, in ns, from one corner's timing report."""
    named = CORNER_LINE.findall(text)
    if named != [corner]:
        raise MeasurementError(f"timing report names corners {named}, expected [{corner!r}]")
    slacks = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in slacks:
            raise MeasurementError(f"{corner}: more than one worst {kind} slack")
        try:
            slacks[kind] = float(value)
        except ValueError:
            raise MeasurementError(f"{corner}: worst {kind} slack is not a number: "
                                   f"{value!r}") from None
    for kind in ("max", "min"):
        if kind not in slacks:
            raise MeasurementError(f"{corner}: no worst {kind} slack")
        if not math.isfinite(slacks[kind]):
            raise MeasurementError(f"{corner}: worst {kind} slack is {slacks[kind]}, "
                                   f"so nothing is timed")
    return slacks["max"], slacks["min"]


def worst_slacks(by_corner):
    """Worst setup and worst hold over the corners, each from its own corner."""
    if not by_corner:
        raise MeasurementError("no corner timed")
    setup = min(slack[0] for slack in by_corner.values())
    hold = min(slack[1] for slack in by_corner.values())
    return setup, hold


def _read(folder, name):
    path = folder / name
    try:
        return path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None


@post.guarded
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tally.flow",
        description="Print violations and worst slacks of a counter flow run.")
    parser.add_argument("folder", nargs="?",
                        help="run folder (default: SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = post.run_dir(arguments.folder)

    log = _read(folder, ROUTE_LOG)
    drc = drc_count(log, _read(folder, DRC_REPORT))
    gds = gds_drc_count(_read(folder, GDS_REPORT))
    antenna = antenna_count(log)
    by_corner = {corner: corner_slacks(_read(folder, STA_REPORT.format(corner=corner)), corner)
                 for corner in CORNERS}
    setup, hold = worst_slacks(by_corner)

    post.note(f"flow: {drc} routing DRC, {gds} GDS DRC and {antenna} antenna violations")
    for corner, (corner_setup, corner_hold) in by_corner.items():
        post.note(f"flow: {corner} setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns")
    return [
        ("violations",     drc + gds + antenna),
        ("setup_slack_ns", setup),
        ("hold_slack_ns",  hold),
    ]


if __name__ == "__main__":
    sys.exit(main())
