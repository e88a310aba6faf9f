===========================
twilight-tally design notes
===========================

1. Design failures
==================

Each failure met while the channel was brought up at the typical corner is
listed with its cause and fix. Runs named "scratch" used the bench's own deck
with a changed circuit, outside the sign-off configuration.

1.1 Detector input current at the trip level
--------------------------------------------

The plan gave the detector a starved branch of 4 uA. At the trip level the
input NMOS sits at V_GS = 0.53 V, where nfet_01v8 at L = 0.15 um carries
65 nA/um to 190 nA/um at typical and 12 nA/um at ss, 0 C, so 4 uA would need
30 um to 60 um of gate on INT. The input was set to four units of 4/0.15, which
give about 2 uA at typical and 0.5 uA at slow.

1.2 Mirror ratio from finger count
----------------------------------

A mirror of one pfet_01v8 of W = 1 um against one of W = 4 um in four fingers
gave a ratio of 0.17 instead of 4 at V_SG = 0.8 V (scratch DC run), because
the model treats a narrow finger differently from a wide one. Every ratioed
pair in the detector is now made of repeated identical units.

1.3 Detector lag at slow
------------------------

The detector must decide at an overshoot that does not depend on the ramp, but
the starved node has only the difference between the mirror current and the
falling input current to swing with, and both are small at the trip level.
Three attempts were made, each measured with the 2, 20 and 200 nA ramps of
the detector bench.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Overshoot rise, 2 nA to 200 nA
     - Run
   * - 1
     - Regenerative PMOS from the first inverter onto the starved node,
       shared-drain input units
     - 3.3 mV at typical (lag 7.4 ns), 20.8 mV at slow (lag 46 ns)
     - detector bench, typical and slow
   * - 2
     - Attempt 1 with a cascode between the input and the starved node
     - 21 mV at typical (trip 27 mV low, 53 ns at 200 nA)
     - scratch, typical
   * - 3
     - Attempt 1 with the starved node clamped just below the first
       inverter's threshold by an NMOS follower from the chain
     - 8.1 mV at typical, 14.7 mV at slow
     - scratch, typical and slow

Attempt 1 was kept. The cause is the weak-inversion current at the trip
level, which no sizing inside the specified topology raises without loading
INT.

On the extracted core the lag was worse. At slow the charge per count rose
by about 11.6 fC for every 100 nA, a fixed delay of 116 ns a period, and the
nonlinearity was 20.7% at slow (linearity, run lin_slow of this session). The
starved node carried 48.6 fF of wiring, because it ran from the input units
in the first logic row to the inverter chain in the second. Two more attempts
were made on the drawn core, and two scratch variants of the second were run
beside it.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Nonlinearity, typical and slow
     - Run
   * - 4
     - The whole detector in the first logic row, so the starved node is a
       short track (24.0 fF of wiring)
     - 4.28% and 15.17%
     - linearity, runs lin2_typical and lin2_slow
   * - 5
     - Attempt 4 with low-threshold input units and replica of 2/0.3 um,
       the same gate area on INT as 4/0.15 um
     - 2.82% and 5.73%
     - linearity, run chk_lin of this change
   * - 5a
     - Attempt 4 with low-threshold units of 4/0.15 um
     - 1.72% and 5.36%, supply 12.13 uA at typical
     - scratch linearity and supply runs
   * - 5b
     - Attempt 5a with eight mirror units, so the starved node has twice the
       current and the trip moves above VBDI
     - 1.57% and 4.50%, supply 20.37 uA at typical
     - scratch linearity and supply runs

A wider NMOS in the first inverter, which lowers its threshold, moved the
figure at slow from 15.17% to 14.99% (scratch run), so the swing of the
starved node is not what sets the delay. Attempt 5 is kept, because 5a and 5b
take the supply past its 10 uA row (attempt 5 gives 8.77 uA at typical). The
scratch runs of 5a and 5b and the runs of attempt 4 were made before the fix
of note 1.19, which moved the figure at typical from 2.72% to 2.82% for
attempt 5. At slow the charge per count still rises by about 3.9 fC for
every 100 nA above 100 nA, a fixed delay of about 39 ns, and the nonlinearity
row stays open at typical and slow with its figures printed.

These attempts used a low-threshold device that the specification does not
allow. The nonlinearity row is met since attempt 9a of note 1.30.

1.4 One-shot latch left half set
--------------------------------

The first one-shot blanked its set input with a hold-off signal taken from the
latch output, so the set pulse ended three gate delays after the latch began
to flip. At slow, 70 C, 1.75 V the latch stopped at q = 0.92 V with PULSE high
and the reset switch on (reset bench, slow). The set input now depends on trig
and the hold-off only, and the hold-off starts at the end of the pulse.

1.5 Half-set latch held by the loop
-----------------------------------

With the set race gone, a mismatch sample at fast still held the latch at
q = 0.94 V (trimrange, fast sample 2). A half-set latch half-opened the switch,
which held INT above the trip and released trig, so the loop through INT
balanced the latch. A Schmitt trigger now sits between the latch and every
driver, so a half-set latch never opens the switch.

1.6 Pulse width over corners
----------------------------

A width set by a PMOS pull-up starved from VBDI charging a MIM capacitor ranged
from 2.4 ns to 7.3 ns over the corners and hold points (reset bench), because
the PMOS current and the MIM move apart. The width now comes from an NMOS
pull-down with its gate on VDD discharging an NMOS gate capacitance. With a
capacitor 3.4 um wide this gave 3.54 ns to 6.15 ns, and the widest, at slow,
70 C and 1.75 V, was above the 6 ns of the PULSE pin (reset bench, signoff sim
at typical, slow and fast, 2026-12-22).

The spread of 1.73 to 1 cannot be narrowed by sizing. At its two ends, slow at
70 C and 1.75 V against fast at 0 C and 1.85 V, the threshold shifts of process
and temperature cancel, while the loss of mobility with temperature and the
supply step add. The pull-down alone (W = 0.42 um, L = 6 um, gate on VDD,
V_DS = 1.2 V) carries 12.7 uA at the fast end and 6.4 uA at the slow end, and
every length from 0.15 um to 6 um gives 1.9 to 2.1 to 1 (scratch DC run). The
gate capacitance and the fixed gate delays bring the width down to 1.73 to 1,
so the width is centred in the window by the capacitor. Three attempts were
made, the first two with the capacitor at 3.4 um.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Width over the corners and hold points
     - Run
   * - 1
     - NMOS-heavy first inverter after wr (PMOS 0.42 um against NMOS 1.68 um,
       then 3.36 um)
     - 4.28 ns to 7.79 ns, then 4.76 ns to 8.66 ns (1.82 to 1)
     - scratch reset deck, three corners
   * - 2
     - PMOS-heavy first inverter (PMOS 1.68 um, then 2.52 um, against NMOS
       0.42 um)
     - 3.38 ns to 5.92 ns (1.75 to 1), then 3.31 ns to 5.86 ns (1.77 to 1)
     - scratch reset deck, three corners
   * - 3
     - Balanced first inverter kept, capacitor XMcw from 3.4 um to 3.1 um wide
     - 3.24 ns to 5.61 ns
     - reset bench, signoff sim at typical, slow and fast, 2026-12-22

Attempt 3 is kept, with 8% of margin below and 6.5% above. The shorter pulse
leaves INT further from VRST 1 ns before the switch opens: 0.34 mV at worst
against 0.21 mV over the three corners, and 0.97 mV against 0.57 mV at the
crossing corner fast_mim_high (reset bench, signoff sim of flow/crossings.toml,
2026-12-22). A capacitor of 3.2 um would give 3.33 ns to 5.78 ns and 0.28 mV.

1.7 Simulator step control
--------------------------

With the trapezoidal rule and a 5 ns step limit INT rang to 0.83 V after each
reset and the charge per count read 31% high (scratch loop at 100 nA). With
Gear integration at the default truncation tolerance, the latch of one channel
flipped at the edges of its neighbour in a two-channel deck (trimrange, slow
sample 9), and the 2 nA charge per count moved by 0.5% with the step limit.
Every loop deck now uses Gear integration with trtol=1 and a step limit of a
500th of the nominal period, which agreed within 0.1% with a 0.1 ns limit at
100 nA and with reltol=1e-4 at 2 nA.

1.8 Simulation time of the trim array
-------------------------------------

The first trim array had a T switch of three devices on each side of every
unit, 186 devices in all, and made the whole channel 1.6 times slower
(scratch start-up run, 30 us). The middle node and the outer device of each T
are now shared by the units of a group, which leaves 92 devices and five
diffusions on INT instead of 31.

1.9 Base capacitor against the load on INT
------------------------------------------

The first base of 8.78 um gave 81.5 fC at code 0 (trim bench, typical),
because the detector input, the switch, its dummy and the input device add
about 100 fF to INT. The base was cut to 6.65 um from the trim range runs.

1.10 Offset bench
-----------------

At zero input without the shunt the photodiode node has no defined operating
point beyond pA leakage, and the first offset runs gave INT slopes that changed
sign between runs and a pulse with INT far above the trip (offset, typical and
fast). At a few pA the photodiode node on 20 pF settles over seconds, so a
transient of a few ms measures that settling and not the offset. In the
transient at fast the input device charged the node for the whole 3 ms run and
INT fell at about 60 pA equivalent.

The bench now measures at DC. INT is held by a source at five points from
0.55 V to 0.75 V, the photodiode node finds its own operating point with TEST
low and no shunt, and gmin is 1e-18 S. A known 20 pA at the photodiode must
read 20 pA more within 10% (row offset_known), and a point that does not
converge voids the run. The offset at fast is 11.27 pA with the known current
read 0.30% low (offset bench, fast, `signoff sim` of this change).

