===========================
twilight-tally corner runs
===========================

1. Channel over process, supply and temperature
===============================================

`make corners` runs the channel bench (one k = 3 frame at 100 nA after a frame
on the tester, trim code 12) on the extracted core over the three processes,
1.75 V and 1.85 V, and 0 C and 70 C. The runs below were made on a clean
clone of commit e19dda8 (`make corners`, 739 s on 8 cores), with the
detector's tail of twelve units and the layout of design note 1.38. Start-up
is the time of the first PULSE after the supply is up, and the longest reset
is the widest PULSE of the run. The carry
error is the first frame on the photodiode against the tester's rate and the
carried residue. The target exits non-zero, because the count_typical row is
judged at every point of the run, where it holds only at typical.

=========  =====  ======  =====  ===========  ===========  ========  ==========
Process    Temp   Supply  Count  Count error  Carry error  Start-up  Longest
                                                           (us)      reset (ns)
=========  =====  ======  =====  ===========  ===========  ========  ==========
typical    0 C    1.75 V  306    0            0            0.451     4.20
typical    0 C    1.85 V  305    0            0            0.449     3.75
typical    70 C   1.75 V  307    0            0            0.450     4.53
typical    70 C   1.85 V  306    0            0            0.450     4.14
slow       0 C    1.75 V  283    0            0            0.488     5.06
slow       0 C    1.85 V  282    0            0            0.487     4.47
slow       70 C   1.75 V  284    0            0            0.489     5.33
slow       70 C   1.85 V  283    0            0            0.488     4.81
fast       0 C    1.75 V  330    0            0            0.418     3.58
fast       0 C    1.85 V  329    0            0            0.417     3.25
fast       70 C   1.75 V  332    0            0            0.418     3.95
fast       70 C   1.85 V  331    0            0            0.417     3.66
=========  =====  ======  =====  ===========  ===========  ========  ==========

Every frame count equals the PULSE edges in its window, every count lies
within the 244 to 407 of the specification, and every carry error within its
row's -1 to 1. At one process the counts move by 3 at most with supply and
temperature. With the detector of commit 89c06ba, before its input units
were low-threshold devices, they moved by up to 37 at slow, because the
detector's delay grew at 0 C (design notes, note 1.3).

2. Mismatch at typical
======================

`make mismatch` runs the same bench over ten fixed-seed mismatch samples at
tt, 27 C and 1.8 V, on a clean clone of commit e19dda8 (`make mismatch`,
761 s on 8 cores).

======  =====  ===========  ===========  ========  ==========
Sample  Count  Count error  Carry error  Start-up  Longest
                                         (us)      reset (ns)
======  =====  ===========  ===========  ========  ==========
1       301    0            0            0.465     4.23
2       311    0            -1           0.436     4.07
3       301    0            -1           0.466     3.93
4       303    0            0            0.459     4.09
5       297    0            0            0.477     4.15
6       314    0            0            0.430     4.02
7       305    0            -1           0.450     3.95
8       315    0            0            0.427     4.08
9       303    0            -1           0.458     4.06
10      301    0            0            0.469     4.05
======  =====  ===========  ===========  ========  ==========

The samples share the trim code of the nominal circuit, so their counts spread
by the untrimmed mismatch of the charge per count (297 to 315, one sigma of
6.1). One of the ten samples falls outside the 296 to 314 of the typical row
at this code. The layout's change reordered the extracted netlist, so these
samples are new draws, not those of earlier runs. Each part is trimmed at
test, which these samples are not, and make model trims ten samples with the
tester (design notes, note 1.34). Every carry error is within its row.

3. Block benches at the crossing corners
========================================

The block benches ran once at the corners where process and passives or
temperature and supply pull apart. They are defined in `flow/crossings.toml`
and were run on a clean clone of commit e19dda8 with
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
Detector trip at 2 nA          528.4 mV  529.9 mV         528.4 mV      530.2 mV
Detector overshoot rise        2.5 mV    2.7 mV           2.5 mV        2.6 mV
Detector lag at 200 nA         5.2 ns    5.6 ns           5.2 ns        5.4 ns
Capacitance at code 0          116.5 fF  93.3 fF          97.1 fF       113.0 fF
Capacitance at code 31         273.8 fF  182.3 fF         184.1 fF      272.0 fF
PULSE width                    4.46 to   3.24 to          4.46 to       3.24 to
                               5.32 ns   3.95 ns          5.32 ns       3.95 ns
Shortest re-fire period        16.7 ns   12.5 ns          16.7 ns       12.5 ns
Drain below INT in the reset   262.5 to  262.7 to         263.2 to      261.4 to
                               263.5 mV  264.0 mV         264.5 mV      263.0 mV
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
the transistors, without mismatch, on the same clone (`signoff sim
flow/crossings.toml trimrange_schematic trimrange --corner
slow_mim_low,fast_mim_high --samples 0`). On the schematic with its wire
loads the spare is 17.6% below and 9.5% above at slow_mim_low, and
13.7% below and 33.1% above at fast_mim_high. The extracted core keeps
15.3% and 11.9%, and 12.7% and 34.0%.

4. Nonlinearity at the crossings
================================

The linearity bench ran once at each crossing of 1.75 V and 1.85 V with 0 C
and 70 C at the three processes, on the circuit of commit e19dda8, with
`signoff sim signoff/twilight_tally.toml linearity --corner typical,slow,fast
--at vdd=1.75,1.85 --at temp=0,70 -j 8` (scratch run, 12 runs of 227 s to
293 s). The bench picks the tester's code of the process at 27 C and 1.8 V,
12 at typical, 7 at slow and 20 at fast, and fits the count rate at 2, 5, 10,
20, 50, 100 and 200 nA with slope and intercept free and weights of the
inverse square of the rate.

=========  =====  ======  ============  ===============
Process    Temp   Supply  Nonlinearity  Rise of charge
                                        per count
=========  =====  ======  ============  ===============
typical    0 C    1.75 V  1.32%         3.00%
typical    0 C    1.85 V  1.13%         2.52%
typical    70 C   1.75 V  1.60%         4.49%
typical    70 C   1.85 V  1.41%         4.09%
slow       0 C    1.75 V  1.53%         3.32%
slow       0 C    1.85 V  1.32%         2.80%
slow       70 C   1.75 V  1.81%         5.00%
slow       70 C   1.85 V  1.62%         4.50%
fast       0 C    1.75 V  1.11%         2.76%
fast       0 C    1.85 V  0.94%         2.33%
fast       70 C   1.75 V  1.39%         4.25%
fast       70 C   1.85 V  1.23%         3.88%
=========  =====  ======  ============  ===============

Every crossing meets the 2% of the specification. The detector lags most at
70 C and 1.75 V, and most of all at slow, where the project's row
nonlinearity_slow_hot runs the bench in CI (1.81% in the clean-clone CI of
e19dda8). Before the change of design note 1.38 that crossing read 2.22%.
