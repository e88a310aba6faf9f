===========================
twilight-tally corner runs
===========================

1. Channel over process, supply and temperature
===============================================

`make corners` runs the channel bench (one k = 3 frame at 100 nA after a frame
on the tester, trim code 11) on the extracted core over the three processes,
1.75 V and 1.85 V, and 0 C and 70 C. The runs below were made on a clean
clone of commit 25897a0 (`make corners`, 860 s on 8 cores), with the
detector's pair of 14/0.5 um and the hold-off of design note 1.39. Start-up
is the time of the first PULSE after the supply is up, and the longest reset
is the widest PULSE of the run. The carry
error is the first frame on the photodiode against the tester's rate and the
carried residue. The target exits non-zero, because the count_typical row is
judged at every point of the run, where it holds only at typical.

=========  =====  ======  =====  ===========  ===========  ========  ==========
Process    Temp   Supply  Count  Count error  Carry error  Start-up  Longest
                                                           (us)      reset (ns)
=========  =====  ======  =====  ===========  ===========  ========  ==========
typical    0 C    1.75 V  304    0            -1           0.458     4.22
typical    0 C    1.85 V  304    0            0            0.458     3.88
typical    70 C   1.75 V  306    0            0            0.458     4.56
typical    70 C   1.85 V  305    0            0            0.457     4.17
slow       0 C    1.75 V  282    0            -1           0.493     5.09
slow       0 C    1.85 V  281    0            -1           0.492     4.49
slow       70 C   1.75 V  284    0            0            0.492     5.37
slow       70 C   1.85 V  284    0            0            0.490     4.84
fast       0 C    1.75 V  327    0            0            0.427     3.59
fast       0 C    1.85 V  326    0            0            0.427     3.27
fast       70 C   1.75 V  329    0            0            0.425     3.98
fast       70 C   1.85 V  328    0            0            0.425     3.67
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
tt, 27 C and 1.8 V, on a clean clone of commit 25897a0 (`make mismatch`,
778 s on 8 cores).

======  =====  ===========  ===========  ========  ==========
Sample  Count  Count error  Carry error  Start-up  Longest
                                         (us)      reset (ns)
======  =====  ===========  ===========  ========  ==========
1       309    0            0            0.446     4.36
2       297    0            0            0.480     4.12
3       304    0            -1           0.457     4.14
4       306    0            0            0.453     4.06
5       306    0            -1           0.450     4.12
6       312    0            0            0.440     4.13
7       309    0            0            0.441     4.16
8       298    0            -1           0.478     4.02
9       307    0            0            0.453     4.01
10      306    0            0            0.453     4.29
======  =====  ===========  ===========  ========  ==========

The samples share the trim code of the nominal circuit, so their counts spread
by the untrimmed mismatch of the charge per count (297 to 312, one sigma of
4.7), and every one lies within the 296 to 314 of the typical row at this
code. The detector's input offset sets most of that spread (design notes,
note 1.39). The layout's change reordered the extracted netlist, so these
samples are new draws, not those of earlier runs. Each part
is trimmed at test, which these samples are not, and make model trims ten
samples with the tester (design notes, note 1.34). Every carry error is
within its row.

3. Block benches at the crossing corners
========================================

The block benches ran once at the corners where process and passives or
temperature and supply pull apart. They are defined in `flow/crossings.toml`
and were run on a clean clone of commit 25897a0 with
`signoff sim flow/crossings.toml levels detector capdac reset --corner
slow,fast_low_supply,slow_mim_low,fast_mim_high -j 8`. The levels, detector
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
Detector trip at 2 nA          528.4 mV  529.2 mV         528.4 mV      530.2 mV
Detector overshoot rise        2.6 mV    2.2 mV           2.6 mV        2.7 mV
Detector lag at 200 nA         5.6 ns    4.7 ns           5.6 ns        5.8 ns
Capacitance at code 0          113.6 fF  91.0 fF          94.8 fF       110.2 fF
Capacitance at code 31         270.9 fF  180.0 fF         181.9 fF      269.1 fF
PULSE width                    4.49 to   3.26 to          4.49 to       3.26 to
                               5.35 ns   3.97 ns          5.35 ns       3.97 ns
Shortest re-fire period        23.0 ns   17.6 ns          23.0 ns       17.7 ns
Drain below INT in the reset   261.5 to  261.5 to         262.1 to      260.4 to
                               262.7 mV  262.7 mV         263.6 mV      261.8 mV
=============================  ========  ===============  ============  =============

