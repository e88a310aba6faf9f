# ==============================================================================
# spice.py
# Channel decks and ngspice runs for command benches
# ==============================================================================

import re
import subprocess
from pathlib import Path

from tally import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|"
                   r"meas\w*\s+\w+\s+\S+.*failed!", re.M)


def header_at(text, temp=None, vdd=None):
    """Return a sign-off header with its temperature and supply replaced."""
    if not re.search(r"(?m)^\.temp\s", text) or not re.search(r"(?m)^\.param\s+vdd\s*=", text):
        raise MeasurementError("the header has no .temp or no .param vdd line")
    if temp is not None:
        text = re.sub(r"(?m)^\.temp\s.*$", f".temp {temp:g}", text)
    if vdd is not None:
        text = re.sub(r"(?m)^\.param\s+vdd\s*=.*$", f".param vdd={vdd:g}", text)
    return text


def check_code(code):
    """The trim code as an int, failing unless it is a whole number from 0 to 31."""
    if not 0 <= code <= 31 or int(code) != code:
        raise MeasurementError(f"trim code {code} is not 0 to 31")
    return int(code)


def channel_deck(header, netlist, wave, code, tstop, test=False, ipd=100e-9,
                 itest=100e-9):
    """Whole channel with the bench photodiode, tester and pin sources.

    With test high the tester current reaches INT through TIN and the
    photodiode is steered to its dump. PULSE is written to wave.
    """
    code = check_code(code)
    # About 500 steps a period keeps the charge per count within 0.1% at any current.
    current = itest if test else ipd
    tmax = 80e-15 / max(current, 1e-12) / 500
    tester = f"Xtester tin 0 tally_tester itest={itest:g}" if test else "Rtin tin 0 1k"
    return f"""* channel at trim code {code}
.include {header}
.include {netlist}
.include {ROOT}/benches/tally_bench.inc
* The solver's gmin across each of the hundred junctions on INT drew about
* 60 pA from it, which read as 3% low charge per count at 2 nA.
.option method=gear trtol=1 gmin=1e-15

Xsupply vdd 0 tally_supply
Xrefs   vbdi vrst 0 tally_refs
Xtrim   trim0 trim1 trim2 trim3 trim4 0 tally_trim code={code}
Xpd     pd 0 tally_photodiode iph={ipd:g}
{tester}
Vtest   test_src 0 {{vdd*{int(bool(test))}}}
Rtest   test_src test 1k

Xmux  pd tin test vbdi vrst in vdd 0 tally_mux
Xcore in vbdi vrst trim0 trim1 trim2 trim3 trim4 pulse vdd 0 tally_core
Cpulse pulse 0 60f

* The drawn core is extracted flat, so the one-shot latch node is xreset_q.
* INT is held at mid-swing for the operating point, so the input node starts at
* its average bias. From VRST it starts a few mV off and settles over about
* 7 us (20 pF over the input device's gm), which read the first periods up to
* 1% long.
.ic v(xcore.int)=0.64 v(xcore.xreset_q)=0

.control
set num_threads=1
save v(pulse)
tran 0.1n {tstop} 0 {tmax:.3g}
set wr_singlescale
set wr_vecnames
wrdata {wave} v(pulse)
.endc
.end
"""


def run(deck, folder, name):
    """Run one deck in batch mode in folder and return its log."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                          text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited {done.returncode} on {path.name}")
    found = ERROR.search(log)
    if found:
        line = log[found.start():].splitlines()[0]
        raise MeasurementError(f"{path.name}: {line.strip()}")
    return log
