# twilight-tally

twilight-tally is the photocurrent-to-count front end of one photodiode channel
of a wearable pulse-oximetry chip on SKY130. A common-gate NMOS holds the
photodiode bias while the photocurrent (2 nA to 200 nA) ramps a trimmed MIM
capacitor down from VRST. When the ramp reaches VBDI a current-starved
detector fires a one-shot, which resets the capacitor and sends one PULSE for
every 80 fC. A 16-bit counter reports the PULSE count of each frame of 2^k
periods of a 32.768 kHz clock. The capacitor is never reset at a frame edge,
so the residue of each frame carries into the next (the digital well).

## 1. Block diagram

```
                VBDI                              VRST
                 |                                 |
  PD ---+     +--+---+  INT   +----------+  trig  +-+---------+  PULSE  +-----------+
        | mux |  DI  |---+----| detector |------->| one-shot, |-------->| counter   |--> COUNT[15:0]
  TIN --+-----+------+   |    | trip at  |        | reset     |         | (RTL)     |--> FRAME, OVF
  TEST -+                |    | VBDI     |        | switch    |         +-----------+
                         |    +----------+        +-----+-----+          CLK RST_N K[3:0]
                         +<-----------------------------+  INT back to VRST
                         |
                  trim array (TRIM[4:0])
```

The blocks are one SPICE subcircuit each in `cells/`, on sky130_fd_pr
nfet_01v8, pfet_01v8 and cap_mim_m3_1. The counter is SystemVerilog in `rtl/`.

| Cell | Ports | Function |
|---|---|---|
| tally_di | in out vbdi vss | common-gate input device, 40/0.5 in 24 fingers |
| tally_capdac | top trim0..trim4 vdd vss | MIM base and 31 switched units of 2.05 um, 5-bit binary trim |
| tally_detect | in vref out vdd vss | replica-referenced starved inverter and three inverters, out low when tripped |
| tally_reset | trig int vrst vbdi pulse vdd vss | one-shot whose width and hold-off come from one NMOS pull-down and gate-capacitor element, 9/0.5 reset switch, half-size dummy, PULSE driver (vbdi is no longer used inside) |
| tally_mux | pd tin test vbdi vrst out vdd vss | transmission gates, TIN when TEST is high, photodiode dump to VRST |
| tally_core | in vbdi vrst trim0..trim4 pulse vdd vss | input device, trim array, detector, reset and local decoupling, drawn |
| tally_afe | pd tin test vbdi vrst trim0..trim4 pulse vdd vss | core and multiplexer |
| tally_counter | clk rst_n pulse k[3:0] count[15:0] frame ovf | 22-bit Gray count of PULSE, frame capture and difference |

## 2. Layout

tally_core is drawn by one klayout.db script, `layout/tally_core.py`, which
reads the device sizes from the cells' schematics. The 31 trim units are
identical 3.55 x 3.83 um tiles, each with its MIM on top and its two plate
switches underneath, in a common-centroid array around the base with a ring of
dummy tiles. The devices on INT (input device, reset switch beside its dummy,
and the detector's four input units with its replica in the middle) sit in the
first logic row under the array, and the one-shot in the second. The core is
112 x 64 um and passes DRC (KLayout and Magic) and LVS (Magic and netgen).

![tally_core layout](doc/layout_core.png)

## 3. Results

@@RESULTS@@

## 4. Use

`make typ` runs the channel bench on the extracted core at tt, 27 C and 1.8 V:
a frame on the tester, then one k = 3 frame at 100 nA on the photodiode, with
the RTL counter in ngspice's d_cosim. `make corners` repeats it over the three
processes, 1.75 V and 1.85 V, and 0 C and 70 C, and `make mismatch` over ten
fixed-seed mismatch samples at typical. Both run outside CI, and their last
results are in the corner runs document. `make tester` runs the trim search at
the typical corner and writes the code that the channel benches use into
`benches/trim_code.inc`.

`make layout` draws the core into `build/layout/tally_core.gds`. `make drc`,
`make lvs` and `make pex` run those checks of `signoff/tally_core.toml`, and
`make pex` also writes the extracted netlist to `build/extracted/`. Every
bench of `signoff/twilight_tally.toml` simulates the extracted core with the
schematic multiplexer, except the levels, capdac, detector and noise
benches, which take the schematic blocks. The noise bench drives the input
device and the detector apart, each at its own operating point, so it takes
them as schematic blocks too.

`make test` runs the measurement tests and then `signoff run` on each
configuration in `signoff/`. The project needs the `signoff` command, which
judges what the project has built against the locked limits. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the list of open items in `signoff/pending`, each with its
reason. `make model` and `make datasheet` print that they are not built yet
and exit non-zero.

## 5. Tools

ngspice 45 with the sky130A models from `libs.tech/combined`, Icarus Verilog
for the counter in d_cosim, Yosys with the sky130_fd_sc_hd cells for the
counter's gate netlist, KLayout's Python module for the layout script, Magic
and netgen for extraction and LVS, and Python 3.11 with NumPy and pytest for
the measurement scripts in `tally/`. Every package the specification names is
served on this machine.

## 6. Documents

The design review findings (design review, sections 2 to 4), the design
failures with the attempts on the rows still open (design notes, section 1)
and the runs over corners, mismatch and crossing corners (corner runs) are in
`doc/`.
