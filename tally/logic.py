# ==============================================================================
# logic.py
# Counter logic bench and reset test figures
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

from tally import MeasurementError, post

ROOT    = Path(__file__).resolve().parents[1]
BUILD   = ROOT / "build" / "logic"
BENCH   = "tally_logic_bench"
RESET   = "tally_counter_reset.vvp"

FIGURE = re.compile(r"(?P<name>[a-z_]+) = (?P<value>\S+)")
FRAME  = re.compile(
    r"frame k=(?P<k>\d+) current=(?P<current>[-+0-9.eE]+) count=(?P<count>\d+)"
    r" pulses=(?P<pulses>\d+) ovf=(?P<ovf>[01]) steady=(?P<steady>[01])")


class Frame(NamedTuple):
    k: int
    current: float
    count: int
    pulses: int
    ovf: bool
    steady: bool


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------

def count_figure(text, name, source):
    """The one 'name = N' line of a simulator's output, N a whole number."""
    values = []
    for line in text.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match and match["name"] == name:
            values.append(match["value"])
    if not values:
        raise MeasurementError(f"{source}: no '{name} = N' line")
    if len(values) > 1:
        raise MeasurementError(f"{source}: {len(values)} '{name} = N' lines")
    if not values[0].isdigit():
        raise MeasurementError(f"{source}: {name} is not a whole number: {values[0]!r}")
    return int(values[0])


def frames(text):
    """Every frame line of the logic bench, in order."""
    found = []
    for line in text.splitlines():
        if not line.startswith("frame "):
            continue
        match = FRAME.fullmatch(line.strip())
        if match is None:
            raise MeasurementError(f"{BENCH}: garbled frame line {line!r}")
        try:
            current = float(match["current"])
        except ValueError:
            raise MeasurementError(f"{BENCH}: garbled current in {line!r}") from None
        found.append(Frame(int(match["k"]), current, int(match["count"]),
                           int(match["pulses"]), match["ovf"] == "1", match["steady"] == "1"))
    return found


def bench_failures(text):
    """Failures of the logic bench, once its output is seen to be whole.

    Each failure prints one FAIL line and each checked frame one frame line,
    so both must agree with the totals at the end.
    """
    failures = count_figure(text, "failures", BENCH)
    total = count_figure(text, "frames", BENCH)
    found = frames(text)
    failed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if total == 0:
        raise MeasurementError(f"{BENCH}: no frames checked")
    if len(found) != total:
        raise MeasurementError(f"{BENCH}: {len(found)} frame lines, but frames = {total}")
    if failed != failures:
        raise MeasurementError(f"{BENCH}: {failed} FAIL lines, but failures = {failures}")
    return failures


def reset_unknowns(text):
    """Unknown output bits of the reset test, which must have sampled something."""
    unknown = count_figure(text, "unknown_outputs", RESET)
    if count_figure(text, "samples", RESET) == 0:
        raise MeasurementError(f"{RESET}: no samples after RST_N was released")
    return unknown


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(name, command, log):
    """Run one simulation, keep its output in log and return its stdout."""
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasurementError(f"{command[0]} not found") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"{name} exited with status {result.returncode}, see {log}")
    return result.stdout


def binary(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise MeasurementError(f"{path} is missing, build it with make logic-build")
    return path


def out_dir():
    """Return signoff's run folder, or build/logic when run by make outside signoff."""
    if os.environ.get("SIGNOFF_DIR"):
        return post.run_dir(None)
    BUILD.mkdir(parents=True, exist_ok=True)
    return BUILD


@post.guarded
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tally.logic",
        description="Run the counter logic bench and reset test, and print their figures.")
    parser.add_argument("plusargs", nargs="*", help="plusargs for the logic bench (+name=value)")
    parser.add_argument("--build", default=str(BUILD), help="folder of the built simulations")
    parser.add_argument("--vvp", default="vvp", help="Icarus runtime")
    arguments = parser.parse_args(argv)

    for plusarg in arguments.plusargs:
        if not plusarg.startswith("+"):
            raise MeasurementError(f"bench arguments are plusargs, not {plusarg!r}")
    bench = binary(arguments.build, BENCH)
    reset = binary(arguments.build, RESET)
    folder = out_dir()

    bench_text = simulate(BENCH, [str(bench), *arguments.plusargs],
                          folder / "logic_bench.log")
    reset_text = simulate(RESET, [arguments.vvp, "-n", str(reset)],
                          folder / "logic_reset.log")
    return [("failures", bench_failures(bench_text)),
            ("unknown_outputs", reset_unknowns(reset_text))]


if __name__ == "__main__":
    sys.exit(main())
