* trimrange.sp: charge per count at both ends of the trim range
* ==============================================================================
* trimrange.sp
* Charge per count at trim codes 0 and 31
* ==============================================================================

.include cells/tally_core.spice
.include benches/tally_bench.inc
.option method=gear trtol=1

Xsupply vdd 0 tally_supply
Xrefs   vbdi vrst 0 tally_refs

* Code 0
Xtrim0 t00 t01 t02 t03 t04 0 tally_trim code=0
Xpd0   pd0 0 tally_photodiode iph=100n
Rtin0  tin0 0 1k
Rtest0 test0 0 1k
Xmux0  pd0 tin0 test0 vbdi vrst in0 vdd 0 tally_mux
Xcore0 in0 vbdi vrst t00 t01 t02 t03 t04 pulse0 vdd 0 tally_core
Cp0    pulse0 0 60f

* Code 31
Xtrim1 t10 t11 t12 t13 t14 0 tally_trim code=31
Xpd1   pd1 0 tally_photodiode iph=100n
Rtin1  tin1 0 1k
Rtest1 test1 0 1k
Xmux1  pd1 tin1 test1 vbdi vrst in1 vdd 0 tally_mux
Xcore1 in1 vbdi vrst t10 t11 t12 t13 t14 pulse1 vdd 0 tally_core
Cp1    pulse1 0 60f

.ic v(xcore0.int)=0.74 v(xcore1.int)=0.74 v(xcore0.xreset.q)=0 v(xcore1.xreset.q)=0

.control
set num_threads=1
save v(pulse0) v(pulse1)
* Code 31 at slow reaches 144 fC on the extracted core, a period of 1.44 us,
* so the eighth pulse can come after 12 us.
tran 0.1n 16u 0 2n

* Mean period over five periods after two start-up pulses
meas tran ta0 when v(pulse0)=0.9 rise=3
meas tran tb0 when v(pulse0)=0.9 rise=8
meas tran ta1 when v(pulse1)=0.9 rise=3
meas tran tb1 when v(pulse1)=0.9 rise=8
let q0_fc  = 100e-9*(tb0 - ta0)/5*1e15
let q31_fc = 100e-9*(tb1 - ta1)/5*1e15
let low_spare_pct  = 100*(1 - q0_fc/80)
let high_spare_pct = 100*(q31_fc/80 - 1)
echo "q0_fc = $&q0_fc"
echo "q31_fc = $&q31_fc"
echo "low_spare_pct = $&low_spare_pct"
echo "high_spare_pct = $&high_spare_pct"
.endc
.end
