=====================================
twilight-tally design review findings
=====================================

1. Scope
========

The plan of the channel was reviewed before design work by reviewers who had
only the specification and the plan. Each finding below was shown with a
failing case worked by hand, and the plan was fixed before the first circuit.
A second reading of the plan found three more cases, listed in section 3.
Figures quoted here are schematic figures from the runs named in the last
column.

2. First review
===============

The following table gives each finding, its severity, the fix and the test or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 200 nA, ss, 0 C, 1.75 V a plain starved inverter lags 12 ns to 41 ns
       and its overshoot grows as the square root of the current, so the
       nonlinearity reaches 2.5% to 4.6%.
     - high
     - Regenerative feedback from the first inverter of the chain onto the
       starved node. Not enough at slow: the lag is 7.4 ns at typical and
       46 ns at slow (detector bench), and the nonlinearity row stays open.
     - detector bench at three corners; linearity bench at every corner
   * - R2
     - The array was centred on the wrong code and the fast end lost its
       spare through the MIM edge term; floating off units shrank the range.
     - high
     - Every unit has its own plate switches and an off unit's plate is tied
       to INT. Units of 1.92 um, base of 6.65 um sized from the trim range
       runs with the blocks on INT.
     - capdac bench (all 32 codes); trimrange with 10 samples at each corner;
       trim bench
   * - R3
     - The reset switch leaves 15 mV to 29 mV of injection on INT, which moves
       with corner, supply and temperature.
     - high
     - Half-size dummy on INT driven one stage after the switch, 1 pF of MIM
       on VRST. The residual step is within 0.3 mV at every hold point.
     - reset bench at three corners and four hold points; trimrange; q_held
   * - R4
     - In overload the one-shot re-fires every 4 ns to 6 ns and a 20-bit count
       aliases to a plausible reading.
     - high
     - Hold-off from the end of each pulse, copied from the width element,
       re-fire while trig stays asserted, 22-bit Gray count. The shortest
       period in overload on the extracted core is 12.9 ns at fast.
     - reset bench with 200 uA into IN (row refire_period); logic bench at
       k = 8 up to 200 uA, past 2^22 edges (row logic_bench)
   * - R5
     - At slow the reset overdrive is 0.21 V and the photodiode bias at 200 nA
       is 0.03 V, so the levels fail.
     - medium
     - VBDI 0.53 V, VRST 0.75 V, DI 40/0.5. The levels bench gives 50.4 mV of
       photodiode bias at 200 nA, slow, and a reset threshold of 756 mV with
       1.0 kohm on at slow.
     - levels bench at slow and fast
   * - R6
     - With TEST high the floating photodiode discharges, joins the test
       current and corrupts the trim and the next frame.
     - medium
     - The unselected photodiode goes to a dump NMOS of the input device's
       size with its gate on VBDI and its drain on VRST. The multiplexer
       takes VBDI and VRST as pins for it.
     - trim bench with 0 nA and 200 nA on PD (code, code_pd200); channel
       bench (row first_frame_after_test)
   * - R7
     - The counted window lags the frame and the first frame after reset is
       short.
     - medium
     - Capture by the first synchroniser flop at the frame edge, baseline
       after reset, no FRAME before a whole frame.
     - channel bench (count_error); logic bench with releases at random
       phases and rate steps at frame edges (row logic_bench)
   * - R8
     - The supply bench left out the counter, so the figure read 6% to 12%
       low.
     - medium
     - The supply bench includes the counter as its synthesised netlist of
       kit cells, 478 cells on separate supply, averaged per PULSE and per
       CLK period.
     - supply bench, channel and counter supplies apart
   * - R9
     - A known input stepped within the offset run reaches INT at about 1%,
       so the offset reads 100 times high.
     - medium
     - Zero input and the known input run as separate DC sweeps with INT
       held, and the known input must read its own value within 10%.
     - offset bench at DC (rows offset and offset_known, finding T1)
   * - R10
     - A noise bench of the input path alone reads 0.34 of shot noise and
       passes, leaving out the detector's trip noise.
     - medium
     - The noise bench adds the detector's input-referred noise at its trip
       point. It reads 1.15 of shot noise at typical, so the stretch row is
       unmet.
     - noise bench at every corner

