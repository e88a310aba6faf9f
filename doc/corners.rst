===========================
twilight-tally corner runs
===========================

1. Channel over process, supply and temperature
===============================================

`make corners` runs the channel bench (one k = 3 frame at 100 nA after a frame
on the tester, trim code 12) on the extracted core over the three processes,
1.75 V and 1.85 V, and 0 C and 70 C. The runs below were made on commit
3c5f1e0 (`make corners`, 964 s on 8 cores). Start-up is the time of the first
PULSE after the supply is up, and the longest reset is the widest PULSE of the
run. The carry error is the first frame on the photodiode against the tester's
rate and the carried residue. The target exits non-zero, because the
count_typical row is judged at every point of the run, where it holds only at
typical.

=========  =====  ======  =====  ===========  ===========  =======  ==========
Process    Temp   Supply  Count  Count error  Carry error  Start-up Longest
                                                           (us)     reset (ns)
=========  =====  ======  =====  ===========  ===========  =======  ==========
typical    0 C    1.75 V  303    0            -1           0.433    4.42
typical    0 C    1.85 V  304    0            0            0.429    3.95
typical    70 C   1.75 V  305    0            0            0.425    4.83
typical    70 C   1.85 V  305    0            0            0.421    4.42
slow       0 C    1.75 V  273    0            0            0.487    5.30
slow       0 C    1.85 V  273    0            0            0.483    4.68
slow       70 C   1.75 V  278    0            0            0.466    5.65
slow       70 C   1.85 V  278    0            0            0.462    5.10
fast       0 C    1.75 V  335    0            0            0.391    3.78
fast       0 C    1.85 V  334    0            -1           0.388    3.43
fast       70 C   1.75 V  334    0            0            0.390    4.23
fast       70 C   1.85 V  334    0            0            0.386    3.91
=========  =====  ======  =====  ===========  ===========  =======  ==========

Every frame count equals the PULSE edges in its window, every count lies
within the 244 to 407 of the specification, and every carry error within its
row's -1 to 1. At one process the counts move by 5 at most with supply and
temperature. Before the detector's input units became low-threshold devices
they moved by up to 37 at slow (commit 89c06ba), because the detector's delay
grew at 0 C (design notes, note 1.3).

2. Mismatch at typical
======================

`make mismatch` runs the same bench over ten fixed-seed mismatch samples at
tt, 27 C and 1.8 V, on commit 3c5f1e0 (`make mismatch`, 874 s on 8 cores).

======  =====  ===========  ===========  ========  ==========
Sample  Count  Count error  Carry error  Start-up  Longest
                                         (us)      reset (ns)
======  =====  ===========  ===========  ========  ==========
1       310    0            0            0.414     4.37
2       320    0            0            0.386     4.21
3       311    0            0            0.410     4.26
4       304    0            0            0.429     4.40
5       306    0            0            0.422     4.39
6       307    0            0            0.419     4.36
7       319    0            0            0.389     4.57
8       297    0            0            0.448     4.38
9       307    0            -1           0.419     4.17
10      298    0            -1           0.445     4.38
======  =====  ===========  ===========  ========  ==========

The samples share the trim code of the nominal circuit, so their counts spread
by the untrimmed mismatch of the charge per count (297 to 320, one sigma of
7.6). Two of the ten samples fall outside the 296 to 314 of the typical row
at this code. Each part is trimmed at test, which these samples are not, and
the trim bench checks the trimmed charge of the nominal circuit only. Every
carry error is within its row.

3. Block benches at the crossing corners
========================================

The block benches ran once at the corners where process and passives or
temperature and supply pull apart. They are defined in `flow/crossings.toml`
and were run on commit 3c5f1e0 with
`signoff sim flow/crossings.toml levels detector capdac reset --corner
slow,fast_low_supply,slow_mim_low,fast_mim_high -j 4`. The levels, detector
and capdac benches use the schematic blocks, and the reset bench the extracted
core. The corners are:

================  =======  =====  ======  =========
Corner            Process  Temp   Supply  MIM
================  =======  =====  ======  =========
slow              ss       0 C    1.75 V  high
fast_low_supply   ff       70 C   1.75 V  low
slow_mim_low      ss       0 C    1.75 V  low
fast_mim_high     ff       70 C   1.85 V  high
================  =======  =====  ======  =========

The following table gives the figures of each bench.

=============================  ========  ===============  ============  =============
Figure                         slow      fast_low_supply  slow_mim_low  fast_mim_high
=============================  ========  ===============  ============  =============
Photodiode bias at 200 nA      50.4 mV   146.3 mV         50.4 mV       146.3 mV
Reset overdrive                244 mV    328 mV           244 mV        428 mV
Reset switch on-resistance     1008 ohm  957 ohm          1008 ohm      701 ohm
Detector trip at 2 nA          528.3 mV  526.1 mV         528.3 mV      527.7 mV
Detector overshoot rise        7.2 mV    1.6 mV           7.2 mV        1.6 mV
Detector lag at 200 nA         16.6 ns   3.8 ns           16.6 ns       4.0 ns
Capacitance at code 0          92.7 fF   80.3 fF          88.8 fF       84.8 fF
Capacitance at code 31         386.4 fF  261.2 fF         262.9 fF      384.7 fF
PULSE width                    4.50 to   3.29 to          4.50 to       3.29 to
                               5.64 ns   4.23 ns          5.64 ns       4.23 ns
Shortest re-fire period        16.3 ns   12.2 ns          16.3 ns       11.5 ns
Injection on INT               -2.0 to   -2.8 to          -2.4 to       -2.2 to
                               -3.0 mV   -3.9 mV          -3.6 mV       -3.4 mV
=============================  ========  ===============  ============  =============

Every block works at every crossing corner, and the design rules of the
project (photodiode bias, reset overdrive and on-resistance, PULSE width and
re-fire period) hold at each. The photodiode bias is taken with the input
device drawn as 8 fingers of 5 um (failure note 1.18). The reset bench sets
its own supply and temperature at each hold point, so fast_low_supply
repeats the fast corner there but for the passives. The shortest re-fire
period, 11.5 ns, is at fast_mim_high. The 2 nA ramp of the detector bench
fires at 4.34 us of its 4.5 us run at fast_low_supply.

The detector bench first failed at fast_low_supply, where the 2 nA ramp did
not reach the trip within its 1.6 us run, because the trip sits 4.4 mV lower
at ff, 70 C, 1.75 V than at 1.85 V (detector, run crossings_blocks). The slow
ramp now starts 15 mV above the trip and runs 4.5 us, and the fast ramps stop
once past their trip. The capacitance of the trim array moves with the MIM
corner as expected. The capdac bench carries none of the wiring of the drawn
core, so its spare is taken from the trim-range runs on the extracted core
instead.
