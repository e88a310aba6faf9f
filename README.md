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
| tally_capdac | top vrst trim0..trim4 vdd vss | MIM base and 31 units of 1.38 um, each switching its own plate between VRST (on) and INT (off), 5-bit binary trim |
| tally_detect | in vref out vdd vss | PMOS pair of INT against VBDI with its tail of ten units biased in strong inversion from VDD, PMOS cascodes, an NMOS mirror load, a clamp on the mirror's output fed from the tail, a gain stage and two inverters, out low when tripped |
| tally_reset | trig int drain vrst vbdi pulse vdd vss | one-shot whose width and hold-off come from one NMOS pull-down and gate-capacitor element, 9/0.5 reset switch, half-size dummy, drain switch that holds the input device's drain off INT during the reset, PULSE driver (vbdi is no longer used inside) |
| tally_mux | pd tin test vbdi vrst out vdd vss | transmission gates, TIN when TEST is high, photodiode dump to VRST |
| tally_core | in vbdi vrst trim0..trim4 pulse vdd vss | input device, drain switch, trim array, detector, reset and local decoupling, drawn |
| tally_buf | in vbdi gate buf vdd vss | amplifier of the buffered-input mode: holds IN against VBDI through the input device's gate with a loop gain of about 6, GATE on VBDI and the amplifier off while BUF is low; judged alone on its block benches, not yet connected in the channel |
| tally_afe | pd tin test vbdi vrst trim0..trim4 pulse vdd vss | core and multiplexer |
| tally_counter | clk rst_n pulse k[3:0] count[15:0] frame ovf | 22-bit Gray count of PULSE, frame capture and difference |
| tally_model | i_in trim[4:0] pulse | real-number model of the core in Verilator, its parameters from block runs on the extracted core |

## 2. Layout