3. Second review
================

The following table gives the three cases found by a second reading of the
plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Only a configuration of kind models exists, so a layout with 3 fF from
       PULSE to INT would be signed off on schematic figures.
     - high
     - The drawn core gets its own configuration of kind analog with the
       binding rows on extracted transistors. Not built yet; listed as open.
     - signoff/pending
   * - S2
     - A one-shot that fires only on the edge of trig hangs after an
       overload, and the start-up figures still pass.
     - high
     - The one-shot re-fires while trig stays asserted. settle_us is the
       worst of power-up at 100 nA, a dark start followed by 100 nA and every
       return from overload, and a missing pulse or a pulse unfinished at the
       end fails the bench.
     - startup bench
   * - S3
     - The linearity bench at the typical code at every corner is lenient at
       slow, where the untrimmed charge is 20% high.
     - medium
     - The linearity bench runs the tester's search at 27 C and 1.8 V of each
       process first and sweeps at that code.
     - linearity bench

4. Third review
===============

The third review took the channel from the schematic at three corners to the
drawn and extracted core. The following table gives its findings. Each row
names the test or run that covers it, and the figures of the runs are in the
README and in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The zero-input offset transient measured the settling of the
       photodiode node, which on 20 pF at a few pA takes seconds, so the
       offset had no figure.
     - high
     - The offset is measured at DC with INT held at five points across its
       swing, gmin of 1e-18 S, and a second sweep with 20 pA added at the
       photodiode that must read 20 pA more within 10%. Both run at the fast
       corner of the offset row. At typical and slow the sweeps of the drawn
       core settle on readings of tens of nA, which the known-current check
       refuses.
     - offset bench (rows offset and offset_known)
   * - T2
     - The block benches (levels, capdac, detector, reset) ran in no CI
       configuration, so the PULSE width, the 10 ns re-fire rule, the
       photodiode bias and the reset overdrive were checked by nothing.
     - high
     - Rows of the project's own configuration: photodiode_bias,
       reset_overdrive and reset_resistance on the levels bench, and
       reset_width_max, reset_width_min and refire_period on the reset
       bench, which now runs the whole core through IN, so the width and
       re-fire rows hold on the extracted core.
     - levels and reset benches at every corner; planted fault
       holdoff_length (refire_period)
   * - T3
     - The sign-off took 34 minutes on 8 cores, and the supply, channel and
       start-up runs each took 17 to 26 minutes.
     - medium
     - The channel runs one k = 3 frame with a 4 ns step limit, the supply
       bench averages the counter per PULSE and per CLK period from short
       windows, and the dark start is a bench of its own. The noise bench
       finds the trip with a coarse and a fine sweep, the trim-range bench
       runs both codes on one core, the tester interpolates its search, and
       the start-up bench steps to 20 uA and 200 uA for 2 us with 50 us at
       100 nA after each. When the runs grew slower on a later machine
       (1,822 s), the reset bench's 100 nA runs took a 1 ns step limit and
       the model's block runs set the trim code in place and ramp at up to
       20 ns a step (design notes, note 1.27). Each bench's time is in the
       README.
     - clean-clone CI run
   * - T4
     - Extraction adds wiring to INT, so the trim spare of 5.8% at each end
       on the schematic does not survive the drawn core.
     - high
     - The core was drawn compactly and the unit and base were resized from
       the extracted trim-range runs. The low spare at slow then held once
       the detector's lag at slow came down (T8).
     - trimrange bench on the extracted core; core bench (q_untrimmed)
   * - T5
     - The first frame after TEST lost two counts, because the photodiode
       dump had its drain on VDD and its DIBL held the photodiode 7 mV away
       from its bias under the input device.
     - medium
     - The dump's drain is on VRST, near INT.
     - channel bench (row first_frame_after_test)
   * - T6
     - The wiring of the drawn one-shot lengthened PULSE beyond 6 ns.
     - high
     - The width pull-down was widened to 0.8 um and the hold-off takes
       three of its units in series, sized on the extracted core.
     - reset bench on the extracted core
   * - T7
     - The detector bench's slow ramp did not reach the trip within its run
       at ff, 70 C, 1.75 V, where the trip is lowest.
     - low
     - The slow ramp starts 15 mV above the trip and the run is 4.5 us.
     - detector bench at the crossing corners (corner runs, section 3)
   * - T8
     - On the extracted core the detector's starved node carried 48.6 fF of
       wiring between the two logic rows, and at slow its delay added about
       12 fC to every count at 100 nA. The nonlinearity was 20.7% at slow, the
       charge at code 0 left no low trim spare, and the trimmed charge rose
       to 86.4 fC at 0 C.
     - high
     - The whole detector sits in the first logic row, and its input units
       and replica are low-threshold devices of the same gate area. The trim
       spares and the held charge are met at every corner. The nonlinearity
       is open (design notes, note 1.3).
     - linearity, trimrange and trim benches
   * - T9
     - The tester's runs started with the input node a few mV off its
       average bias, which settles over about 7 us, so the first periods read
       up to 1% long and the photodiode read 0.45 fC above TIN.
     - high
     - INT is held at mid-swing for the operating point of every charge run,
       and the two paths agree within 0.05 fC.
     - trim bench (row q_trimmed)
   * - T10
     - The trim groups do not step in binary ratios, because each group's
       tie node leaves INT when the group is on. Steps of 3.4 fC at codes 12
       and 16 leave targets that no code reaches within the 1% of the
       q_trimmed row.
     - medium
     - None yet. Each group needs units or a dummy tie node matched to its
       tie node's load, which moves the array. At typical without mismatch
       the row is met, but four of ten mismatch samples miss 1% after trim
       (make model, design notes, note 1.21). At fast the smallest group steps the charge down by
       0.16 fC, so the tester accepts dips smaller than the average step and
       takes the measured code nearest 80 fC.
     - trimrange deck at the group codes (design notes, note 1.21); the
       model's capacitance at all 32 codes, which also shows that the groups
       do not add up (note 1.22), and its trim at each corner (row
       model_trim)
   * - T11
     - The offset bench's zero-input DC run does not converge at typical or
       slow and prints tens of nA with no error. The offset row is judged at
       fast only, so no row used those figures, but the model first took its
       leakage from them and read 27% low at slow.
     - medium
     - The model's leakage run holds INT with 1 nA on the photodiode, takes
       the probe off and refuses a run whose points disagree.
     - model bench at every corner (design notes, note 1.23)
   * - T12
     - ngspice draws a mismatch sample's values in the order of the devices.
       The model's block runs placed the core alone and the channel runs
       placed the multiplexer first, so the two saw different samples and
       disagreed by up to 5.6%.
     - medium
     - Every block run places the multiplexer ahead of the core, off the
       signal path.
     - make model over ten mismatch samples (design notes, note 1.26)