1.11 Run time of the channel benches
------------------------------------

The first whole run took 34 minutes on 8 cores (signoff run, schematic), over
the 30 minutes that CI aims at. Its longest runs were the start-up bench at
fast, with its overload steps of 10 us at 200 uA firing the one-shot about
every 12 ns, and the supply bench, whose 478 counter cells cost more than the
channel itself. The overload steps were cut to 4 us, which still drives the
photodiode node to its overload level, and the supply bench averages over four
periods with a coarser step limit.

The clean-clone run of commit 59a37ec still took 2,071 s, with single runs of
17 to 26 minutes. The channel now runs one k = 3 frame after the tester's
frame instead of two frames, with a 4 ns step limit, which reads the PULSE
period 0.24% short of the 1.6 ns limit at 0.7 of the time (channel, typical,
runs ch_fine and ch_coarse of this session). The extracted core costs about
twice the schematic's time a step, because its 202 transistors and 887
coupling capacitors replace 153 transistors (scratch 100 us channel runs with
rusage). The first whole run on the extracted core took 1,880 s, over the 30
minutes, and the start-up bench at fast took 679 s, over the 10 minutes of a
single run (clean-clone CI of commit a850b8b). The start-up benches then took
the 4 ns step limit of the channel, and the longest benches were listed first
in the configuration so that they start first. Neither change moved the
times: the clean-clone CI of commit 8c34cb2 took 1,912 s, and the start-up
bench at fast 702 s, both still over their budgets and open. The overload
steps at 200 uA, not the step limit, set the start-up bench's time.

Each bench was then timed alone at fast, eight at once (signoff sim, run
timing of this session). The noise bench took 547 s, nearly all of it in the
DC sweep that finds the detector's trip. Past the trip the one-shot re-fires
with trig held and has no DC solution, and under the HSPICE compatibility mode
that the sign-off sets for ngspice every such point ran through gmin stepping.
A coarse sweep now finds the trip and a fine sweep of 10 mV around it
resolves it. The figure did not move (ratio 1.2743 at fast) and the bench takes
7 s (run nz3). The trim-range bench simulated its two codes as two cores in
one deck. It now runs code 0 and then code 31 on one core of the same sample
with alterparam, which took 24 s against 57 s at slow and gave 79.21 fC
against 79.23 fC at code 0 and 137.42 fC against 137.30 fC at code 31 (runs
tr_new and tr_old, without mismatch). The tester bisected from both ends of
the code range in seven runs. It now interpolates between the ends of its
bracket and took four runs at typical (run trim_new, 121 s for all five
points). The start-up bench ran 285 us, with steps of 2, 20 and 200 uA for
4 us, each followed by 70 us at 100 nA. The photodiode recovers with a time
constant of 20 pF over the input device's gm, about 7 us at 100 nA, and every
stretch at 100 nA settled in 31 us to 34 us at fast (run su_startup). The bench
now powers up with 50 us at 100 nA and steps to 20 uA and 200 uA for 2 us, each
followed by 50 us at 100 nA, 154 us in all. It took 329 s at fast and gave the
same settle_us, 34.11 us, as the version with the 2 uA step (runs su2 and
su_startup). The dark start runs 115 us and took 114 s at fast.

With these changes the clean-clone CI of commit ea74d7e took 1,125 s on 8
cores, within its 30 minutes, and its longest single run was the supply bench
at 411 s. The time of every bench in that run is in the README.

1.12 Hold-off at fast
---------------------

In the overload steps of the start-up bench the shortest PULSE period was
12.4 ns at typical and 25.2 ns at slow but 6.6 ns at fast (startup, CI run of
commit d1e721f), against the rule that the one-shot never fires again within
10 ns of its previous rising edge. The hold-off started at the end of the
pulse, and its pull-up, a PMOS starved from VBDI charging a 3 x 3 um MIM, is
strongest at fast while the MIM is smallest there, so the pulse width and the
hold-off both shrank. VBDI itself moved between 0.50 V and 0.56 V with each
reset in overload (scratch core deck, fast, 70 C, 1.85 V), which moved the
hold-off further.

The reset bench now holds trig with 200 uA into INT for 300 ns at each hold
point and prints the shortest rising-edge period (row refire_period). With the
old cell it gave 9.59 ns at fast, 70 C, 1.85 V, 12.26 ns at typical and
16.33 ns at slow (reset bench, signoff sim at the three corners, 2026-12-22).
The 6.6 ns of the start-up bench was not seen again with the current cell, as
a scratch deck of the core with a 200 uA step into the photodiode gave 9.26 ns
at fast, 70 C, 1.85 V.

The hold-off now tracks the width element. Node hr is held at VDD while PULSE
is high and, after the pulse, falls through pull-down units of the width
element onto units of its gate capacitor, and two inverters make hold. VBDI is
no longer used inside tally_reset, and its port is kept. Two attempts were
made.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Shortest period
     - Run
   * - 1
     - Tracking hold-off with three capacitor units and one pull-down unit,
       XMcw at 3.4 um
     - 13.80 ns at fast, 0 C, 1.85 V (16.03 ns at typical, 18.93 ns at slow)
     - scratch reset deck, three corners
   * - 2
     - Two capacitor units and two pull-down units in series, which halves the
       capacitor's switched charge, with XMcw and the units at 3.1 um
     - 14.21 ns at fast, 0 C, 1.85 V (16.46 ns at typical, 19.40 ns at slow)
     - reset bench, signoff sim at the three corners and the crossing corners,
       2026-12-22

Attempt 2 is kept. The one-shot then gives the following figures over its five
points (reset bench, signoff sim, 2026-12-22). The crossing corner
fast_low_supply gives exactly the fast figures, because the bench sets its own
supply and temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - PULSE width
     - Shortest period
     - INT short of VRST 1 ns before the end
     - V_inj
   * - typical
     - 3.77 ns to 4.79 ns
     - 16.46 ns
     - 0.15 mV to 0.30 mV
     - -0.05 mV to 0.22 mV
   * - slow
     - 4.48 ns to 5.61 ns
     - 19.40 ns
     - 0.14 mV to 0.26 mV
     - 0.04 mV to 0.27 mV
   * - fast
     - 3.24 ns to 4.16 ns
     - 14.21 ns
     - 0.15 mV to 0.34 mV
     - -0.15 mV to 0.12 mV
   * - slow_mim_low
     - 4.48 ns to 5.61 ns
     - 19.39 ns
     - 0.10 mV to 0.15 mV
     - -0.03 mV to 0.27 mV
   * - fast_mim_high
     - 3.24 ns to 4.16 ns
     - 14.21 ns
     - 0.37 mV to 0.97 mV
     - -0.01 mV to 0.28 mV

The overload period is longest at slow, 70 C, 1.75 V, at 24.6 ns.

1.13 Wiring on INT in the drawn core
-------------------------------------

The first drawn core passed DRC and LVS, but its extracted charge per count at
100 nA and code 16 was 116.9 fC at typical against 81.2 fC on the schematic,
and 103.7 fC to 142.2 fC over the three corners. Its trim units sat on a sparse
8 x 8 grid with met2 channels under every row and met1 spines down the side, so
each group's tie node, which sits on INT while the group is off, carried 11 fF
to 42 fF, and INT itself 66 fF against the 36 fF that section 5.1 of the
architecture allows for junctions and wiring.

The core was redrawn compactly (112 x 64 um against 179 x 122 um). Each unit is
a 3.42 x 3.70 um tile with its MIM on top, a narrow met4 strap over the capm and
its two plate switches in a shared diffusion underneath. Each tile row holds at
most two groups, one to a band, with the gate lines on poly and the sink and tie
nodes on met1. Groups 1 to 4 are point-symmetric about the base in the middle,
a ring of dummies surrounds the array, and the tie nodes drop to the shared
switches through the middle under the base. The devices on INT sit in the first
logic row, straight under the array, and the one-shot in a second row. The base
was reshaped to 7.9 x 5.6 um to fit the hole, which keeps its capacitance (81.2
fC at code 16 on the schematic, typical).

The unit and the base were then resized to the load left on INT. Every unit is
now 2.05 x 2.05 um in a 3.55 x 3.83 um tile, the base is the same size as a unit,
and the bottom-plate tab of the base was moved left of the tie trunks, which
pass under the smaller base. The array keeps its plan, so it is still
common-centroid, and the core is 112.7 x 64.7 um.

The table gives the figures of the three versions. The wiring loads are the
extracted coupling from INT, and at code 0 from the tie nodes and plates as
well, to every other net.

============================  ==========  =============  ==========
Figure                        First cut   Redrawn        Resized
============================  ==========  =============  ==========
Unit and base (um)            1.92, 6.65  1.92, 7.9x5.6  2.05, 2.05
Wiring on INT at code 0       about 180   90 fF          87 fF
Wiring on INT at code 31      66 fF       48 fF          47 fF
Tie node, group 0 to 4        11 to 42    11 to 22 fF    11 to 22 fF
q16, typical                  116.9 fC    106.2 fC       91.2 fC
q16, slow                     142.2 fC    130.9 fC       113.8 fC
q16, fast                     103.7 fC    94.6 fC        81.4 fC
============================  ==========  =============  ==========

The next table gives the trim range on the extracted core as the span of each
spare over 10 samples.

=======  ================  ================  ================  ================
Corner   Low, redrawn      High, redrawn     Low, resized      High, resized
=======  ================  ================  ================  ================
typical  -16.1% to 0.1%    40.5% to 66.6%    13.4% to 21.2%    28.3% to 47.7%
slow     -45.8% to -17.3%  4 of 10 measured  -11.8% to 5.7%    58.7% to 80.1%
fast     -5.5% to 6.6%     21.9% to 41.8%    19.2% to 24.9%    11.5% to 25.0%
=======  ================  ================  ================  ================

