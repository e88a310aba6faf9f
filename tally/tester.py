# ==============================================================================
# tester.py
# Production trim search through TIN, then charge per count
# ==============================================================================

import argparse
import os
from pathlib import Path

from tally import MeasurementError, edges, post, spice, wrdata

TARGET = 80e-15
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
CURRENT = 100e-9
SKIP_EDGES = 2
PERIODS = 5


def pick_code(charge_at, target=TARGET, low=0, high=31):
    """Code whose charge per count is nearest the target.

    charge_at(code) must rise with the code, but for dips smaller than the
    average step. The trim groups do not step in binary ratios, and at fast
    the smallest group takes as much off INT with its tie node as its unit
    adds. The target is bracketed between two neighbouring codes by
    interpolating between the ends of the bracket, which takes four or five
    runs on a near-linear array. After three steps in a row that do not halve
    the bracket, the next one bisects it. The measured code nearest the target
    wins, and targets outside the range give the end code.
    """
    measured = {}

    def charge(code):
        if code not in measured:
            measured[code] = charge_at(code)
        return measured[code]

    if charge(low) >= target:
        return low, measured
    if charge(high) <= target:
        return high, measured
    step = (charge(high) - charge(low)) / (high - low)
    slow_steps = 0
    while high - low > 1:
        bisect = slow_steps >= 3
        if bisect:
            middle = (low + high) // 2
        else:
            guess = low + (target - charge(low)) / (charge(high) - charge(low)) * (high - low)
            middle = min(high - 1, max(low + 1, int(round(guess))))
        width = high - low
        if charge(middle) <= target:
            low = middle
        else:
            high = middle
        slow_steps = 0 if bisect or 2 * (high - low) <= width else slow_steps + 1
    ordered = sorted(measured.items())
    for (code_a, charge_a), (code_b, charge_b) in zip(ordered, ordered[1:]):
        if charge_a - charge_b > step:
            raise MeasurementError(f"charge falls from code {code_a} to code {code_b}")
    best = min(ordered, key=lambda item: abs(item[1] - target))[0]
    return best, measured


def pick_code_near(charge_at, start, target=TARGET, low=0, high=31):
    """Code nearest the target, searched from a guess one code at a time.

    The search walks up from the guess while the charge stays at or below the
    target, or down while it stays above, so a good guess takes two runs. The
    measured code nearest the target wins, as in pick_code, and the two give
    the same code on an array whose charge rises with the code.
    """
    measured = {}

    def charge(code):
        if code not in measured:
            measured[code] = charge_at(code)
        return measured[code]

    code = min(high, max(low, int(start)))
    if charge(code) <= target:
        while code < high and charge(code) <= target:
            code += 1
            charge(code)
    else:
        while code > low and charge(code) > target:
            code -= 1
            charge(code)
    best = min(sorted(measured.items()), key=lambda item: abs(item[1] - target))[0]
    return best, measured


def charge_per_count(folder, header, netlist, code, vdd, name, test, ipd, itest=CURRENT):
    """Run the channel and return the current times the mean PULSE period."""
    current = itest if test else ipd
    period_guess = TARGET * 1.4 / current
    tstop = period_guess * (SKIP_EDGES + PERIODS + 1.5)
    wave = Path(folder) / f"{name}.dat"
    deck = spice.channel_deck(header, netlist, wave.name, code, f"{tstop:.4g}", test=test,
                              ipd=ipd, itest=itest)
    spice.run(deck, folder, name)
    data = wrdata.read(wave, ["time", "v(pulse)"])
    found = edges.find_edges(data["time"], data["v(pulse)"], vdd)
    period = edges.mean_period(found.rising, skip=SKIP_EDGES, min_periods=PERIODS - 1)
    return current * period


def search(folder, netlist, trim_header, ipd, guess=None):
    """Trim search at the trim point, with ipd on the photodiode.

    With a guess, the search starts from that code.
    """
    def charge_at(code):
        return charge_per_count(folder, trim_header, netlist, code, TRIM_VDD,
                                f"search_pd{ipd * 1e9:.0f}n_code{code}", test=True, ipd=ipd)
    if guess is None:
        return pick_code(charge_at)
    return pick_code_near(charge_at, guess)


def at_trim_point():
    """True when this run's temperature and supply are those of the trim."""
    return (abs(post.env_float("SIGNOFF_TEMP") - TRIM_TEMP) < 0.01
            and abs(post.env_float("SIGNOFF_VDD") - TRIM_VDD) < 1e-6)


def trim_inputs(folder):
    """Header, netlist and a trim-point copy of the header for a command bench.

    The copy holds 27 C and 1.8 V, so a search at this process can run from any
    point of supply and temperature.
    """
    header = Path(os.environ.get("SIGNOFF_HEADER", ""))
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not header.is_file() or not netlist.is_file():
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name files")
    trim_header = Path(folder) / "trim_header.spice"
    trim_header.write_text(spice.header_at(header.read_text(), TRIM_TEMP, TRIM_VDD))
    return header, netlist, trim_header


@post.guarded
def main(argv=None):
    parser = argparse.ArgumentParser(description="trim search and charge per count")
    parser.add_argument("--pd-check", action="store_true",
                        help="repeat the search with 200 nA on the photodiode, at the trim point only")
    arguments = parser.parse_args(argv)

    folder = post.run_dir(None)
    header_path, netlist, trim_header = trim_inputs(folder)
    vdd = post.env_float("SIGNOFF_VDD")

    # Search at 27 C and 1.8 V of this process
    code, measured = search(folder, netlist, trim_header, 0.0)
    figures = [("code", code), ("search_q_fc", measured[code] * 1e15)]
    # The repeat depends on the process alone, so it runs once, at the trim point.
    if arguments.pd_check and at_trim_point():
        code_lit, _ = search(folder, netlist, trim_header, 200e-9)
        figures.append(("code_pd200", code_lit))

    # Charge per count through PD at this point
    charge = charge_per_count(folder, header_path, netlist, code, vdd, "measure",
                              test=False, ipd=CURRENT)
    return figures + [("q_fc", charge * 1e15)]


if __name__ == "__main__":
    raise SystemExit(main())