Every block works at every crossing corner, and the design rules of the
project (photodiode bias, reset overdrive and on-resistance, PULSE width,
re-fire period and the drain held below INT) hold at each. The detector's lag
misses its 5 ns at three of the four crossing corners, as at the three
corners (design notes, notes 1.30 and 1.39). The photodiode bias is taken
with the input device drawn as 8 fingers of 5 um (failure note 1.18). The
reset bench sets its own supply and temperature at each hold point, so
fast_low_supply repeats the fast corner there but for the passives. The
shortest re-fire period, 17.6 ns, is at the fast corners.

The trim range benches ran at the two corners where the MIM pulls against
the transistors, without mismatch, on the same clone (`signoff sim
flow/crossings.toml trimrange_schematic trimrange --corner
slow_mim_low,fast_mim_high --samples 0`). On the schematic with its wire
loads the spare is 15.5% below and 11.7% above at slow_mim_low, and
11.8% below and 35.0% above at fast_mim_high. The extracted core keeps
13.4% and 13.7%, and 11.3% and 35.4%.

4. Nonlinearity at the crossings
================================

The linearity bench ran once at each crossing of 1.75 V and 1.85 V with 0 C
and 70 C at the three processes, on a clean clone of commit 25897a0, with
`signoff sim signoff/twilight_tally.toml linearity --corner typical,slow,fast
--at vdd=1.75,1.85 --at temp=0,70 -j 8` (12 runs of 215 s to 233 s, 450 s
in all). The bench picks the tester's code of the process at 27 C and 1.8 V,
11 at typical, 6 at slow and 18 at fast, and fits the count rate at 2, 5, 10,
20, 50, 100 and 200 nA with slope and intercept free and weights of the
inverse square of the rate.

=========  =====  ======  ============  ===============
Process    Temp   Supply  Nonlinearity  Rise of charge
                                        per count
=========  =====  ======  ============  ===============
typical    0 C    1.75 V  1.27%         2.86%
typical    0 C    1.85 V  1.09%         2.32%
typical    70 C   1.75 V  1.60%         4.39%
typical    70 C   1.85 V  1.43%         3.88%
slow       0 C    1.75 V  1.52%         3.17%
slow       0 C    1.85 V  1.31%         2.60%
slow       70 C   1.75 V  1.86%         4.79%
slow       70 C   1.85 V  1.65%         4.20%
fast       0 C    1.75 V  1.07%         2.62%
fast       0 C    1.85 V  0.88%         2.06%
fast       70 C   1.75 V  1.37%         4.13%
fast       70 C   1.85 V  1.20%         3.66%
=========  =====  ======  ============  ===============

Every crossing meets the 2% of the specification. The detector lags most at
70 C and 1.75 V, and most of all at slow, where the project's row
nonlinearity_slow_hot runs the bench in CI (1.86% in the clean-clone CI of
25897a0). Before the change of design note 1.38 that crossing read 2.22%.

5. Trim range over thirty samples
=================================

The trim range benches ran over thirty fixed-seed mismatch samples at each
corner on a clean clone of commit 25897a0, with `signoff sim
signoff/twilight_tally.toml trimrange_schematic trimrange --corner
typical,slow,fast --samples 30 -j 8` (528 s on 8 cores). CI runs these
thirty at fast on the schematic (row trim_high_schematic_fast) and the first
ten at every corner. The following table gives the least spare, and the mean
and one sigma over the thirty samples, of each end against the 5% of the
specification.

=============  ==========  ====================  ====================  ====================
End            View        Typical               Slow                  Fast
=============  ==========  ====================  ====================  ====================
Below code 0   schematic   10.2% (13.7%, 1.5)    6.7% (10.3%, 1.6)     13.6% (17.1%, 1.5)
Above code 31  schematic   17.9% (22.4%, 2.2)    28.8% (33.5%, 2.8)    6.3% (10.3%, 2.0)
Below code 0   extracted   10.3% (12.2%, 1.2)    6.1% (8.1%, 1.3)      14.5% (16.3%, 1.2)
Above code 31  extracted   20.7% (23.9%, 1.7)    31.5% (35.6%, 2.2)    8.1% (11.1%, 1.6)
=============  ==========  ====================  ====================  ====================

Every sample holds at every corner on both views. The tightest ends are code
31 at fast on the schematic and code 0 at slow on the extracted core, each
about 2.5 sigma above 5%. The spread comes from the detector's input offset
(design notes, note 1.39). Each run's PULSE periods agreed within 2%, so no
sample fired twice in a count.