The resized core meets both spares at typical and fast. At slow the code 0
charge is 75.4 fC to 89.4 fC, and one sample of the code 31 run (sample 1) does
not reach its eighth pulse within the 12 us of the bench. The average step from
code 0 to code 31 at typical is 1.24 fC to 1.76 fC over the samples.
The trim search on the extracted core at typical picks code 10 at 80.50 fC
through TIN, and the photodiode then reads 80.95 fC, 0.15 fC above the
q_trimmed row (trim bench, run trim_1).

The code 0 charge does not depend on the unit, and each femtofarad on INT adds
about 0.22 fC at every corner (scratch runs of the trimrange deck, mismatch
off, with the unit or the base changed in the extracted netlist). At slow the
nominal code 0 charge is about 81 fC, and a 5% spare over the samples needs it
near 69 fC, so about 55 fF must come off INT at code 0, of which the base can
give at most 12 fF. The untrimmed charge at slow misses its row for the same
reason.

The shared switches were left in the logic row. With the tie trunks cut at the
lower edge of the array (scratch extraction), the parts of the tie nodes below
the array couple 15.5 fF in all to nets other than INT and the tie nodes, and
the parts inside the array 34.3 fF. Moving the switches into the hole would
save those 15.5 fF less the gate and VDD wiring that they would then need,
about 3 fC at slow. Group 4 sits in the top and bottom rows, so its tie node
spans the array wherever its switches are placed.

Magic also gives the reset dummy, whose source and drain are both INT, a source
junction of 12.4 um^2 and 94.8 um. This is the whole diffusion of INT (11.4
um^2 on the other devices and 1.0 um^2 of the dummy's own), counted a second
time. A test cell showed that ext2spice does this to the first device whose
source and drain are one net, folded or not, so no drawing of the dummy avoids
it while LVS still matches. Set to the dummy's own area in a scratch run, it
accounts for 3.5 fC at code 0 at typical and 4.1 fC at slow.

The sizes were set for the extracted core. On the schematics of the
channel's configuration, which then carried none of this wiring, the code 0
charge was 36.5 fC to 45.4 fC and the high spare at fast -3.9% to 3.0%
(trimrange, 10 samples, run tr_schem). Note 1.37 gives the schematic the
drawn core's wiring.

The figures come from the following runs::

    signoff extract signoff/tally_core.toml tally_core
    signoff sim signoff/tally_core.toml core --corner typical,slow,fast -j 3 \
      --out build/range_core
    signoff sim build/range/tt_drawn.toml trimrange --corner typical,slow,fast \
      --samples 10 -j 6 --out build/range/tr_1
    signoff sim signoff/twilight_tally.toml trimrange --corner typical,slow,fast \
      -j 3 --out build/range/tr_schem
    signoff sim build/range/tt_drawn.toml trim --corner typical --out build/range/trim_1

The configuration build/range/tt_drawn.toml is a copy of the channel's with
`cells = ["tally_core", "tally_mux"]` and a `[[cell]]` entry that gives the
layout of tally_core.

The analysis above missed the detector's share. At slow and 0 C its starved
node's delay added about 12 fC to every count at 100 nA (note 1.3), and with
the detector redrawn and its inputs on low-threshold devices the code 0
charge at slow is 61.2 fC to 66.9 fC over the 10 samples. Both spares now
hold at every corner, 16.4% to 29.9% at the low end and 7.9% to 58.0% at the
high end over the three corners (trimrange, run chk_tr of this change). The
untrimmed charge at code 16 is 98.0 fC at slow, 0 C, still 2.0 fC above its
row (core, run chk_core). The clean-clone CI of commit ea74d7e gave the same
figures.

1.14 First frame after TEST
---------------------------

With TEST high from the start, 200 nA on the photodiode falling to 100 nA
before TEST drops, and 100 nA on TIN, the first frame on the photodiode read
two counts fewer than the tester's rate and the carried residue give
(channel, typical, 1.6 ns step limit, run ch_fine of this change). The PULSE
period rose from 795 ns to 952 ns at the TEST edge and took about ten periods
to recover. The dump device had its drain on VDD, so DIBL set the photodiode
node 6.9 mV below its level under the input device, whose drain is INT, and
the 20 pF of the photodiode took about 140 fC from INT to recharge. With the
dump's drain on VRST the step is 0.8 mV (scratch deck of the TEST edge, 60 us
at typical), and the carry error is 0, -1 and 0 at typical, slow and fast
(channel, run ch_fix of this change). The remaining -1 at slow is the
fraction of a count lost to the 0.8 mV step where the carried residue leaves
the expected count within a fraction of its floor.

1.15 Run time of the supply and start-up benches
------------------------------------------------

The supply bench averaged the counter over four PULSE periods that held one
rising CLK edge, so the CLK domain was charged as if CLK ran at 312 kHz. It
took 1,752 s at typical and did not finish within 30 minutes at slow (supply,
signoff sim with the cells of commit 96d75ef). The 478 counter cells make
32,822 equations, and the Sparse solver spent most of each step on them. The
bench now uses KLU and takes the counter as its leakage plus a charge per
PULSE and a charge per CLK period, both measured on the counter's own supply
with CLK running 50 ns periods ahead of the first PULSE.

The front end stays in the same deck, because alone it does not reach an
operating point. Gmin and source stepping fail, and the transient operating
point leaves the photodiode node 7 mV low, which shortened the PULSE period
from 807 ns to 688 ns (scratch deck of the front end alone, typical). An
``.if`` around either part cannot be used, because ngspice then evaluates the
kit's parameters in file order and the capacitor models meet undefined
parameters. Two PULSE periods in place of four read the front end 4% low
(scratch run), so the four periods are kept.

The supply figures at typical are given in the following table (supply,
signoff sim with the cells of commit 96d75ef, CPU time of the run).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - idd_afe_ua
     - 2.795
     - 2.847
   * - idd_counter_ua
     - 0.537
     - 0.472
   * - idd_ua
     - 3.332
     - 3.319
   * - Run time
     - 1,752 s (wall, loaded machine)
     - 587 s

The counter draws 6.9 nA of leakage, 346 fC per PULSE at 1.239 MHz and
1,125 fC per CLK period, so its CLK domain adds 37 nA.

In the start-up bench 80% of the steps in the 100 nA stretches sat at the
1.6 ns limit, and those stretches hold 420 us of the 435 us. The limit is now
3.2 ns. Both transients together still took 621 s at fast, so the dark start
is now a bench of its own (startup_dark), with rows of the project for its
settle time and longest reset. The figures are given in the following table
(startup, signoff sim with the cells of commit 96d75ef, both transients in one
deck, CPU time).

.. list-table::
   :header-rows: 1

   * - Corner
     - Limit
     - settle_us
     - longest_reset_ns
     - min_period_ns
     - Run time
   * - typical
     - 1.6 ns
     - 36.92
     - 6.063
     - 12.42
     - 733 s
   * - typical
     - 3.2 ns
     - 38.27
     - 6.067
     - 11.30
     - 532 s
   * - slow
     - 1.6 ns
     - 34.91
     - 6.460
     - 25.16
     - 618 s
   * - slow
     - 3.2 ns
     - 35.70
     - 6.551
     - 23.04
     - 393 s
   * - fast
     - 1.6 ns
     - 42.78
     - 6.173
     - 6.57
     - 925 s (wall, loaded machine)
   * - fast
     - 3.2 ns
     - 40.87
     - 6.266
     - 7.12
     - 621 s

The shortest overload period depends on the step limit. At 200 uA and
typical it is 13.30 ns at a 1.6 ns limit, 14.40 ns at 0.4 ns and 14.41 ns
with reltol=1e-4 at any limit from 1.6 ns to 20 ns (scratch 60 us deck with
one 200 uA step, typical). The start-up bench's min_period_ns is therefore no
measure of the re-fire rule, which the reset bench holds at a 0.1 ns limit
(row refire_period).

1.16 Offset sweeps at typical and slow
--------------------------------------

On the extracted core the DC sweeps of the offset bench give 16.4 pA at fast,
with the 20 pA known current reading 0.3% low, but at typical and slow they
settle on currents of 7 nA to 170 nA into INT that change sign along the sweep
(offset bench, signoff sim at the three corners, runs off2 and off3 of this
session). A first sweep with the known current as the starting point, and
gmin and abstol raised to 1e-15, gave the same readings, so the solver finds
a balanced state of the one-shot and detector loops rather than the idle
state. The offset and its known-current check are run at the fast corner
only, where the specification sets the offset. The known-current check
refuses such a reading, which is how this was found.

1.17 PULSE width on the extracted core
--------------------------------------

On the extracted core the reset bench, which now runs the whole core through
IN, gave widths of 6.18 ns to 8.03 ns at typical and 5.25 ns to 6.85 ns at
fast, with shortest re-fire periods of 23.5 ns and 20.1 ns (reset bench, drawn
core, signoff sim at the three corners). At slow, 0 C, 1.75 V the overload run
gave only three pulses in 300 ns. The extracted wiring adds about 10 fF to the
width node wr and 35 fF to the switch gate, which lengthen the discharge of wr
and the fixed gate delays.

The attempts were made on the extracted netlist in scratch overload runs at
fast (0 C, 1.85 V), typical (27 C, 1.8 V) and slow (70 C, 1.75 V), then in the
cell.

=======  ==========================================  ======================  ===========
Attempt  Change                                      Width, fast / typical   Period at
                                                     / slow (ns)             fast (ns)
