* trimrange.sp: charge per count at both ends of the trim range
* ==============================================================================
* trimrange.sp
* Charge per count at trim codes 0 and 31
* ==============================================================================

.include cells/tally_core.spice
.include benches/tally_bench.inc
* The solver's gmin across each of the hundred junctions on INT drew about
* 60 pA from it, which read as 3% low charge per count at 2 nA.
.option method=gear trtol=1 gmin=1e-15

.param range_code=0

Xsupply vdd 0 tally_supply
Xrefs   vbdi vrst 0 tally_refs
Xtrim   t0 t1 t2 t3 t4 0 tally_trim code={range_code}
Xpd     pd 0 tally_photodiode iph=100n
Rtin    tin 0 1k
Rtest   test 0 1k
Xmux    pd tin test vbdi vrst in vdd 0 tally_mux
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

* Code 0, then code 31 on the same sample. The mean period is taken over five
* periods after two start-up pulses. Code 31 at slow reaches 144 fC on the
* extracted core, a period of 1.44 us, so its eighth pulse can come after 12 us.
tran 0.1n 10u 0 2n
meas tran ta0 when v(pulse)=0.9 rise=3
meas tran tb0 when v(pulse)=0.9 rise=8
let q0_fc = 100e-9*(tb0 - ta0)/5*1e15
let low_spare_pct = 100*(1 - q0_fc/80)
echo "q0_fc = $&q0_fc"
echo "low_spare_pct = $&low_spare_pct"

alterparam range_code=31
reset
tran 0.1n 14u 0 2n
meas tran ta1 when v(pulse)=0.9 rise=3
meas tran tb1 when v(pulse)=0.9 rise=8
let q31_fc = 100e-9*(tb1 - ta1)/5*1e15
let high_spare_pct = 100*(q31_fc/80 - 1)
echo "q31_fc = $&q31_fc"
echo "high_spare_pct = $&high_spare_pct"
.endc
.end
