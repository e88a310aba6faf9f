==========================
twilight-tally design notes
==========================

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

1.3 Detector lag at slow (nonlinearity, open)
---------------------------------------------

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

Attempt 1 is kept. The cause is the weak-inversion current at the trip level,
which no sizing inside the specified topology raises without loading INT. The
nonlinearity row stays open at slow with its figure printed.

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
pull-down with its gate on VDD discharging an NMOS gate capacitance, which
gives 3.5 ns to 6.15 ns (reset bench, three corners and four hold points).
The widest, 6.15 ns at slow, 70 C and 1.75 V, is still above the 6 ns of the
PULSE pin and is listed as open.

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

1.12 Hold-off at fast (open)
----------------------------

In the overload steps of the start-up bench the shortest PULSE period is
12.4 ns at typical and 25.2 ns at slow but 6.6 ns at fast (startup, CI run of
commit d1e721f), against the rule that the one-shot never fires again within
10 ns of its previous rising edge. The hold-off starts at the end of the pulse
and its pull-up, starved from VBDI, is strongest at fast, so the pulse width
and the hold-off both shrink there. No row of the specification holds this
figure, and the counter's 22 bits do not alias below 537 MHz, so it is listed
as an open item of the project until the hold-off capacitor is resized and the
start-up bench is run again.

1.13 Wiring on INT in the drawn core (open)
-------------------------------------------

The drawn core passes DRC and LVS, but its extracted charge per count at
100 nA and code 16 is 116.9 fC at typical against 81.2 fC on the schematic
(core bench), and 103.7 fC to 142.2 fC over the three corners. Through the
multiplexer the trim range at typical moved from 57 fC to 104 fC on the
schematic to 101.7 fC to 132 fC (trimrange, two samples), so 80 fC is out of
reach. The trim array routes each group's gate, sink and tie nodes in met2
channels under every array row and down met1 spines to the shared switches,
which makes the array 33 um wide and 98 um tall. A group's tie node sits on
INT while the group is off, and each tie node carries 11 fF (group 0) to
42 fF (group 4), mostly to VSS along its length. INT itself carries 66 fF, so
about 180 fF is added at code 16 against the 36 fF that section 5.1 of the
architecture allows for junctions and wiring.

Spacing the tie spines and tracks from their neighbours and moving the tie
switches beside the spines brought the tie loads at code 0 from 229 fF to
117 fF. The array still has to be made compact, with the tie nodes kept short,
or each unit's tie switch has to go straight to the INT plate above it, which
puts one small junction per unit on INT in place of the shared tie node.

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