=======  ==========================================  ======================  ===========
1        Width pull-down and hold-off units 1.1 um   2.66 / 3.31 / 4.31      8.5
2        0.9 um                                      3.04 / 3.82 / 5.01      10.2
3        0.7 um                                      3.61 / 4.59 / 6.08      12.8
4        0.8 um, two hold-off units in series        3.30 / 4.21 / 5.44      11.3
5        0.8 um, three hold-off units in series      3.30 / 4.21 / 5.44      12.7
=======  ==========================================  ======================  ===========

Attempt 5 is kept. Over the three corners and the hold points the reset bench
gives widths of 3.24 ns to 5.47 ns and a shortest period of 12.9 ns at fast,
14.7 ns at typical and 17.1 ns at slow (reset bench, signoff sim of this
change at the three corners, run reset_final). The detector fires first only
after about 220 ns at slow, 0 C, 1.75 V, because its starved node carries
48 fF of extracted wiring, so the overload run of the bench is now 500 ns.
INT is up to 0.53 mV from VRST 1 ns before the switch opens, against 0.28 mV
before. On the schematics, which carry none of the wiring, the same cell
gives 1.73 ns to 2.78 ns, so the one-shot is sized for the drawn core only.

1.18 Fingers of the drawn input device
--------------------------------------

The layout script folds every device into fingers of at most 2.4 um to fit
the logic rows, so the input device is drawn as 24 fingers of 1.67/0.5 um
where its schematic had 8 fingers of 5/0.5 um, and LVS matches the two because
it merges parallel devices. The narrow fingers fall into another model bin
with a higher threshold. The photodiode dump, still drawn as 8 fingers of
5 um, then held the photodiode about 7 mV away from its bias under the input
device, and the first frame after TEST lost two counts on the extracted core
(channel, typical, run ch_typ_final of this session), as in note 1.14. The
schematics of the input device and the dump now give the drawn fingers. With
them the photodiode bias at 200 nA and slow is 44.9 mV against the 50 mV row
(levels, run lev_nf24), 5.6 mV below the 50.4 mV of the wide fingers. The
layout script now keeps the schematic's fingers for the input device, whose
row grows to hold 5 um fingers, and the input device and the dump are back at
8 fingers of 5 um. The bias at 200 nA and slow is 50.44 mV (levels, run lev of
this change), and the core is 110.3 x 67.9 um.

1.19 Settling of the input node in the charge runs
--------------------------------------------------

After the detector change of note 1.3 the tester picked code 12 at typical,
where TIN read 80.50 fC and the photodiode 80.95 fC, above the q_trimmed row
(trim, run tester_run of this change). Longer runs of the same decks showed
that neither figure was settled. The operating point held INT at VRST, so the
input node started a few mV away from its average bias under the ramping INT,
and it settled with 20 pF (10 pF on TIN) over the input device's gm, about
7 us. The third to sixth periods read 0.5 fC to 0.8 fC long, and both paths
settled to 80.11 fC to 80.13 fC after 30 us (scratch 40 us runs at code 12,
typical). With INT held at mid-swing, 0.64 V, for the operating point the
first periods read within 0.1 fC of the settled value on both paths (scratch
20 us runs). Every bench that measures a charge per count or a frame now
starts that way. The tester then picks code 12 at 80.13 fC through TIN, and
the photodiode reads 80.18 fC (trim, run tester_run of this change).

1.20 No nonlinearity figure at slow
-----------------------------------

The linearity run at 500 nA is as long as 8.5 periods of 1.4 times the nominal
charge per count. At slow the detector's delay adds a fixed time to every
period, so at 500 nA fewer than the seven edges that the measurement needs
came in, the run failed, and neither nonlinearity row had a figure at slow
(CI run of commit 8c34cb2). Each run now allows 100 ns a period on top of the
charge, and at slow the 500 nA point read 161.3 fC (linearity, run lin_slow
of this session).

1.21 Steps of the trim array (open)
-----------------------------------

The groups of the trim array do not step in binary ratios on the extracted
core. A group that is off holds its tie node on INT, and turning it on adds
its units and takes that node off INT. At typical the groups add 1.05, 2.66,
7.46, 12.92 and 25.67 fC, against 1.41, 2.82, 5.65, 11.3 and 22.6 fC for the
average step of 1.41 fC (trimrange deck at codes 0, 1, 2, 4, 8, 16 and 31,
typical, without mismatch, run codes of this change). From code 11 to code 12
the charge rises by 3.36 fC, and from 15 to 16 by about 3.4 fC, so a target
that falls in such a gap is missed by up to 1.7 fC after trim, against the
0.8 fC of the q_trimmed row. At the typical corner without mismatch 80 fC
falls at code 12, 0.13 fC from it, so the row is met, but the trim search
over mismatch samples will miss it for some of them. A fix needs units or a
dummy tie node in each group sized to its tie node's load, which moves the
array. It is listed as open in the design review.

The model's trim over ten fixed-seed mismatch samples at typical shows it.
The model's code is nearest 80 fC within -2.59% to 2.12%, and four samples
miss 1%. The tester picks the same code as the model on nine samples, and the
transistors at the tester's code read 78.00 fC to 80.44 fC through the
photodiode, four of them below 79.2 fC (make model on commit e88f803). The
largest steps of the extracted array are from code 7 to 8 (+5.1% in
capacitance) and from code 11 to 12 (+4.7%), which the model's capacitance
at every code shows (note 1.22).

At fast the smallest group takes more off INT with its tie node than its unit
adds. Code 18 read 79.79 fC and code 19 79.63 fC at fast, 0 C, 1.75 V, and the
tester, which refused any fall of the charge with the code, gave no figure
there, so q_held and the linearity run at fast had none either (clean-clone CI
of commit e713b1c, 1,087 s, SIGNOFF FAIL). The tester now refuses only a fall
larger than the average step of the array, and picks the measured code nearest
the target, code 18 at 79.90 fC through the photodiode (trim, run trim_fast2
of this change).

1.22 Capacitance and trip of the model
--------------------------------------

The first model took the capacitance of each code as the sum of its groups,
each measured alone, and the fire level as INT where trig fell on each ramp.
It read 1.2% below the transistors at typical (model bench, signoff sim at
typical, first run of this change). Two causes were found on the extracted
core with a 500 nA ramp at code 12 (scratch runs in a copy of the typical run
folder):

* The groups do not add up. Code 12 holds 333.5 fF against 338.9 fF for codes
  4 and 8 less code 0, and code 20 holds 393.9 fF against 395.9 fF. Group 0
  takes up to 1.5 fF off at codes 15, 23 and 31 at typical.
* The capacitance on INT rises near the trip, from 336 fF between 0.62 V and
  0.58 V to 358 fF between 0.555 V and 0.54 V and 382 fF to 437 fF in the last
  10 mV, because the detector's input units switch there.

With the capacitance of each code measured alone but the fire level still
read as a voltage, the model read 1.3% high, because that charge near the
trip was missed (second run). The model now takes the capacitance of all 32
codes from the ramp between 0.72 V and 0.58 V, and the fire level as the
charge that each detector ramp took from 0.58 V to the fall of trig, on the
capacitance at code 16. It agrees with the transistors within -0.22% at
typical, 0.03% at slow and -0.10% at fast (model bench, signoff sim at the
three corners, third run of this change), and within -0.24%, 0.02% and
-0.13% in make model on commit e88f803.

1.23 Leakage of INT at DC
-------------------------

The model first took its leakage from the offset bench's deck. Its zero-input
run does not converge at typical or slow (gmin and source stepping fail) and
prints currents of tens of nA with no error, so the model at slow read 27%
low (model bench at slow, first run). The offset row is judged at fast only,
where that run converges, so no row had used those figures. The model's
leakage run now holds INT at five points across its swing with 1 nA on the
photodiode, takes the 1 nA off, and refuses a run whose five currents differ
by more than 1% of the probe. With gmin and abstol at 1e-14 it converges at
every corner and gives 0.41 pA at typical, 0.23 pA at slow and 16.47 pA at
fast, against 16.25 pA from the offset bench at fast (scratch runs in the
model bench's folders).

1.24 Sign of the photodiode shunt in the model
----------------------------------------------

The model's curve first took the bench photodiode's 10 Gohm shunt off the
current into the input, so at 1 nA it read 78.5 fC against 72.3 fC on the
transistors (model bench at typical, second run of this change). The shunt draws from the
photodiode node as the photocurrent does, so the input device carries both
and the shunt shortens the period. It is now added, and at 1 nA the model
reads 74.98 fC (make model on commit e88f803). At 100 nA the shunt is
30 pA and moves the charge by 0.03%.

1.25 Wrap of the Gray count in the logic bench
----------------------------------------------

The logic bench checks that the 22-bit Gray count wraps during its overload
frames. With the model's hold-off taken from the extracted core (18.4 ns at
typical) in place of the first estimate of 13.5 ns, the overload frames held
too few PULSE edges to pass 2^22 and the bench failed its own coverage check
(logic bench, make logic-build of this change). The bench now holds its last
overload current for up to 16 more frames until the count has wrapped.

1.26 Mismatch draws of the block runs
-------------------------------------

The model bench's block runs each place the core alone, while the channel
runs place the multiplexer ahead of it. ngspice draws a mismatch sample's
values in the order of the devices, so the core of the block runs drew the
values that the multiplexer drew in the channel runs, and over ten mismatch
samples the model disagreed with the transistors by -2.80% to 5.57% (make
model on the first version of this change). Every block run now places the
multiplexer ahead of the core, off the signal path, and the disagreement is
-0.41% to -0.09% (make model on commit e88f803).

1.27 Run time of CI on a slower machine
---------------------------------------

