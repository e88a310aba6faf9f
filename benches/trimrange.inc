* ==============================================================================
* trimrange.inc
* Sources and runs of the trim-range testbenches
* ==============================================================================

.param range_code=0

Xsupply vdd 0 tally_supply
Xrefs   vbdi vrst 0 tally_refs
Xtrim   t0 t1 t2 t3 t4 0 tally_trim code={range_code}
Xpd     pd 0 tally_photodiode iph=100n
Rtin    tin 0 1k
Rtest   test 0 1k
Xmux    pd tin test vbdi vrst in vdd 0 tally_mux
Cpulse  pulse 0 60f

.control
set num_threads=1
save v(pulse)

* Code 0, then code 31 on the same sample. The mean period is taken over three
* periods after one start-up pulse, within 0.05% of five periods after two, and
* a 4 ns step agrees with 0.5 ns within 0.01%. Code 31 reaches about 111 fC at
* slow, so its fifth pulse comes near 5 us.
tran 0.1n 6u 0 4n
meas tran ta0 when v(pulse)=0.9 rise=2
meas tran tb0 when v(pulse)=0.9 rise=5
let q0_fc = 100e-9*(tb0 - ta0)/3*1e15
let low_spare_pct = 100*(1 - q0_fc/80)
echo "q0_fc = $&q0_fc"
echo "low_spare_pct = $&low_spare_pct"

alterparam range_code=31
reset
tran 0.1n 8u 0 4n
meas tran ta1 when v(pulse)=0.9 rise=2
meas tran tb1 when v(pulse)=0.9 rise=5
let q31_fc = 100e-9*(tb1 - ta1)/3*1e15
let high_spare_pct = 100*(q31_fc/80 - 1)
echo "q31_fc = $&q31_fc"
echo "high_spare_pct = $&high_spare_pct"
.endc
