===========================
twilight-tally corner runs
===========================

1. Channel over process, supply and temperature
===============================================

`make corners` runs the channel bench (one k = 3 frame at 100 nA after a frame
on the tester, trim code 11) on the extracted core over the three processes,
1.75 V and 1.85 V, and 0 C and 70 C. The runs below were made on commit
760e08e (`make corners`, 789 s on 8 cores), with the detector of attempt 9a
and the units of 1.40 um. Start-up is the time of the first PULSE after the
supply is up, and the longest reset is the widest PULSE of the run. The carry
error is the first frame on the photodiode against the tester's rate and the
carried residue. The target exits non-zero, because the count_typical row is
judged at every point of the run, where it holds only at typical.

=========  =====  ======  =====  ===========  ===========  ========  ==========
Process    Temp   Supply  Count  Count error  Carry error  Start-up  Longest
                                                           (us)      reset (ns)
=========  =====  ======  =====  ===========  ===========  ========  ==========
typical    0 C    1.75 V  307    0            0            0.451     4.19
typical    0 C    1.85 V  306    0            0            0.450     3.75
typical    70 C   1.75 V  307    0            0            0.453     4.52
typical    70 C   1.85 V  306    0            0            0.452     4.14
slow       0 C    1.75 V  285    0            0            0.487     5.06
slow       0 C    1.85 V  284    0            0            0.486     4.46
slow       70 C   1.75 V  285    0            0            0.490     5.33
slow       70 C   1.85 V  283    0            -1           0.488     4.81
fast       0 C    1.75 V  331    0            0            0.419     3.57
fast       0 C    1.85 V  329    0            0            0.418     3.25
fast       70 C   1.75 V  331    0            0            0.420     3.95
fast       70 C   1.85 V  329    0            0            0.419     3.65
=========  =====  ======  =====  ===========  ===========  ========  ==========

Every frame count equals the PULSE edges in its window, every count lies
within the 244 to 407 of the specification, and every carry error within its
row's -1 to 1. At one process the counts move by 2 at most with supply and
temperature. With the detector of commit 89c06ba, before its input units
were low-threshold devices, they moved by up to 37 at slow, because the
detector's delay grew at 0 C (design notes, note 1.3).

2. Mismatch at typical
======================

`make mismatch` runs the same bench over ten fixed-seed mismatch samples at
tt, 27 C and 1.8 V, on commit 760e08e (`make mismatch`, 753 s on 8 cores).

======  =====  ===========  ===========  ========  ==========
Sample  Count  Count error  Carry error  Start-up  Longest
                                         (us)      reset (ns)
======  =====  ===========  ===========  ========  ==========
1       304    0            0            0.457     3.96
2       312    0            0            0.435     4.16
3       307    0            0            0.451     4.01
4       311    0            0            0.440     4.11
5       300    0            -1           0.467     4.11
6       302    0            0            0.465     3.95
7       307    0            0            0.451     4.00
8       308    0            0            0.447     4.11
9       312    0            0            0.437     3.96
10      321    0            -1           0.411     4.24
======  =====  ===========  ===========  ========  ==========

The samples share the trim code of the nominal circuit, so their counts spread
by the untrimmed mismatch of the charge per count (300 to 321, one sigma of
6.0). One of the ten samples falls outside the 296 to 314 of the typical row
at this code. Each part is trimmed at test, which these samples are not, and
make model trims ten samples with the tester (design notes, note 1.34). Every
carry error is within its row.

3. Block benches at the crossing corners
========================================

The block benches ran once at the corners where process and passives or
temperature and supply pull apart. They are defined in `flow/crossings.toml`
and were run on commit 760e08e with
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
Detector trip at 2 nA          528.0 mV  529.8 mV         528.0 mV      530.1 mV
Detector overshoot rise        2.6 mV    3.1 mV           2.6 mV        3.1 mV
Detector lag at 200 nA         5.4 ns    6.4 ns           5.4 ns        6.3 ns
Capacitance at code 0          116.5 fF  93.3 fF          97.1 fF       113.0 fF
Capacitance at code 31         273.8 fF  182.3 fF         184.1 fF      272.0 fF
PULSE width                    4.46 to   3.24 to          4.46 to       3.24 to
                               5.31 ns   3.94 ns          5.31 ns       3.94 ns
Shortest re-fire period        16.7 ns   12.5 ns          16.7 ns       12.5 ns
Drain below INT in the reset   261.0 to  260.9 to         261.8 to      259.4 to
                               262.3 mV  262.7 mV         263.4 mV      261.4 mV
=============================  ========  ===============  ============  =============

Every block works at every crossing corner, and the design rules of the
project (photodiode bias, reset overdrive and on-resistance, PULSE width,
re-fire period and the drain held below INT) hold at each. The detector's lag
misses its 5 ns at every crossing corner, as at the three corners (design
notes, note 1.30). The photodiode bias is taken with the input device drawn as
8 fingers of 5 um (failure note 1.18). The reset bench sets its own supply and
temperature at each hold point, so fast_low_supply repeats the fast corner
there but for the passives. The shortest re-fire period, 12.5 ns, is at the
fast corners.

The trim range benches ran at the two corners where the MIM pulls against
the transistors, without mismatch, on the same commit (`signoff sim
flow/crossings.toml trimrange_schematic trimrange --corner
slow_mim_low,fast_mim_high --samples 0`). On the schematic with its wire
loads the spare is 17.3% below and 9.9% above at slow_mim_low, and
13.4% below and 33.5% above at fast_mim_high. The extracted core keeps
14.6% and 12.8%, and 11.5% and 35.5%.
