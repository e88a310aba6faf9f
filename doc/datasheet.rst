========================
twilight-tally datasheet
========================

1. Description
==============

twilight-tally is the photocurrent-to-count front end of one photodiode
channel of a wearable pulse oximeter, on SKY130. A common-gate NMOS holds the
photodiode bias while the photocurrent ramps a trimmed MIM capacitor down from
VRST. When the ramp reaches the trip level near VBDI, a current-starved
detector fires a one-shot, which resets the capacitor and sends one PULSE for
every 80 fC. A counter reports the PULSE count of each frame of 2^k periods of
a 32.768 kHz clock.

The capacitor is never reset at a frame edge. Its residue carries into the
next frame (the digital well), so no charge is lost between frames and the
count error stays within one count of the charge collected.

The analog core (input device, trim array, detector and one-shot) is drawn
and extracted. The input multiplexer stays a schematic, and the counter is
synthesised to sky130_fd_sc_hd and placed and routed by the kit's stock
OpenROAD flow.

The tables and plots of sections 3 onwards are generated from one
``signoff run`` on a clean clone and one ``make model`` run, which each
caption names.

2. Pins
=======

The pins are listed in the following table. The benches drive every input
through the source impedance given in the last column.

.. list-table:: Pins
   :header-rows: 1
   :widths: 14 6 44 36

   * - Pin
     - Dir
     - Function
     - Bench source
   * - VDD, VSS
     - supply
     - one supply for analog and logic
     - VDD through 1 ohm
   * - PD
     - in
     - photodiode cathode, anode on VSS
     - photocurrent with 20 pF and 10 Gohm to VSS
   * - TIN
     - in
     - test current, used when TEST is high
     - test current with 10 pF and 10 Gohm, 1 kohm to VSS when unused
   * - TEST
     - in
     - selects TIN, and steers PD to a dump that holds its bias
     - logic level through 1 kohm
   * - VBDI
     - in
     - input device gate and detector reference
     - 0.53 V through 10 kohm
   * - VRST
     - in
     - reset level of the capacitor
     - 0.75 V through 200 ohm
   * - TRIM[4:0]
     - in
     - capacitor trim code, static
     - logic levels through 1 kohm
   * - PULSE
     - out
     - one pulse per count, 3 ns to 6 ns wide, never within 10 ns of the
       previous one
     - 50 fF to 60 fF and the counter
   * - CLK
     - in
     - 32.768 kHz frame clock
     - logic level
   * - RST_N
     - in
     - asynchronous reset of the counter, active low
     - logic level
   * - K[3:0]
     - in
     - frame length of 2^k CLK periods, k clamped to 3 to 8, static or
       driven from the CLK domain
     - logic levels
   * - COUNT[15:0]
     - out
     - PULSE count of the last frame, 65,535 at saturation
     - counter outputs
   * - FRAME
     - out
     - one CLK period strobe when COUNT is new
     - counter outputs
   * - OVF
     - out
     - the last frame saturated
     - counter outputs

3. Operating conditions
=======================

The channel is specified over the conditions in the following table.

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Nominal
     - Maximum
   * - Supply VDD
     - 1.75 V
     - 1.80 V
     - 1.85 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - Photocurrent, specified range
     - 2 nA
     -
     - 200 nA
   * - VBDI
     -
     - 0.53 V
     -
   * - VRST
     -
     - 0.75 V
     -
   * - CLK
     -
     - 32.768 kHz
     -
   * - Frame length k
     - 3
     -
     - 8

The trim code is set once per part by the tester at 27 C and 1.8 V (section
6). Every figure of this datasheet is taken at one of the corners in the
following table, or at the supply and temperature points that a row names.

.. include:: generated/corners.rst

4. Electrical characteristics
=============================

Each row of the specification is judged by one bench. Rows marked
"extracted" simulate the core as extracted from its layout, with the
multiplexer as a schematic. Rows marked "schematic" are block benches that
take the schematic blocks, and the trim range rows of the schematic, which
take the core schematic with the wiring of the drawn core (tally_core_est)
and the multiplexer. Rows marked "model" come from the real-number model
(section 9), with its parameters from block runs on the extracted core at the
same corner. Rows marked "RTL" and "routed gates" are the counter's bench and
flow (section 8). Only a row whose limit is printed as stretch gates nothing.

.. include:: generated/rows.rst