5. Fourth review
================

The fourth review read the drawn core against the specification's devices,
its nonlinearity and its trim array, and then the plan to mend them. The
following table gives its findings and those met while the plan was carried
out. Each row names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The detector's input units and replica were low-threshold devices,
       which the specification does not allow. On the standard device the
       same circuit lagged 96 ns on the 200 nA ramp at slow.
     - high
     - See U2 and U9. The cell state is given in the design notes, note 1.30.
     - the configuration's device list, read from every cell; detector
       bench at every corner (row detector_lag)
   * - U2
     - The lag of a starved node slewing with the difference current grows
       as the square root of the ramp, so the charge per count rises over the
       whole range and the lag falls only as the square root of the
       detector's current. VBDI is fixed, so a current set by it falls about
       eightfold at slow.
     - high
     - A PMOS pair with its tail biased in strong inversion from VDD, one
       mirror in strong inversion and a gain stage. Its current moves by
       about 15% over the corners, but its lag of 12.8, 14.2 and 16.5 ns at
       fast, typical and slow still misses 5 ns (design notes, note 1.30,
       attempts 6 to 9). Open.
     - detector bench (row detector_lag), linearity bench (rows
       nonlinearity and q_rise)
   * - U3
     - The trim groups shared one tie node and one outer device each, so a
       group that was off put its node and trunk on INT. The groups added
       1 : 2.5 : 7.0 : 12.1 : 23.9, and codes 15, 23 and 31 fell.
     - high
     - Every unit switches its own plate between VRST and INT, units
       alternate with dummies tied to INT, and the band lines cross every
       row. The largest step is 1.24%, 1.53% and 1.04% of the capacitance at
       typical, slow and fast, and no step falls. The step at slow stays
       open (design notes, note 1.32).
     - trimstep bench over ten samples at every corner (rows trim_step_max
       and trim_step_min), planted fault group_lines_swapped
   * - U4
     - The two stretch rows were unmet and not on the list of open items.
     - medium
     - Both are listed under keys of the project's own with their figures.
     - signoff/pending, printed by CI
   * - U5
     - The photocurrent that flows from trig to the end of the reset is lost
       through the reset switch, 1 fC to 1.5 fC a count at 200 nA.
     - medium
     - A minimum NMOS between the input device's drain and INT opens from
       trig or the set latch and closes once the dummy's drive has risen,
       so that charge is held on the drain and given to INT.
     - linearity bench (row q_rise), reset and start-up benches
   * - U6
     - The 31 off switches facing INT leak like photocurrent, about 93 pA at
       fast and 70 C to VSS, and a longer switch does not help in this kit.
     - medium
     - Both plate switches of every unit sit between VRST and INT, with their
       gates at 0 V when off, so their leakage is cut by more than 0.5 V of
       negative gate drive.
     - offset bench at codes 0, 16 and 31 (rows offset, offset_code0 and
       offset_code31)
   * - U7
     - The MIM's edge term spreads a small unit by about 27% over the
       corners while the wiring on INT spreads by 3%, so the step at slow is
       about 1.2 times that at typical, and the closure at both MIM corners
       and the step compete.
     - medium
     - Unit 1.3 um and base 8.35 x 4.65 um, sized by the closure at every
       corner with about 3% kept for mismatch.
     - trimrange bench over ten samples (rows trim_low and trim_high),
       trimstep bench
   * - U8
     - ngspice's gmin across each of the hundred junctions on INT drew about
       60 pA, which read as 3% low charge per count at 2 nA and made part of
       the rise of the curve at the low end.
     - medium
     - Every transient of the core sets gmin to 1e-15 (design notes,
       note 1.28).
     - linearity bench
   * - U9
     - The first detector on the standard devices met its lag on the
       schematic, but its minimum mirrors in weak inversion spread the trip
       by 35 mV to 38 mV over mismatch, and on the drawn core two of ten
       samples fired continuously.
     - high
     - One mirror in strong inversion and a pair of 8/0.5 um cut the spread
       to 4.0 mV, at a lag of 13 ns to 17 ns. The nonlinearity, q_rise and
       detector_lag rows stay open with their figures (design notes,
       note 1.30).
     - trimrange bench over ten samples at every corner; detector bench
       (rows detector_lag and detector_trip), planted fault mirror_ratio
   * - U10
     - The model restarted INT at one level averaged over its ramp runs, read
       at fixed delays after PULSE. With the drain switch the restart charge
       grows with the current, trig can rise after PULSE has fallen, and the
       input device's source settles for about 50 ns at 100 nA, so the model
       read 6.6% to 11.0% high.
     - high
     - Restart charge per ramp rate, from the line of the new ramp timed
       through 0.67 V and 0.65 V and drawn back to PULSE falling, linear in
       the rate between the runs. The model then reads -0.27%, -0.91% and
       0.02% against the transistors at typical, slow and fast (design
       notes, note 1.33).
     - model bench at every corner (rows model_agreement and model_trim);
       the block runs' own tests
   * - U11
     - Nothing checked that the drain switch opens during the reset. A
       switch that never opens loses the photocurrent of the reset again and
       changes only the curve, whose rows are open.
     - medium
     - The reset bench reads the input device's drain halfway through every
       reset, at least 150 mV below INT (262 mV to 264 mV at typical and
       slow, scratch runs of the reset bench).
     - reset bench (row drain_held), planted fault drain_switch_shorted
   * - U12
     - The detector bench stepped at most 2 ns, which read the lag at
       200 nA about 2 ns short, and its 2 nA ramp ended near 524 mV, so a
       sample that tripped lower stopped the bench instead of failing the
       trip row.
     - medium
     - The bench steps at most 0.05 ns on the 200 nA ramp and runs every
       ramp from 560 mV to about 450 mV. Ten samples at typical are all
       measured, with a spread of 4.0 mV.
     - detector bench (rows detector_lag and detector_trip), planted fault
       mirror_ratio, whose trip of 490 mV the bench now reads
   * - U13
     - A cascoded and clamped detector met the lag on the schematic, but its
       clamp of minimum devices spreads its margin to the gain stage's trip
       by about 85 mV, so about one part in a hundred would hold trig
       asserted.
     - high
     - Clamp, its matched diode and the gain NMOS at 0.84/0.3 um
       (attempt 9a, in the core): the margin is 136 mV with a spread of
       21 mV at every corner and none of 200 samples holds trig. The lag
       is 5.4 ns to 6.3 ns, listed as open (design notes, note 1.30).
     - scratch clamp deck of 200 fixed-seed samples per corner; start-up
       and never-stuck rows; trimrange bench over ten samples at every
       corner
   * - U14
     - On the extracted core the 200 nA ramp fires 6.5 mV below the 2 nA
       ramp, about twice the detector bench's lag on the schematic, so a
       lag met on the schematic alone would not close q_rise.
     - medium
     - q_rise is judged on the extracted core and listed with its figures;
       the detector_lag row stays a schematic block figure (design notes,
       note 1.30).
     - linearity bench (row q_rise); model bench block runs
   * - U15
     - The trim step rows ran their samples at typical only, where the
       step is smallest.
     - medium
     - Both step rows run ten samples at every corner. The largest step at
       slow, 1.54% to 1.56%, is listed as open (design notes, note 1.32).
     - trimstep bench (rows trim_step_max and trim_step_min), planted
       fault group_lines_swapped
   * - U16
     - Every bench holds the light steady, but a pulse oximeter steps it at
       frame edges. The photodiode node then moves by the input device's
       change of V_GS, and that charge lands in the next frame.
     - high
     - A pulsed-light bench counts an LED frame and the frame after it on
       the extracted core. Its baseline is recorded (design notes,
       note 1.35); the buffered-input mode that answers it is not yet
       connected in the channel.
     - pulsed bench (no row yet)
   * - U17
     - The pole of the photodiode node moves by about 1,400 times over the
       photocurrent and photodiode ranges, so an amplifier of fixed
       gain-bandwidth that holds the node cannot keep its margin at both
       ends.
     - high
     - A flat loop gain of about 6 with one high-impedance node, which
       keeps a two-pole loop above 45 degrees wherever its poles fall
       (design notes, note 1.36).
     - buf_loop bench (rows buf_phase_margin and buf_loop_gain), planted
       fault buf_feedback_swapped
   * - U18
     - The trim range, judged on the schematic, ran only extracted. The
       schematic had no wiring, so code 31 reached 60 fC at typical.
     - high
     - tally_core_est carries the drawn core's wiring; units 1.40 um (design
       notes, note 1.37).
     - trimrange_schematic bench, rebuilt check
   * - U19
     - Linearity ran at three corners only; at slow, 70 C and 1.75 V it read
       2.22%, from wiring on the detector's gain input.
     - high
     - Short detector nodes, twelve tail units (design notes, note 1.38).
     - row nonlinearity_slow_hot
   * - U20
     - Over thirty samples code 31 at fast kept 3.23%, from the detector
       pair's offset, and one slow sample fired twice unseen.
     - medium
     - Pair 14/0.5 um, centred base, longer hold-off; the bench fails on a
       double fire (design notes, note 1.39).
     - row trim_high_schematic_fast