With the same benches, the clean-clone CI took 1,413 s on commit f966b2f in
an earlier session, then 1,641 s on commit 54fdd35 and 1,822 s on commit
1bd855c in this one, over the 30 minutes. The longest run of each bench was
7% to 27% longer than in the first of these, on the same circuits. The same
deck of the model's capacitance runs took 35 s with one other run beside it
and 45 s with four others (scratch runs), so runs in parallel slow each other
down on this machine.

The planted faults run after the specification, each with its corners two at
a time, so their time is about two runs of the reset bench (the short
hold-off) or of the model bench (the half-size units). Three runs were made
shorter, with the figures they moved (scratch runs at typical):

* The reset bench's 100 nA runs take a 1 ns step limit in place of 0.1 ns,
  and the edges take the steps that the truncation error asks for. The PULSE
  widths moved by 0.01 ns at most, and the bench took 100 s against 222 s.
  The overload runs keep 0.1 ns: with 0.25 or 0.5 ns they took 94 s and 95 s
  against 100 s, because their edges set the steps.
* The model's capacitance runs set the trim sources with alter, which keeps
  the loaded circuit, where alterparam needs a reset that expands the
  netlist again. The 32 codes took 35 s against 51 s, and every capacitance
  was the same to 1e-8.
* The model's ramps take 0.5 mV a step up to 20 ns, where the limit was
  2 ns. At 2 nA the run took 3 s against 25 s, and the time to the trip
  moved by less than 0.005%. The overshoot at 20 nA moved from 2.401 to
  2.384 mV, and the model's charge per count by 0.01% at most.

The clean-clone CI of commit f46e3a2 took 1,394 s: the specification 970 s
and the faults 371 s, against 1,256 s and 509 s in the run of 1bd855c. The
model rows moved by 0.01 points at most (model_agreement -0.25%, 0.01% and
-0.15% at typical, slow and fast).

1.28 Solver shunt on INT
------------------------

The charge per count of the drawn core read 76.2 fC at 2 nA and 78.5 fC at
20 nA against 80.1 fC at 100 nA, with an ideal current into IN and no
photodiode (scratch runs at typical, code 13). The slope of INT gave 364.7 fF
at 2 nA and 374.5 fF at 20 nA, which is a constant 55 pA to 60 pA drawn from
INT. ngspice puts its gmin (1e-12 S) across every junction, and INT now
carries about a hundred device terminals, most of them the 62 plate
switches. With gmin at 1e-15 the same runs read 78.36 fC and 78.66 fC.
Every transient of the core now sets gmin to 1e-15. The offset bench already
ran at 1e-18. The low end of the charge-per-count curve in the earlier
datasheet (about 72 fC at 1 nA) carried the same error, on fewer terminals.

1.29 Trip of the detector bench
-------------------------------

The detector bench first gave each ramp a detector of its own and a
one-shot working into a separate node, so after the trip the one-shot fired
again every hold-off for the rest of the run, and a run took 346 s at
typical. Under mismatch the three ramps also saw three different samples,
so their overshoots could not be subtracted. One detector now works with a
one-shot that resets its own ramp, the three ramps run one after another,
and the run takes 5 s. In that loop trig rises again as soon as INT is
lifted, often before it has fallen through half the supply, so the trip is
read where the one-shot's latch sets. The one-shot also kicks INT by a few
mV within the time step of the trip, so INT is read on its ramp, 1 mV and
5 mV below its start, and carried on to the trip.

1.30 Detector on the standard devices (lag, open)
-------------------------------------------------

The detector of note 1.3 ran its input units and replica on a low-threshold
device that the specification does not allow. On nfet_01v8 the same circuit
lagged 96 ns on the 200 nA ramp at slow. Three attempts of another kind than
those of note 1.3 were made, each with a gain stage ahead of the starved
node and its tail biased in strong inversion from VDD through a triode NMOS
stack, so its current moves by about 15% over the corners instead of
eightfold. The lag is the detector bench's overshoot at 200 nA beyond that
at 2 nA, as time on the 200 nA ramp, on the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Lag at typical, slow and fast, and trip spread
     - Run
   * - 6
     - PMOS pair 2/0.3 um with minimum diode loads, a current comparator of
       minimum mirrors and a starved node balanced by repeated units,
       4.6 uA at typical
     - 3.4, 4.9 and 2.4 ns; 15.0 ns at typical with 10 fF on every internal
       node; trip spread of 35 mV to 38 mV (one sigma) over ten samples
     - detector bench and scratch mismatch decks
   * - 6a
     - Attempt 6 on the extracted core
     - about 14 ns at typical, read from INT at 2, 20 and 200 nA; ten
       samples at typical gave 49 fC to 111 fC per count and two that fired
       continuously
     - scratch runs of the linearity decks; trimrange bench, ten samples
   * - 7
     - Attempt 6 with every load and mirror 0.84/1 um
     - about 18 ns at typical, 13.7 mV spread
     - scratch decks
   * - 8
     - One mirror: PMOS pair 8/0.5 um in weak inversion, an NMOS mirror load
       of 0.42/3 um in strong inversion, one gain stage and two inverters,
       3.8 uA at typical
     - 11.7, 14.7 and 10.7 ns on the schematic; 12.1 to 16.4 ns with the
       bench of this change; 4.0 mV spread
     - detector bench, scratch mismatch deck

   * - 9
     - Attempt 8 with PMOS cascodes of 0.42/0.5 um, gates on VSS, between
       the pair and the mirror, a clamp on a fed from the tail, the gain
       stage's NMOS at 0.15 um and a trickle into the mirror's diode,
       4.4 uA at typical
     - 3.1, 4.4 and 3.5 ns at a 2 ns step limit, 4.0, 6.4 and 5.5 ns at
       0.05 ns; trip spread of 5.8 mV to 8.3 mV (static sweeps); on the
       extracted core nonlinearity 1.63% at typical and 2.05% at slow, q_rise
       4.29% and 4.85%
     - detector and linearity benches, scratch decks (helper worktree)
   * - 9a
     - Attempt 9 with the clamp, its matched diode and the gain NMOS at
       0.84/0.3 um, the wide diode at 2.0/0.3 um, mirror 0.84/6 um, trickle
       1.5/3 um and ten tail units, 5.3 uA
     - 6.10, 5.43 and 6.34 ns; trip spread 5.7 mV over ten samples at
       typical; clamp margin 136 mV with a spread of 21 mV at every corner,
       worst 70 mV, none of 200 samples holding trig; on the extracted core
       nonlinearity 1.59%, 1.85% and 1.49% and q_rise 3.96%, 4.18% and 4.84%
       at typical, slow and fast; supply 7.57 uA at typical
     - detector, linearity, supply, startup and trimrange benches (helper
       branch at 92ccd0a), clamp deck of 200 fixed-seed samples per corner

Attempt 9 was not taken into the core. Its clamp and gain stage are
minimum devices whose margin to the gain stage's trip spreads by about
85 mV (one sigma), so roughly one part in a hundred would hold trig
asserted. Attempt 9a doubles the width and the length of those devices and
is the detector in the core. Its clamp margin was read from a DC sweep of
the input at each of 200 fixed-seed mismatch samples per corner, as the
clamp's level on a with the input high against the level of a at which the
gain stage trips. The lowest margin is 6.5 sigma from the mean. Both
attempts showed that the detector bench's 2 ns step limit read the lag about
2 ns short at 200 nA, and that its 2 nA ramp ended near 524 mV, so samples
that tripped lower stopped the bench. The bench now steps at most 0.05 ns on
the 200 nA ramp and runs every ramp from 560 mV to about 450 mV. Attempt 8
then reads 14.2, 16.5 and 12.8 ns at typical, slow and fast.

Attempt 9a still misses the 5 ns lag. At 200 nA and typical, a reaches the
gain stage's trip about when INT crosses the static trip, and y then takes
about 4 ns to fall to the first inverter's threshold. The gain NMOS's gate
on a is the area that the clamp's matching needs, so the lag and the margin
trade directly. Six retunes were run on the detector bench (scratch runs,
helper branch):

.. list-table::
   :header-rows: 1

   * - Retune of 9a
     - Lag at typical, slow and fast
     - Clamp margin at typical
   * - Gain NMOS 0.42/0.3 um
     - 5.57, 5.57 and 3.70 ns
     - spread 30.8 mV, 4.6 sigma
   * - Gain NMOS, clamp and diode 0.42/0.3 um
     - 5.23, 5.49 and 3.80 ns
     - spread 40.4 mV, 3.6 sigma, worst 16 mV
   * - A fourth source unit in the gain stage
     - 6.03, 6.19 and 6.16 ns
     - not run
   * - First inverter's threshold raised
     - 6.15, 5.61 and 6.25 ns
     - not run
   * - Twelve tail units
     - 5.55, 5.21 and 5.69 ns
     - not run
   * - Gain NMOS 0.42/0.15 um
     - 5.22, 7.47 and 2.78 ns
     - not run

On the extracted core the 200 nA ramp fires 6.5 mV below the 2 nA ramp at
typical (model bench block runs), about 13 ns of the ramp, twice the
schematic bench's lag. That is 2.6 fC, or 3.2% of the charge per count. The
reset's dead time adds 1.2 fC at 200 nA and the charge held on the drain
gives back 1.5 fC, and the bench photodiode's shunt adds 1.1% to the rise
from 2 nA to 200 nA, so q_rise stays open at 4% to 5% while the
nonlinearity, whose fit takes out most of a steady rise, is met.

The faster detector is noisier. Its trip noise, referred to INT, is 158 uV
to 219 uV per trip, and the noise stretch row reads 0.61 to 0.80 of the
signal's shot noise against 0.50 to 0.55 with attempt 8 (noise bench,
clean-clone CI of 007cd19). The stretch row stays listed.