tally_core is drawn by one klayout.db script, `layout/tally_core.py`, which
reads the device sizes from the cells' schematics. The 31 trim units are
identical 2.88 x 3.16 um tiles, each with its MIM on top and its two plate
switches underneath, in a common-centroid array around the base. Units
alternate with dummy tiles whose plates are both on INT, so every unit sees
the same neighbours at every code, and the VRST and INT lines of each band
cross the whole row. The devices on INT (input device, drain switch, reset
switch beside its dummy, and the detector's pair) sit in the first logic row
under the array with the detector's signal path and tail, the one-shot sits
in the second row, and the detector's bias stack of 120 um of triode channel
and the clamp's bias take the third and fourth rows. The core is 112 x 91 um
and passes DRC (KLayout and Magic) and LVS (Magic and netgen).

![tally_core layout](doc/layout_core.png)

## 3. Results

Every figure below comes from the `signoff run signoff/twilight_tally.toml`
that `bash .ci/run` started on a clean clone of commit f079558 (871 s for the
channel's rows and 411 s for its planted faults on 8 cores, 1,323 s for all
of CI), at the corner named, with the bench of the row in brackets. That run
ended SIGNOFF OPEN, with the open items of `signoff/pending` and every planted
fault caught. The corners are typical (tt, 27 C, 1.8 V), slow (ss, 0 C,
1.75 V, MIM high) and fast (ff, 70 C, 1.85 V, MIM low). The view says what
was simulated: the extracted core with the schematic multiplexer, or the
schematic blocks alone. Where a row holds over supply, temperature or
samples, the span is given.

| Row | Limit | Typical | Slow | Fast | View | Status |
|---|---|---|---|---|---|---|
| Charge per count after trim at 100 nA (trim) | 79.2 fC to 80.8 fC | 80.41 fC | | | extracted | met |
| Charge per count held over 0 C to 70 C and 1.75 V to 1.85 V (trim) | 76 fC to 84 fC | 80.23 to 80.59 fC | 79.79 to 80.21 fC | 80.07 to 80.39 fC | extracted | met |
| Trim spare below code 0, 10 samples (trimrange) | at least 5% | 9.8% to 15.4% | 5.8% to 11.5% | 13.7% to 19.2% | extracted | met |
| Trim spare above code 31, 10 samples (trimrange) | at least 5% | 18.8% to 26.8% | 32.0% to 39.3% | 6.6% to 14.0% | extracted | met |
| Counts in one k = 3 frame at 100 nA, trim code 12 (channel) | 296 to 314 at typical, 244 to 407 | 304 | 281 | 327 | extracted | met |
| Frame count less PULSE edges (channel) | -1 to 1 | 0 | 0 | 0 | extracted | met |
| First frame after TEST, carry error (channel) | -1 to 1 | 0 | -1 | 0 | extracted | met |
| Nonlinearity, 2 nA to 200 nA (linearity) | at most 2% | 1.59% | 1.85% | 1.49% | extracted | met |
| Rise of charge per count, 2 nA to 200 nA (linearity) | at most 2.5% | 3.96% | 4.18% | 4.84% | extracted | missed, open |
| Detector lag at 200 nA (detector) | at most 5 ns | 6.10 ns | 5.43 ns | 6.34 ns | schematic | missed, open |
| Detector trip on the 2 nA ramp (detector) | 510 mV to 550 mV | 529.3 mV | 528.0 mV | 530.1 mV | schematic | met |
| Offset at zero input, code 16, 0 and 31 (offset) | -40 pA to 40 pA | | | 13.48, 14.29 and 12.73 pA | extracted | met |
| Known 20 pA at the photodiode, error (offset) | -10% to 10% | | | -0.30% | extracted | met |
| Largest trim step, 10 samples (trimstep) | at most 1.5% | 1.24% to 1.28% | 1.53% to 1.57% | 1.01% to 1.10% | extracted | missed at slow, open |
| Smallest trim step, 10 samples (trimstep) | at least 0.3% | 0.81% to 0.88% | 0.97% to 1.05% | 0.65% to 0.70% | extracted | met |
| Supply current at 100 nA with the counter (supply) | at most 10 uA | 7.64 uA | | | extracted | met |
| Power-up and overload recovery to steady period (startup) | at most 100 us | 29.51 us | 27.49 us | 32.37 us | extracted | met |
| Longest reset pulse, power-up and overload (startup) | at most 50 ns | 9.88 ns | 9.98 ns | 6.87 ns | extracted | met |
| Dark power-up, then 100 nA, to steady period (startup_dark) | at most 100 us | 39.47 us | 37.19 us | 43.06 us | extracted | met |
| Longest reset pulse, dark power-up (startup_dark) | at most 50 ns | 9.89 ns | 9.99 ns | 6.88 ns | extracted | met |
| PULSE width over the hold points (reset) | 3 ns to 6 ns | 3.75 to 4.52 ns | 4.46 to 5.32 ns | 3.24 to 3.94 ns | extracted | met |
| Shortest re-fire period in overload (reset) | at least 10 ns | 14.22 ns | 16.66 ns | 12.46 ns | extracted | met |
| Input device's drain below INT halfway through the reset (reset) | at least 150 mV | 260.4 mV | 260.9 mV | 260.8 mV | extracted | met |
| Photodiode bias at 200 nA (levels) | at least 50 mV | 90.57 mV | 50.44 mV | 146.28 mV | schematic | met |
| Reset overdrive (levels) | at least 200 mV | 331 mV | 244 mV | 428 mV | schematic | met |
| Reset switch on-resistance (levels) | at most 1190 ohm | 781 ohm | 1008 ohm | 701 ohm | schematic | met |
| Noise over a 7.8 ms frame, share of shot noise, stretch (noise) | at most 0.5 | 0.68 | 0.61 | 0.80 | schematic | unmet |
| Nonlinearity, 1 nA to 500 nA, stretch (linearity) | at most 2% | 4.15% | 4.69% | 3.99% | extracted | unmet |
| Model against transistors at 100 nA (model) | -2% to 2% | -0.38% | -0.81% | -0.11% | model against extracted | met |
| Model at its own trim code, against 80 fC (model) | -1% to 1% | 0.14% | -0.69% | 0.11% | model | met |
| Unknown outputs after reset, Icarus (logic) | 0 | 0 | | | RTL | met |
| Routing, DRC and antenna violations of the counter (flow) | 0 | 0 | | | routed gates | met |
| Worst setup slack, ss 100 C 1.60 V and ff -40 C 1.95 V, 5% derate (flow) | at least 0 ns | 1.23 ns | | | routed gates | met |
| Worst hold slack, same corners (flow) | at least 0 ns | 0.17 ns | | | routed gates | met |

The nonlinearity row is met at every corner since the detector of attempt
9a (design notes, note 1.30). The q_rise and detector_lag rows are open for
the detector's lag, and the largest trim step is open at slow, where the
MIM's units are largest against the rest of INT (note 1.32). The core's own
configuration (`signoff/tally_core.toml`) ended SIGNOFF PASS in the same CI,
with DRC, LVS and the untrimmed charge at code 16 met at every corner
(84.21, 91.60 and 77.63 fC at typical, slow and fast). The datasheet in
`doc/` is generated from this run and from `make model` on commit 007cd19.

The buffered-input amplifier (tally_buf) was added after that run and is
judged alone on its block benches: least phase margin 94.7, 89.3 and
93.8 degrees at typical, slow and fast against at least 45, least DC loop
gain 5.70, 6.02 and 5.67 against at least 4, and 0.63 uA at typical against
its 1 uA budget (buf_loop and buf_step benches, scratch runs on the commit
that adds the block). Its mode is not yet connected in the channel (design
notes, note 1.36).

The following table gives the longest single run of each bench in that CI
run, from the run folder's first file to its last output, with eight runs in
parallel, and the sum over its runs. The channel bench, which took up to
628 s with the detector of attempt 8, takes 344 s at most with that of
attempt 9a. The planted fault group_lines_swapped reruns the thirty samples
of the trimstep bench on one core and took 409 s.

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| supply | 1 | 438 s | 438 s |
| startup | 3 | 412 s (fast) | 1,123 s |
| channel | 3 | 344 s (fast) | 960 s |
| linearity | 3 | 210 s (typical) | 619 s |
| startup_dark | 3 | 149 s (fast) | 398 s |
| flow | 1 | 139 s | 139 s |
| trim | 13 | 132 s (typical) | 1,018 s |
| model | 3 | 120 s (fast) | 310 s |
| reset | 3 | 101 s (fast) | 282 s |
| trimrange | 30 | 33 s | 887 s |
| trimstep | 30 | 17 s | 397 s |
| detector | 3 | 12 s (fast) | 35 s |
| offset, logic, noise, levels | 1 to 3 | under 9 s | under 9 s |

The block benches of the buffered input, added after that run, took 1 s
(buf_loop) and 12 s (buf_step) at most in the clean-clone CI of commit
c5b0a8e. Every bench ran about 30% slower in that CI than in the one above,
and the supply bench took 585 s, the closest of any run to the 10-minute
limit. The pulsed bench is not run in CI; its runs took 551 s to 616 s
(design notes, note 1.35).

## 4. Use

`make typ` runs the channel bench on the extracted core at tt, 27 C and 1.8 V:
a frame on the tester, then one k = 3 frame at 100 nA on the photodiode, with
the RTL counter in ngspice's d_cosim. `make corners` repeats it over the three
processes, 1.75 V and 1.85 V, and 0 C and 70 C, and `make mismatch` over ten
fixed-seed mismatch samples at typical. Both run outside CI, and their last
results are in the corner runs document. `make tester` runs the trim search at
the typical corner and writes the code that the channel benches use into
`benches/trim_code.inc`.

`signoff sim signoff/twilight_tally.toml pulsed --corner typical --at
cpd=5p,20p,70p` runs the pulsed-light bench: ambient light of 2 nA, one
k = 3 frame of 200 nA from an LED, and ambient again, counting the LED
frame and the frame after it against their photocharge over 80 fC. No row
uses it yet, so CI does not run it (design notes, note 1.35).

`make layout` draws the core into `build/layout/tally_core.gds`. `make drc`,
`make lvs` and `make pex` run those checks of `signoff/tally_core.toml`, and
`make pex` also writes the extracted netlist to `build/extracted/`. Every
bench of `signoff/twilight_tally.toml` simulates the extracted core with the
schematic multiplexer, except the levels, capdac, detector, noise, buf_loop
and buf_step benches, which take the schematic blocks. The noise bench drives the input
device and the detector apart, each at its own operating point, so it takes
them as schematic blocks too.

`make test` runs the measurement tests and then `signoff run` on each
configuration in `signoff/`. The project needs the `signoff` command, which
judges what the project has built against the locked limits. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the list of open items in `signoff/pending`, each with its
reason.

`make model` runs the model bench outside CI: at the three corners, with the
model's curve from 1 nA to 1 uA, then over ten fixed-seed mismatch samples,
each trimmed by the model and by the tester, and the logic bench's frames at
k = 3 to 8 (`build/model/`). `make datasheet` regenerates the tables and
plots of the datasheet (`doc/generated/`, `doc/plots/`) from the last
`signoff run` and `make model`, and needs both runs named, for example
`make datasheet DATASHEET_RUN="clean-clone CI of abc1234"
DATASHEET_MODEL_RUN="make model on abc1234"`.

The model (`model/tally_model.sv`) is built by `make model-build`, the
counter's logic bench (`benches/tally_logic_bench.sv`, Verilator) and reset
test (`benches/tally_counter_reset.sv`, Icarus) by `make logic-build`. The
counter's flow is one script, `flow/tally_counter_flow.sh`, which runs the
kit's stock OpenROAD flow under `FLOW_HOME` on `flow/tally_counter/` and
times the routed counter at the slow and fast Liberty corners.

## 5. Tools

ngspice 45 with the sky130A models from `libs.tech/combined`, Icarus Verilog
for the counter in d_cosim and for its reset test, Verilator 5 for the model
and the logic bench, Yosys with the sky130_fd_sc_hd cells for the counter's
gate netlist, OpenROAD-flow-scripts and OpenSTA for the counter's flow,
KLayout's Python module for the layout script, Magic and netgen for
extraction and LVS, and Python 3.11 with NumPy and pytest for the measurement
scripts in `tally/`, and Matplotlib for the datasheet's plots. Every package
the specification names is served on this machine.

## 6. Documents

The datasheet, the design review findings (design review, sections 2 to 5),
the design failures with the attempts on the rows still open (design notes,
section 1) and the runs over corners, mismatch and crossing corners (corner
runs) are in `doc/`.
