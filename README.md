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
| tally_di | in out vbdi vss | common-gate input device, 40/0.5 in 8 fingers |
| tally_capdac | top trim0..trim4 vdd vss | MIM base and 31 switched units, 5-bit binary trim |
| tally_detect | in vref out vdd vss | replica-referenced starved inverter and three inverters, out low when tripped |
| tally_reset | trig int vrst vbdi pulse vdd vss | one-shot with hold-off, 9/0.5 reset switch, half-size dummy, PULSE driver |
| tally_mux | pd tin test vbdi out vdd vss | transmission gates, TIN when TEST is high, photodiode dump |
| tally_core | in vbdi vrst trim0..trim4 pulse vdd vss | input device, trim array, detector, reset and local decoupling |
| tally_afe | pd tin test vbdi vrst trim0..trim4 pulse vdd vss | core and multiplexer |
| tally_counter | clk rst_n pulse k[3:0] count[15:0] frame ovf | 22-bit Gray count of PULSE, frame capture and difference |

## 2. Results

Every figure below is a schematic figure from the `signoff run
signoff/twilight_tally.toml` that `bash .ci/run` started on a clean clone of
commit d1e721f (1707 s on 8 cores, SIGNOFF OPEN), at the corner named, with
the bench of the row in brackets. Nothing is drawn or extracted
yet, and no model exists yet. The corners are typical (tt, 27 C, 1.8 V), slow
(ss, 0 C, 1.75 V, MIM high) and fast (ff, 70 C, 1.85 V, MIM low).

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| Counts in one k = 3 frame at 100 nA, trim code 12 (channel) | 296 to 314 at typical, 244 to 407 | 306 | 267 | 342 | met |
| Frame count less PULSE edges (channel) | -1 to 1 | 0 | 0 | 0 | met |
| Charge per count after trim at 100 nA (trim) | 79.2 fC to 80.8 fC | 80.33 fC | | | met |
| Charge per count held over 0 C to 70 C and 1.75 V to 1.85 V (trim) | 76 fC to 84 fC | 79.83 to 81.31 fC | 78.88 to 82.23 fC | 80.09 to 81.49 fC | met |
| Trim spare below code 0, 10 samples (trimrange) | at least 5% | 14.99% | 5.88% | 20.20% | met |
| Trim spare above code 31, 10 samples (trimrange) | at least 5% | 22.99% | 46.20% | 5.84% | met |
| Nonlinearity, 2 nA to 200 nA (linearity) | at most 2% | 2.08% | 6.59% | 1.22% | open |
| Offset at zero input (offset) | -40 pA to 40 pA | | | no figure | open |
| Supply current at 100 nA with the counter (supply) | at most 10 uA | 3.33 uA (0.54 uA in the counter) | | | met |
| Power-up, dark start and overload recovery to steady period (startup) | at most 100 us | 36.9 us | 34.9 us | 42.8 us | met |
| Longest reset pulse (startup) | at most 50 ns | 6.06 ns | 6.46 ns | 6.17 ns | met |
| Shortest PULSE period, overload to 200 uA (startup) | at least 10 ns (hold-off rule of the design) | 12.4 ns | 25.2 ns | 6.6 ns | missed at fast, open |
| Noise over a 7.8 ms frame, share of shot noise, stretch (noise) | at most 0.5 | 1.15 | 1.02 | 1.23 | unmet |
| Nonlinearity, 1 nA to 500 nA, stretch (linearity) | at most 2% | 6.10% | 18.40% | 3.27% | unmet |

The trim codes that the tester picks at 27 C and 1.8 V are 12 at typical, 6
at slow and 21 at fast (trim). With 200 nA on the photodiode during the search
the typical code is still 12. The model, the logic bench and the counter's
flow are not built yet, and their rows are open in `signoff/pending` with
every other part of the specification that is not built.

## 3. Use

`make typ` runs the whole channel on transistors at tt, 27 C and 1.8 V for two
k = 3 frames, with the RTL counter in ngspice's d_cosim. `make test` runs the
measurement tests and then `signoff run` on each configuration in `signoff/`.
`make tester` runs the trim search at the typical corner and writes the code
that the channel testbench uses into `benches/trim_code.inc`.

The project needs the `signoff` command, which judges what the project has
built against the locked limits. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the list of
open items in `signoff/pending`, each with its reason.

The other make targets of the specification (corners, mismatch, layout, drc,
lvs, pex, model, datasheet) print that they are not built yet and exit
non-zero.

## 4. Tools

ngspice 45 with the sky130A models from `libs.tech/combined`, Icarus Verilog
for the counter in d_cosim, Yosys with the sky130_fd_sc_hd cells for the
counter's gate netlist, and Python 3.11 with NumPy and pytest for the
measurement scripts in `tally/`. Every package the specification names is
served on this machine.

## 5. Documents

`doc/design_review.rst` holds the review of the plan, `doc/failures.rst` the
design failures met and the attempts on the rows still open.