Attempt 6 met the lag on the schematic but its minimum mirrors, each in weak
inversion, add current errors of tens of percent, and some parts never
released trig. Across the single-finger variants the product of the squared
spread and the lag stayed near 190 mV^2 ns at a fixed current, so attempt 8
keeps the spread that the trim range needs and gives up the lag. Its output
node carries the pair's drain, and a pair of two fingers cut the lag from
7.1 ns to 5.6 ns but raised the spread to 6 mV to 8 mV. Attempts 9 and 9a
put a cascode and a clamp on that node instead. The figures of attempt 9a on
the extracted core are in the README.

1.31 Drain switch
-----------------

A minimum NMOS between the input device's drain and INT holds the
photocurrent on the drain while INT is reset. It opens from trig or the set
latch and closes once the dummy's drive has risen, and it is open for 2.1 ns
to 3.4 ns each count. The drain holds 16 fF to 20 fF and falls 26 mV at
200 nA, so the input device stays saturated. Its own charge adds 0.26 fC to
0.46 fC to every count and varies by less than 0.1% of 80 fC over the hold
points. The first version opened from trig alone. At the start-up bench's
4 ns step limit the latch then fired once without trig having fallen, the
drain was partly reset and the next period ran 10 ns long, so the latch's
qb now opens it too. On the schematic core with the earlier detector the
rise of the charge per count from 2 nA to 200 nA fell from 3.7% to 3.1% at
typical and from 6.3% to 5.2% at slow (linearity bench, schematic, runs
lin_before and lin_link2). In overload the drain stays open and the
photodiode node falls to -0.41 V at 20 uA, against -0.06 V before, and
settling after overload at fast grew from 32.6 us to 38.0 us.

1.32 Binary trim array
----------------------

The array was redrawn so that every unit has its own two plate switches
and nothing is shared between units (review U3). Off switches facing VSS
leak 2 pA to 4 pA each at fast and 70 C whatever their length, because the
threshold of this device falls as the channel grows, so an on unit's plate
goes to VRST and an off unit's to INT, and both switches sit at more than
0.5 V of negative gate drive. A unit's plate couples to its neighbours, so
units alternate with dummies whose plates are both on INT, and the band
lines cross every row. The attempts below were made on the extracted core
(trimstep bench, largest step in percent of the capacitance, and the
capacitance at codes 0 and 31 at typical).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Largest step at typical, slow and fast
   * - a1
     - Own switches per unit to VRST and INT, unit 1.4 um, base 8.0 x 6.5 um
     - 1.90%, 2.13% and 1.70%
   * - a2
     - Unit 1.45 um, INT trunk in the centre
     - 2.00%, 2.20% and 1.82%
   * - a5
     - Units alternating with dummies tied to INT, centre spine to the top
       ring
     - 1.56%, 1.77% and 1.39%
   * - a6
     - Band lines across every row (53 fF more on INT)
     - 1.24%, 1.53% and 1.03%
   * - a7
     - Base 3.0 um
     - 1.46%, 1.83% and 1.16%
   * - a8
     - With the detector of attempt 6: unit 1.3 um, base 8.35 x 4.65 um
     - 1.14%, 1.36% and 0.98%, trim spare at least 7% at every corner
   * - a9
     - With the detector of attempt 8: unit 1.3 um, base 8.35 x 4.0 um
     - ten samples at fast left 3.4% of high spare
   * - a10
     - Unit 1.38 um, base 8.35 x 3.9 um
     - 1.24%, 1.53% and 1.04%
   * - a11
     - Unit 1.34 um, base 8.35 x 3.75 um
     - at most 1.48% over ten samples at each corner, but ten samples at
       fast left 2.9% of high spare (scratch runs of the trimstep and
       trimrange benches)
   * - a12
     - With the detector of attempt 9a: unit 1.34 um, base 8.35 x 3.75 um
     - 1.46% to 1.49% over ten samples at slow, but ten samples at fast
       left 1.9% and 3.3% of high spare in two of them (scratch runs of
       the trimstep and trimrange benches on 92ccd0a)

The MIM's edge term is 0.03, 0.19 and 0.35 fF/um at cap low, typical and
high, so a 1.38 um unit spreads about 27% either way over the corners while
the 250 fF of devices and wiring on INT spread by 3%. The step at slow is
therefore about 1.25 times the step at typical. The closure at both MIM
corners with room for the trip spread of ten samples needs the range that
a10 gives (a11 and a12 are 3% narrower and miss it), so the largest step at
slow stays just above 1.5%, listed as open. With 1.38 um units and the
detector of attempt 9a, the least spare over ten samples on the extracted
core was 5.8% below at slow and 6.6% above at fast, but the schematic with
its wire loads missed at fast, so the units are 1.40 um since note 1.37. The trip spread of ten samples moves the spare
of one sample by several percent from one drawing of the core to the next,
so the range keeps that margin. A base of a MOS capacitor to VDD would
spread less than the MIM, but it couples the supply to INT and was not
tried. Half the step at slow, 0.78%, is still inside the 1% that nearest-code
trim must reach.

The step rows run ten samples at every corner since the detector of attempt
9a. Each ramp of the trimstep bench now stops at 1.1 times the time that the
ramp before took to the lower level, before the trip and the reset, and a
sample takes about 13 s instead of 29 s with the same figures to the last
digit printed (scratch runs at slow). An ngspice breakpoint that paused each
ramp was tried first. It was faster still, but the next analysis started
from the paused state and read another capacitance. In the first clean-clone
CI with this detector (commit 007cd19) one sample at slow then found no
operating point at code 17 with gmin at 1e-15, and its transient start held
INT at VRST. The bench now keeps the default gmin, which draws about 60 pA
from INT, 0.01% of its 500 nA ramp, and all 30 samples find their operating
point at every code.

1.33 Model after the new detector and the drain switch
------------------------------------------------------

