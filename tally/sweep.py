# ==============================================================================
# sweep.py
# Linearity runs at the code the tester picks
# ==============================================================================

import os
import sys
from pathlib import Path

from tally import MeasurementError, linearity, post, spice, tester


def run_point(folder, header, netlist, code, nano):
    """One linearity run through PD at nano nA, PULSE written for the post script."""
    current = nano * 1e-9
    tstop = tester.TARGET * 1.4 / current * (linearity.SKIP_EDGES + linearity.MIN_PERIODS + 2.5)
    wave = f"linearity_{nano}n.dat"
    deck = spice.channel_deck(header, netlist, wave, code, f"{tstop:.4g}", test=False,
                              ipd=current)
    spice.run(deck, folder, f"linearity_{nano}n")


def main(argv=None):
    try:
        folder = post.run_dir(None)
        header = Path(os.environ.get("SIGNOFF_HEADER", ""))
        netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
        if not header.is_file() or not netlist.is_file():
            raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name files")

        # Code of this process at 27 C and 1.8 V
        trim_header = folder / "trim_header.spice"
        trim_header.write_text(spice.header_at(header.read_text(), tester.TRIM_TEMP,
                                               tester.TRIM_VDD))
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
