* core.sp: untrimmed charge per count of the core at code 16
* ==============================================================================
* core.sp
* Charge per count of the core alone at code 16
* ==============================================================================

.include cells/tally_core.spice
.include benches/tally_bench.inc
* The solver's gmin across each of the hundred junctions on INT drew about
* 60 pA from it, which read as 3% low charge per count at 2 nA.
.option method=gear trtol=1 gmin=1e-15

Xsupply vdd 0 tally_supply
Xrefs   vbdi vrst 0 tally_refs
Xtrim   t0 t1 t2 t3 t4 0 tally_trim code=16
Xpd     in 0 tally_photodiode iph=100n
Xcore   in vbdi vrst t0 t1 t2 t3 t4 pulse vdd 0 tally_core
Cpulse  pulse 0 60f

* INT is held at mid-swing for the operating point, so the input node starts at
* its average bias. From VRST it starts a few mV off and settles over about
* 7 us (20 pF over the input device's gm), which read the first periods up to
* 1% long.
.ic v(xcore.int)=0.64 v(xcore.xreset.q)=0

.control
set num_threads=1
save v(pulse)
tran 0.1n 12u 0 2n

* Mean period over five periods after two start-up pulses
meas tran ta when v(pulse)=0.9 rise=3
meas tran tb when v(pulse)=0.9 rise=8
let q16_fc = 100e-9*(tb - ta)/5*1e15
echo "q16_fc = $&q16_fc"
.endc
.end