In the clean-clone CI of commit 46e92ca the model read 7.2%, 11.0% and 6.6%
above the transistors at typical, slow and fast, against 2%. The model
restarted INT at one level, drawn back from INT read 5 ns and 15 ns after
PULSE fell and averaged over its four ramp runs. With the drain switch that
level depends on the current. At 200 nA and 1 uA trig rose again after PULSE
fell, so the reads caught the drain's charge coming in, and the averaged
charge at the restart was 0.8 fC where the 2 nA ramp gave 5.6 fC. The same
run took the model's capacitance from the base and five group weights, with
default weights of the earlier array, and the logic bench then failed one
check, so that change was taken back. The attempts below were made with the
model bench at each corner on the extracted core (model error against the
transistors at 100 nA, and the model's own trim error).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Error at typical, slow and fast
     - Trim error at typical, slow and fast
   * - m1
     - Restart charge per ramp rate, read after trig has risen again and
       PULSE has fallen
     - -1.18%, -2.20% and -0.74%
     - 0.19%, 0.56% and 0.35%
   * - m2
     - Overshoot a power of the ramp rate between the measured rates, restart
       charge linear in the rate
     - -1.62%, -2.63% and -1.20%
     - -0.27%, 0.09% and -0.17%
   * - m3
     - INT timed through 0.71 V and 0.69 V on its new ramp and that line
       drawn back to PULSE falling
     - -0.24%, -0.86% and 0.02%
     - -0.05%, 0.18% and 0.26%
   * - m4
     - Levels 0.67 V and 0.65 V
     - -0.27%, -0.91% and 0.02%
     - -0.07%, 0.17% and 0.23%

After m2 the model's equations, fed the overshoot and restart of a 100 nA
ramp run, gave 83.6 fC at code 16, and a run of three periods at 100 nA gave
84.78 fC (scratch runs at typical). INT ramped as if it held 479 fF for about
50 ns after the restart, where the capacitance run gives 395 fF, because the
input device's source settles after the drain switch closes. Reads at fixed
delays fell inside that, and timing INT through two levels below it lets the
line carry the charge. At slow and 1 uA trig rose 7 ns after PULSE fell, the
drain held 15 fC and the step when the switch closed was 61 mV, through
both levels of m3, so m4 took lower ones. With the array binary the
capacitance is again taken from the base and the group weights (codes 0, 1,
2, 4, 8 and 16), whose sum gives code 31 within 0.2 fF of its own run. The
weights' defaults were first written as an unpacked array with its
plusargs read in a loop, and the Verilator build of the model then gave
69.89 fC at 100 nA at every code, the base alone, though plusargs still
set the weights. The logic bench's failure in the run of commit 46e92ca
fits this, but that run was not repeated. The weights are now five scalars like the other parameters, and
the logic bench's overload ladder has three steps below full scale, so one
lands within 8,192 counts of it for any charge per count from 72 fC to
102 fC.

1.34 Trim of ten mismatch samples
---------------------------------

With the binary array of 1.40 um units and the detector of attempt 9a, every
one of ten fixed-seed mismatch samples at typical trims to within 1% of
80 fC on transistors, from 79.62 fC to 80.42 fC. The following table gives
each sample's codes and charges from make model on commit 760e08e with the
model's defaults of that commit. The charge on transistors is the channel's
through the photodiode at 100 nA at the tester's code. The model picked the
tester's code in seven samples and the next code in three.

.. list-table::
   :header-rows: 1

   * - Sample
     - Tester's code
     - Model's code
     - Charge on transistors at the tester's code
     - Model at the tester's code
     - Model at its own code, against 80 fC
   * - 1
     - 11
     - 11
     - 80.29 fC
     - 79.98 fC
     - -0.02%
   * - 2
     - 13
     - 13
     - 80.07 fC
     - 79.78 fC
     - -0.27%
   * - 3
     - 11
     - 12
     - 79.82 fC
     - 79.49 fC
     - +0.58%
   * - 4
     - 12
     - 13
     - 79.71 fC
     - 79.41 fC
     - +0.43%
   * - 5
     - 10
     - 10
     - 80.40 fC
     - 80.07 fC
     - +0.09%
   * - 6
     - 10
     - 10
     - 80.06 fC
     - 79.66 fC
     - -0.43%
   * - 7
     - 11
     - 12
     - 79.75 fC
     - 79.35 fC
     - +0.36%
   * - 8
     - 12
     - 12
     - 80.28 fC
     - 79.92 fC
     - -0.11%
   * - 9
     - 13
     - 13
     - 80.42 fC
     - 80.27 fC
     - +0.34%
   * - 10
     - 15
     - 15
     - 79.62 fC
     - 79.56 fC
     - -0.55%

1.35 Charge of a light step in the next frame (pulsed light, baseline)
-----------------------------------------------------------------------

The input device holds the photodiode node at VBDI less its own V_GS, and
in weak inversion that V_GS grows by about n U_T ln(100) when the light
steps a hundredfold, so the photodiode capacitance must be discharged by
the photocurrent before the input device carries it. That charge comes back
when the light falls again, in the next frame. The pulsed bench runs the
extracted core at the tester's code with 2 nA of ambient light, one k = 3
frame of LED light and ambient light again, and counts the PULSE edges of
the LED frame and of the frame after it against their photocharge over
80 fC. The following table gives the baseline at typical, without the
buffered-input mode (pulsed bench, scratch runs on the commit that adds it).

.. list-table::
   :header-rows: 1

   * - Light
     - Photodiode
     - LED frame, counts and error
     - Frame after, counts and error
   * - 2 nA to 200 nA
     - 5 pF
     - 593, -17.4 counts (-2.84%)
     - 15, +8.9 counts
   * - 2 nA to 200 nA
     - 20 pF
     - 568, -42.4 counts (-6.94%)
     - 37, +30.9 counts
   * - 2 nA to 200 nA
     - 70 pF
     - 484, -126.4 counts (-20.70%)
     - 88, +81.9 counts
   * - 20 nA to 200 nA
     - 20 pF
     - 584, -26.4 counts (-4.32%)
     - 80, +19.0 counts

The photocharge of each frame against 80 fC includes the rise of the charge
per count with the current: at 200 nA the channel counts 81.47 fC at
typical (linearity bench), so even a node held perfectly still would read
the LED frame about 1.8% low. Each run took 551 s to 616 s with four runs
on eight cores, so the bench must get shorter before a row can run it at
every corner in CI.

1.36 Buffered input amplifier
-----------------------------

The buffered-input mode needs an amplifier that holds the photodiode node
against VBDI by driving the input device's gate. The pole of the photodiode
node, I / (U_T C_PD), moves by about 1,400 times over 2 nA to 200 nA and
5 pF to 70 pF, so no fixed gain-bandwidth stays below it everywhere. A loop
of two poles with a DC loop gain A keeps at least 45 degrees whatever the
poles, as long as A is below about 7, so the amplifier has a low, flat gain
and one high-impedance node, its output.

A single stage with diode or long-channel loads gave a gain near 1 over the
130 mV that the gate must swing, or needed more than 1 uA. The block is
therefore a differential-difference amplifier: two PMOS pairs share one
NMOS mirror, the first compares IN with a reference and the second holds
GATE against VBDI, so the gain is the ratio of the two tail currents, about
9. The reference is one 5/0.5 um finger of the input device at the current
density of about 180 nA, so GATE stays near VBDI where the loop is fastest.
The bias comes from a triode stack off VDD with its gates on BUF, and BUF
low ties GATE to VBDI and turns the amplifier off. The first cut was made on
a helper branch at 1f6d8cc. The following table gives its figures on the
block benches, with the input device, a photodiode source and its
capacitance, and INT held at 0.64 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Least phase margin, 2 nA to 200 nA, 5 pF to 70 pF
     - 94.7 deg
     - 89.3 deg
     - 93.8 deg
   * - Least DC loop gain
     - 5.70
     - 6.02
     - 5.67
   * - IN moved by a step of 2 nA to 200 nA at 20 pF, BUF high and low
     - 16.7 and 136.9 mV
     - 16.6 and 125.6 mV
     - 16.9 and 154.8 mV
   * - Settling to 1 mV after the step down, BUF high
     - 28.8 us
     - 32.6 us
     - 26.2 us
   * - Amplifier supply current, BUF high and low
     - 0.63 uA and 16 pA
     - 0.38 uA and 15 pA
     - 0.95 uA and 28 pA

A longer feedback tail (XMt2 at 2.5 um) raised the loop gain to about 14 and
halved the move, but left 56.7 degrees at slow, 200 nA and 5 pF before any
wiring is drawn, so the wider margin was kept. Twenty mismatch samples at
typical gave 91.9 to 95.5 degrees and a move of 14.3 to 18.3 mV, and IN
spreads by 11 mV (one sigma) at 2 nA. At power-up in the dark IN settles
41 mV to 66 mV above the reference while GATE sits near 40 mV, and the loop
recovers once light discharges the node. A PMOS of w=6 um in two fingers
fell into a model bin for which ngspice reported a negative saturation
velocity, and signoff's runs, which switch off the model checks, gave
figures for it with no message, so the block repeats instances instead. The
input device (w=40 um in eight fingers) shows no model warning in a plain
ngspice run at tt.

The amplifier is judged alone (rows buf_phase_margin, buf_loop_gain and
buf_supply, planted fault buf_feedback_swapped). It is not yet connected in
the channel: the input device's gate is on the core's VBDI port, and the
drawn core needs a gate port of its own first.

1.37 Trim range on the schematic
--------------------------------

The specification judges the trim range on the schematic, with junction areas
and estimated wire loads, but the trimrange bench ran only on the extracted
core, and the sizes of note 1.32 were set there. The schematic carried none of
the wiring that the drawn core adds, about 155 fF on INT, 1.1 fF on each unit
plate and up to 43 fF on each of the one-shot's nets. Without it, code 0 gave
34.4 fC and code 31 60.1 fC at typical (scratch run of the schematic deck
below, nominal), so no code could reach 80 fC.

The schematic now carries that wiring in tally_core_est, which make wires
generates from the extracted core (tally/wires.py). It copies the core's
instances and adds the wiring of every inner net. INT keeps its wiring to
VRST and to the plates, each plate takes the mean of its group, and every
other net takes all of its wiring to VSS. The extractor gives the reset dummy,
whose source and drain are both INT, all of INT's diffusion a second time
(note 1.13). That is a junction that no real part has, so it is left out. The
drawn schematic, the layout script and LVS never read the view, and the
rebuilt check holds the committed file to one built from the current layout.
The following table compares the estimate with the extracted core at typical,
nominal, with 1.38 um units (scratch runs, three periods at a 4 ns step).

.. list-table::
   :header-rows: 1

   * - View
     - Code 0
     - Code 31
   * - Schematic without wiring
     - 34.43 fC
     - 60.05 fC
   * - Wiring of INT, the plates, trig and the drain
     - 66.27 fC
     - 94.09 fC
   * - With the one-shot's nets
     - 66.81 fC
     - 94.76 fC
   * - With every inner net (tally_core_est)
     - 67.63 fC
     - 95.72 fC
   * - Extracted, the dummy's source at its own 0.35 um^2 and 2.56 um
     - 67.48 fC
     - 95.61 fC
   * - Extracted
     - 69.60 fC
     - 97.74 fC

The view with every inner net is within 0.2% of the extracted core without
the dummy's second junction, which is worth 2.1 fC. The trimrange_schematic
bench runs the same deck as the trimrange bench (benches/trimrange.inc) on
tally_core_est, with chgtol at 0.1 aF, because the default of 10 fC is about
ten trim steps of charge. In scratch runs at typical the default gave the
same charges within 0.1%, with and without the wiring. Both decks now take
three periods after one start-up pulse at a 4 ns step. On the schematic at
typical this agrees with five periods after two pulses within 0.05%, and
with a 0.5 ns step within 0.01%. The extracted deck's run fell from about
33 s to 18 s.

With the units of 1.38 um the schematic kept only 4.39% of range above
code 31 at fast, where code 31 is lowest, while the extracted core kept 5.58%
below code 0 at slow, where its second junction raises code 0. Both views
must close, so the range had to widen by about the dummy's junction. The
attempts below were run over ten samples at slow and fast on both views
(scratch runs of the trimrange and trimrange_schematic benches, each on the
core as changed). Each change of the layout reorders the extracted netlist,
so its mismatch samples are drawn anew, and the extracted figures move by
more than the change. The schematic's samples keep their draws.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Schematic, least spare below at slow and above at fast
     - Extracted, least spare below at slow and above at fast
   * - w0
     - Unit 1.38 um, base 8.35 x 3.75 um (note 1.32)
     - 8.12% and 4.39%
     - 5.58% and 5.73%
   * - w1
     - Unit 1.41 um
     - 7.73% and 6.13%
     - 5.37% and 9.57%
   * - w2
     - Unit 1.41 um, base 8.35 x 3.65 um
     - 8.31% and 5.71%
     - 5.33% and 8.22%
   * - w3
     - Unit 1.40 um, base 8.35 x 3.70 um
     - 8.18% and 5.31%
     - 6.62% and 6.84%

Attempt w3 is kept. It raises the largest trim step at slow from 1.53% to
1.57% to 1.58% to 1.61% (listed as open, note 1.32), and the tester now picks
code 11. The signoff run of make test on a clean clone of 760e08e gave the
same trim range figures as the scratch runs, and at typical 11.8% to 18.1%
below and 17.1% to 26.0% above on the schematic, and 10.6% to 16.1% and 19.0%
to 26.7% on the extracted core. The trimrange_schematic bench took 34 s at
most a run and 711 s for its thirty runs.

1.38 Nonlinearity at slow, 70 C and 1.75 V
------------------------------------------

The linearity bench ran at the three corners of the lock only. At the
crossing of the slow process with 70 C and 1.75 V it read 2.22% against the
2% of the specification (scratch run of signoff sim on 25f5c3e, tester code
6). The charge per count rose 6.0% from 2 nA to 200 nA, almost in proportion
to the current, as if about 14.5 ns of the ramp were lost each count. The
weighted fit leaves that as a deviation of -2.2% at 200 nA. The bench
photodiode's shunt changes the figure by 0.04 points, and INT's leakage is
an offset, which the fit's intercept takes up.

The loss is the detector's lag on the drawn core. Block runs of one ramp
from 0.64 V at 2 nA and 200 nA on the extracted core, with a current source
on IN, read INT when the drain switch opens. At 200 nA that is 9.43 mV below
the 2 nA figure at the crossing, and 7.34 mV at typical (scratch runs). Runs
with single capacitors of the extracted netlist set to zero showed where it
comes from. The gain stage's input a carried 8.4 fF of wiring, 20 um of track
across the mirror's 6 um devices, and 0.53 fF of it coupled a to the gain
stage's output y. That coupling alone was worth 1.27 mV, through the stage's
gain, and a's wiring to VSS, the tail and the bias line vbp was worth about
0.4 mV a femtofarad. The wiring on y, n2 and trig was worth little.

The layout now places the mirror first in row 1, then the pair, the cascodes,
the clamp and the gain NMOS, so a spans about 6 um, and the gain stage's
source units next, so y stays short. The gain NMOS is drawn with its gate
contact on the left, so a source column lies between a's stub and y's. The
attempts below were run at the crossing (scratch runs: the block ramps above,
the same ramps at 500 nA, and the linearity bench where named). The release
is the time from PULSE falling to trig rising at 500 nA. The hold-off ends
about 12.5 ns after PULSE falls there.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Ramp lost at 200 nA
     - Release at 500 nA
     - Nonlinearity
   * - before
     - 25f5c3e
     - 9.43 mV
     - 9.3 ns
     - 2.22%
   * - n1
     - New order and gate contact; a and y share the first track after INT's
     - 7.79 mV
     - 12.9 ns, then a second PULSE each count
     - 1.93%, 42.5 fC a count at 500 nA
   * - n2
     - As n1, a and y each on a track of its own
     - 8.01 mV
     - 9.4 ns
     - not run
   * - n3
     - As n2, with twelve tail units in the detector instead of ten
     - 7.50 mV
     - 9.0 ns
     - 1.82%

Attempt n1 lost the least ramp, but the detector then released trig after
the hold-off at 500 nA and the one-shot fired twice each count. The release
is set by y rising through the gain stage's source units, and the bias line
vbp, which those units share with the tail, couples to y and trig. When y
and trig fall at the trip they pull vbp down, and it recovers over tens of
ns, so the units source more current while the detector releases. The old layout coupled
3.1 fF of y and 3.5 fF of trig to vbp, n1 1.8 fF of y and none of trig. A
variant with the trickle's unit placed before the source units lost
7.51 mV and released after 14.2 ns. Attempt n2 keeps the release but gains
only 1.4 mV, which would leave the row near 1.97% by the slope of n1. Attempt
n3 adds two units to the detector's tail, 0.84 uA at typical: the
preamplifier's current sets how fast a moves near the trip, and the tail
also pulls a down faster after the reset. It is kept.

With attempt n3 the lost ramp at 200 nA is 5.11 mV at typical, 5.67 mV at
slow and 5.21 mV at fast (7.34, 7.56 and 7.14 mV before), and the release at
500 nA is 5.4 ns to 9.0 ns at the three corners and at 70 C and 1.75 V for
tt and ss. The detector bench reads a lag of 5.39, 5.22 and 5.67 ns
(6.10, 5.43 and 6.34 ns before) and the same trip, and the schematic's least
spare above code 31 at fast is 5.77% over ten samples (scratch runs). The
charge per count at 100 nA fell with the lag, so the tester now picks code 12
at typical, 7 at slow and 20 at fast, one code higher than before. The new row
nonlinearity_slow_hot runs the linearity bench at slow, 70 C and 1.75 V in
CI. The other eleven crossings were run once outside CI, in section 4 of the
corner runs.

1.39 Trim range over thirty samples
-----------------------------------

The trim range rows ran ten fixed mismatch samples at each corner, and the
least spare above code 31 at fast, where code 31 is lowest, was 5.8% on the
schematic with its wire loads. Thirty samples of the same bench at fast read
3.23% (sample 12) and 4.33% (sample 22), two of thirty below 5%, with a mean
of 8.29% and one sigma of 2.52 points (scratch signoff sim of e5c6357). The
extracted core kept 5.13% over its own thirty samples. The new row
trim_high_schematic_fast holds the schematic at fast over thirty samples in
CI; the thirty share their first ten with the row trim_high_schematic.

The spread comes from the detector's input pair. Its PMOS of 8/0.5 um give
4.1 mV of offset, one sigma, by the kit's matching constant, against a swing
of about 0.22 V from VRST to the trip, and the detector bench read 4.05 mV
over thirty samples at fast. The capacitance barely moves. With the pair's
mismatch switched off in scratch runs (a large mult on the pair alone, which
the kit's models use only in the mismatch term), the spare at fast read
6.77% to 9.19% over the same thirty samples, one sigma 0.54 points against
2.52.

The same thirty samples at slow showed a fault that the bench could not
see. Sample 12 fired twice per count at code 0: the detector released trig
about 2 ns after the one-shot's hold-off had ended, so the latch set again.
The bench took the mean of three periods, 44 fC, and printed 44.8% of spare
below code 0, a pass. The release is set by y rising through the gain
stage's source units. On the schematic with its wire loads, over the other
samples, the least time from the release to the end of the hold-off was
2.3 ns at fast, 0.9 ns at typical and -0.5 ns at slow (sample 19 released
late but did not fire again). On the extracted core at slow it was 4.6 ns.
There y and trig couple to the bias line, which speeds the release (note
1.38), while the schematic's wire loads take that wiring to VSS. Figures
from scratch runs of the thirty samples with trig, the hold-off and PULSE
saved.

The benches now write PULSE and tally/trimrange.py takes the charge per
count from three periods after the first count, and fails when any one
period lies more than 2% from their mean. The attempts below were run over
thirty samples (scratch runs of signoff sim on the working circuit). The
release column is the least time from trig's release to the end of the
hold-off, on the schematic at slow, code 0 and code 31.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Schematic above code 31 at fast
     - Extracted below code 0 at slow
     - Detector lag, typical, slow and fast
     - Release
   * - before
     - e5c6357
     - 3.23% least, mean 8.29%, sigma 2.52
     - 7.22% least, mean 9.81%, sigma 1.57
     - 5.39, 5.22 and 5.67 ns
     - sample 12 fired twice, -0.5 ns for the rest
   * - r1
     - Pair 16/0.5 um
     - 8.39% least, mean 12.33%, sigma 1.89
     - 1.62% least, eight below 5%
     - 5.70, 5.78 and 5.89 ns
     - three samples fired twice
   * - r2
     - Pair 14/0.5 um, base 8.35 x 3.48 um, a third hold-off capacitor unit
     - 5.97% least, mean 10.01%, sigma 1.96
     - 6.64% least, mean 8.45%, sigma 1.13
     - 5.86, 5.62 and 5.60 ns
     - 4.7 ns
   * - r3
     - As r2, base 8.35 x 3.55 um
     - 6.27% least, mean 10.32%, sigma 1.97
     - 6.10% least, mean 8.07%, sigma 1.26
     - 5.86, 5.62 and 5.60 ns
     - 4.7 ns

The pair's gate adds capacitance on INT, which raised the whole range by
about four points in r1, and its gate and junctions on the tail slow the
detector. At 16 um the lag at slow grew by over a tenth, so r1 was left out
before its range was centred. Attempt r3 is kept. Its pair of 14/0.5 um has
3.1 mV of offset, one sigma. The base capacitor centres the range between
the two tightest ends, code 31 at fast on the schematic and code 0 at slow
on the extracted core, whose second junction on the reset dummy raises code
0 (note 1.37). Each end keeps about 2.5 sigma over 5% on its view. A third
unit on the hold-off's capacitor makes the hold-off about nine discharges of
the width capacitor instead of six. The shortest re-fire period in overload
is now 17.6 ns to 23.0 ns, and the planted fault holdoff_length, which cuts
the hold-off pull-down's length fourfold, still reads 9.2 ns at fast against
10 ns.

In the clean-clone CI of 25897a0 the new row read 6.27% to 14.89% over its
thirty samples, the ten-sample rows held at every corner on both views, and
trim_step_max at slow read 1.54% to 1.57% (1.58% to 1.60% before), because
the pair adds capacitance to INT. q_rise read 2.90%, 3.17% and 3.66%
(3.08%, 3.32% and 3.88% before), the nonlinearity 1.29%, 1.52% and 1.20%,
and 1.86% at slow, 70 C and 1.75 V. The detector bench's lag, a listed miss,
grew by 0.47 ns and 0.40 ns at typical and slow, under a tenth, and fell by
0.07 ns at fast. The supply rose from 8.41 uA to 8.59 uA and the tester now
picks code 11 at typical, 6 at slow and 18 at fast. Thirty samples at every
corner on both views, outside CI on the same commit, are in section 5 of the
corner runs, and the least spare is 6.10%. The other crossings of the
nonlinearity read 0.88% to 1.86% (section 4 there).