The nonlinearity from 2 nA to 200 nA is met at every corner, and at each
crossing of 1.75 V and 1.85 V with 0 C and 70 C at the three processes, where
it reads 0.88% to 1.86%, most at the slow process with 70 C and 1.75 V (run
named in the corner runs, section 4). The project's row
nonlinearity_slow_hot holds that crossing in CI. The nonlinearity is the
largest deviation of the count rate from a straight line, with slope and
intercept free, fitted to the rate at 2, 5, 10, 20, 50, 100 and 200 nA at the
trim code of the process (the tester's code at 27 C and 1.8 V) with weights
of the inverse square of the rate, as a percentage of the rate. The figure
depends on that definition: refitted through the origin, as a constant
charge per count, the same points of the signoff run give 1.75%, 2.02% and
1.83% at typical, slow and fast, and with slope and intercept free on 2, 5,
20, 100 and 200 nA alone, 1.03%, 1.24% and 0.94% (arithmetic on the
linearity bench's points of the clean-clone CI of 25897a0). The rise of the
charge per count itself is the row q_rise. The detector still lags
5.6 ns to 5.9 ns on the 200 nA ramp on the schematic, and nearly twice that
on the extracted core, which lowers the fire level as the current grows
(design notes, notes 1.30, 1.38 and 1.39). The rows of the project's own on that cause
(q_rise and detector_lag) are missed and listed with their reasons as open
items of the sign-off, as is the largest trim step at slow (section 6).

5. Charge per count
===================

The charge per count is the photocurrent times the mean PULSE period. A
switch cuts the input device's drain off INT from the detector's decision
until the reset switch is off, and the photocurrent of that time is held on
the drain and given to INT afterwards. The charge per count is then the
capacitance on INT without the drain, C_INT, times the swing from VRST to
the level at which the drain switch opens, plus the reset switch's own
charge:

   Q = C_INT(code) (VRST - V_fire(dV/dt)) + Q_switch

The fire level falls below the trip level as the ramp gets faster, because
the detector takes longer than its input's slope allows. That makes the
charge per count rise with the current, which is the nonlinearity of
section 4.

.. include:: generated/charge_per_count.rst

From 1 nA to 500 nA the model reads 0.14% to 0.80% below the extracted
core at typical, 0.06% to 0.54% below it at fast and 0.59% to 1.34% below
it at slow (the runs named in the figure).

6. Trim
=======

The tester forces 100 nA into TIN with TEST high, at 27 C and 1.8 V, measures
the PULSE period at trial codes and picks the measured code whose charge per
count is nearest 80 fC. Every trim unit switches its own plate between VRST
and INT, so the array steps in binary. Its step is about 1.3% of the
capacitance at typical and 1.54% to 1.57% at slow, against the 1.5% that
the project's own row allows, so nearest-code trim lands within about 0.8%
of 80 fC. Over ten mismatch samples at typical every part trims to within
1% (section 9).

The trim range is judged on the schematic, as the specification asks, and
held on the extracted core as well (section 4). The extractor gives the
reset dummy all of INT's diffusion a second time, so the extracted core
reads about 2 fC more at code 0 than the schematic, whose wiring is taken
from the drawn core without that junction. The range therefore closes on
the schematic at fast above code 31 and on the extracted core at slow below
code 0, where each view is tightest. The detector's input offset, 3.1 mV
one sigma with its pair of 14/0.5 um or 1.4% of the 0.22 V swing, sets most
of each end's spread over mismatch, and the base capacitor centres the range
between those two ends. The project's row trim_high_schematic_fast holds the
schematic at fast over thirty samples (design notes, note 1.39).

.. include:: generated/trim_codes.rst

7. Start-up and overload recovery
=================================

At power-up the one-shot's latch and the detector start in an unknown state.
The one-shot fires again while trig stays asserted, so the loop never rests
below the trip level, and a photocurrent far above the range (up to 200 uA)
only makes the one-shot fire at its hold-off period. Once the current comes
back into range, the period settles as the photodiode node recovers.

The start-up benches ramp VDD from 0 V to the corner's supply over 2 us
through 1 ohm, with VBDI and VRST already at their levels, and the figures
below hold for that ramp. A slower supply ramp, or VBDI and VRST ramped
together with VDD, was not run. While VDD is still low, the one-shot's
starved width element, whose pull-down has its gate on VDD, is slower, so
PULSE can then be wider than these figures.

.. include:: generated/startup.rst

8. Frame counter
================

PULSE clocks a free-running 22-bit Gray counter. Its value crosses into the
CLK domain through a two-flop synchroniser and is converted to binary. The
value that the first flop captures at a frame edge is the one used for that
edge, so the counted window is exactly the frame, and COUNT and FRAME follow
two CLK periods after the edge. COUNT is the difference from the previous
frame's value, saturated at 65,535 with OVF set. After RST_N is released the
first two PULSE edges are not counted, the first frame edge takes the
baseline, and the first FRAME follows one whole frame later. K is sampled at
each frame edge.

The counter is checked by three benches, which the following table lists.

.. list-table:: Counter benches
   :header-rows: 1
   :widths: 20 80

   * - Bench
     - What it checks
   * - Logic bench (Verilator)
     - The model drives PULSE. COUNT, FRAME and OVF are compared with the
       PULSE edges that the bench counts in every frame, at k = 3 to 8,
       across changes of k and its clamp, at rate steps exactly on frame
       edges, with CLK edges on PULSE edges, in overload at k = 8 up to
       200 uA (counts from below full scale to past 2^22 edges), and after
       six releases of RST_N at random phases. A frame must match exactly,
       except by one count where a PULSE edge lies within 2 ns of its window
       edge.
   * - Reset test (Icarus)
     - From power-up with every register unknown, through reset, every bit
       of COUNT, FRAME and OVF is sampled at every CLK edge after RST_N is
       released, and any unknown or floating bit counts as a failure.
   * - Flow
     - The stock OpenROAD flow for sky130hd places and routes the counter,
       with PULSE as a clock of 8 ns, CLK of 30.52 us, the Gray crossing
       bounded to one PULSE period, and a derate of 5% on both sides. The
       routed design is timed at ss, 100 C, 1.60 V and at ff, -40 C,
       1.95 V, one corner at a time.

Their figures are the rows logic_bench, logic_reset, flow_violations,
flow_setup and flow_hold of section 4.

9. Model
========

A real-number SystemVerilog model of the integrator, detector and one-shot
runs in Verilator. INT falls at the photocurrent plus leakage over the
capacitance of the trim code, which is the base plus the weight of every
group that the code turns on. It starts from VRST less a restart charge over
that capacitance. The detector fires at the trip level less an overshoot
that is a power of the ramp rate between the measured rates, and PULSE rises
a delay later and stays high for the pulse width. The restart charge holds
the reset switch's own charge, the drain's share of INT once the drain switch
closes and the photocurrent held on the drain meanwhile, so it is linear in
the ramp rate. The one-shot never fires again within its hold-off.

The model's parameters come from block runs on the extracted core at the
corner being judged, as the following table lists.

.. list-table:: Model parameters
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Block run
   * - Base and group weights
     - INT ramped by 500 nA into IN at codes 0, 1, 2, 4, 8 and 16, timed
       between 0.72 V and 0.58 V
   * - Trip level and overshoot, delay and width
     - one ramp from mid-swing to the first reset at 2 nA, 20 nA, 200 nA and
       1 uA at code 16. The fire level is the charge from 0.58 V to the fall
       of trig, on the capacitance at code 16, so the detector's own input
       charge near its trip is included
   * - Restart charge
     - the same runs, INT timed through 0.67 V and 0.65 V on its new ramp,
       after the drain's charge has come in and the input device's source
       has settled, and that line drawn back to the fall of PULSE
   * - Leakage
     - INT held at DC at five points across its swing with 1 nA on the
       photodiode, less the 1 nA
   * - Hold-off
     - the shortest PULSE period with 200 uA into IN

The model bench runs these blocks, then the tester's search at 27 C and 1.8 V
from the model's own trim code, then the whole channel through the
photodiode at 100 nA at the tester's code, and compares the model with it
(row model_agreement). It also prints the model's charge per count at its own
trim code at 27 C and 1.8 V (row model_trim). ``make model`` runs the bench at
the three corners with the model's 1 nA to 1 uA curve, then over ten
fixed-seed mismatch samples, and the logic bench's frames.

.. include:: generated/model.rst

In the logic bench the model runs at code 16 with its typical parameters.
Its frames at 100 nA hold 288 or 289 counts at k = 3 and 9,243 or 9,244 at
k = 8, a charge per count of 84.52 fC over the k = 8 frames, and every frame
at 100 nA from k = 3 to 8 matches the PULSE edges that the bench counted
(logic bench, ``python3 -m tally.logic``, on a clean clone of c132088).

10. Noise
=========

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the noise over a frame is an estimate. The noise bench takes
three parts, which add in power:

* The input path's noise current, from ``.noise`` of the photodiode, input
  device and multiplexer at 100 nA, weighted by the frame's rectangular
  window (7.8125 ms) and integrated.
* kTC on every reset, at 364 fF, times the number of resets in the frame.
* The detector's trip noise on every reset. The output noise of the gain
  stage (node y) is taken from ``.noise`` at the trip point and integrated
  from 1 Hz to 10 GHz, which covers the node's own bandwidth, because the
  decision samples that node as the ramp crosses it and nothing after the
  node limits the band. It is referred to INT by the detector's gain at low
  frequency.

The sum is given as a share of the signal's shot noise over the frame in row
noise of section 4, a stretch row.

11. Layout
==========

The following figure shows the drawn core, which is 117 um by 92 um. The 31
trim units sit in a common-centroid array around the base, alternating with
dummies and inside a ring of them. The devices on INT and the detector's
signal path sit in the first logic row under the array, the one-shot in the
second, and the detector's bias and the clamp's bias in the third and
fourth.

.. figure:: layout_core.png
   :alt: tally_core layout

   Layout of tally_core, drawn by layout/tally_core.py.
