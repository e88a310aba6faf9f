# ==============================================================================
# sweep.py
# Linearity runs at the code the tester picks
# ==============================================================================

import sys

from tally import MeasurementError, linearity, post, spice, tester

# Detector delay, PULSE and hold-off add to every period. At 500 nA and slow
# they take the period past 1.4 times its nominal length.
DEAD_S = 100e-9


def run_point(folder, header, netlist, code, nano):
    """One linearity run through PD at nano nA, PULSE written for the post script."""
    current = nano * 1e-9
    period = tester.TARGET * 1.4 / current + DEAD_S
    tstop = period * (linearity.SKIP_EDGES + linearity.MIN_PERIODS + 2.5)
    wave = f"linearity_{nano}n.dat"
    deck = spice.channel_deck(header, netlist, wave, code, f"{tstop:.4g}", test=False,
                              ipd=current)
    spice.run(deck, folder, f"linearity_{nano}n")


def main(argv=None):
    try:
        folder = post.run_dir(None)
        header, netlist, trim_header = tester.trim_inputs(folder)

        # Code of this process at 27 C and 1.8 V
        code, _ = tester.search(folder, netlist, trim_header, 0.0)

        for nano in linearity.WIDE_NA:
            run_point(folder, header, netlist, code, nano)
    except MeasurementError as error:
        post.note(f"error: {error}")
        return 1

    post.figure("code", code)
    return linearity.main([str(folder)])


if __name__ == "__main__":
    sys.exit(main())
