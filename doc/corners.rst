===========================
twilight-tally corner runs
===========================

1. Channel over process, supply and temperature
===============================================

`make corners` runs the channel bench (one k = 3 frame at 100 nA after a frame
on the tester, trim code 10) on the extracted core over the three processes,
1.75 V and 1.85 V, and 0 C and 70 C. The runs below were made on commit
89c06ba (`make corners`, 1,576 s on 8 cores, shared with `make mismatch`).
Start-up is the time of the first PULSE after the supply is up, and the
longest reset is the widest PULSE of the run. The carry error is the first
frame on the photodiode against the tester's rate and the carried residue.

=========  =====  ======  =====  ===========  ===========  =======  ==========
Process    Temp   Supply  Count  Count error  Carry error  Start-up Longest
                                                           (us)     reset (ns)
=========  =====  ======  =====  ===========  ===========  =======  ==========
typical    0 C    1.75 V  293    0            -1           0.803    4.18
typical    0 C    1.85 V  295    0            -2           0.792    3.73
typical    70 C   1.75 V  309    0            -1           0.757    4.53
typical    70 C   1.85 V  311    0            -1           0.748    4.14
slow       0 C    1.75 V  244    0            -2           0.966    5.03
slow       0 C    1.85 V  247    0            -2           0.950    4.44
slow       70 C   1.75 V  281    0            -2           0.828    5.31
slow       70 C   1.85 V  283    0            -2           0.819    4.79
fast       0 C    1.75 V  329    0            -1           0.713    3.56
fast       0 C    1.85 V  332    0            -1           0.703    3.24
fast       70 C   1.75 V  333    0            -1           0.702    3.96
fast       70 C   1.85 V  336    0            -1           0.692    3.66
=========  =====  ======  =====  ===========  ===========  =======  ==========

Every frame count equals the PULSE edges in its window, and every count lies
within the 244 to 407 of the specification, the slow corner at 0 C and 1.75 V
on its lower bound. The carry errors of -2 are failures of these runs. They
were made while the photodiode dump was still drawn with wider fingers than
the input device (design notes, failure note 1.18). With the dump given the
input device's fingers the typical corner reads a carry error of 0 and 306
counts (channel bench, commit a850b8b). The corners were not run again after
that change.

2. Mismatch at typical
======================

`make mismatch` runs the same bench over ten fixed-seed mismatch samples at
tt, 27 C and 1.8 V, on commit 89c06ba (`make mismatch`, 1,579 s on 8 cores).

======  =====  ===========  ===========  ========  ==========
Sample  Count  Count error  Carry error  Start-up  Longest
                                         (us)      reset (ns)
======  =====  ===========  ===========  ========  ==========
1       306    0            -2           0.761     4.13
2       318    0            -1           0.733     3.94
3       324    0            -1           0.716     4.18
4       288    0            -2           0.815     4.02
5       337    0            -2           0.687     4.09
6       301    0            -1           0.777     4.16
7       274    0            -1           0.858     4.09
8       307    0            -2           0.756     4.15
9       302    0            -1           0.774     4.01
10      315    0            -1           0.740     4.11
======  =====  ===========  ===========  ========  ==========

The samples share the trim code of the nominal circuit, so their counts spread
by the untrimmed mismatch of the charge per count (274 to 337, one sigma of
17.9). Six of the ten samples fall outside the 296 to 314 of the typical
row at this code. Each part is trimmed at test, which these samples are not,
and the trim bench checks the trimmed charge of the nominal circuit only. The
carry errors of -2 have the cause given in section 1.

3. Block benches at the crossing corners
========================================

The block benches ran once at the corners where process and passives or
temperature and supply pull apart. They are defined in `flow/crossings.toml`
and were run on commit f95e7ca with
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
Detector trip at 2 nA          530.1 mV  525.6 mV         530.1 mV      529.6 mV
Detector overshoot rise        19.9 mV   2.0 mV           19.9 mV       2.1 mV
Detector lag at 200 nA         44.0 ns   4.6 ns           44.0 ns       4.6 ns
Capacitance at code 0          92.7 fF   80.3 fF          88.8 fF       84.8 fF
Capacitance at code 31         386.4 fF  261.2 fF         262.9 fF      384.7 fF
PULSE width                    4.44 to   3.24 to          4.43 to       3.24 to
                               5.47 ns   4.08 ns          5.48 ns       4.07 ns
Shortest re-fire period        17.1 ns   12.9 ns          17.1 ns       12.9 ns
Injection on INT               -2.1 to   -2.9 to          -2.5 to       -2.4 to
                               -3.2 mV   -4.1 mV          -3.7 mV       -3.5 mV
=============================  ========  ===============  ============  =============

Every block works at every crossing corner, and the design rules of the
project (photodiode bias, reset overdrive and on-resistance, PULSE width and
re-fire period) hold at each. The photodiode bias was taken with the input
device's schematic of 8 fingers of 5 um. With the 24 fingers of 1.67 um that
are drawn it is 44.9 mV at slow, below the 50 mV rule (failure note 1.18).
The reset bench sets its own supply and temperature at each hold point, so
fast_low_supply repeats fast_mim_high there but for the passives.

The detector bench first failed at fast_low_supply, where the 2 nA ramp did
not reach the trip within its 1.6 us run, because the trip sits 4.4 mV lower
at ff, 70 C, 1.75 V than at 1.85 V (detector, run crossings_blocks). The slow
ramp now starts 15 mV above the trip and runs 4.5 us, and the fast ramps stop
once past their trip. The capacitance of the trim array moves with the MIM
corner as expected. The capdac bench carries none of the wiring of the drawn
core, so its spare is taken from the trim-range runs on the extracted core
instead.
