* offset.sp: input offset current from the INT slope at rest
* ==============================================================================
* offset.sp
* Offset current at zero input from INT slopes
* ==============================================================================

.include cells/tally_core.spice
.include cells/tally_afe.spice
.include benches/tally_bench.inc
.option method=gear reltol=1e-5 vntol=1e-9 abstol=1e-15

.param ipd=0

Xsupply vdd 0 tally_supply
Xrefs   vbdi vrst 0 tally_refs
Xtrim   trim0 trim1 trim2 trim3 trim4 0 tally_trim code=13

* Photodiode without its shunt, so only the channel's own leakage is seen
Iph  pd 0 {ipd}
Cpd  pd 0 20p
Rtin tin 0 1k
Rtest test 0 1k
Xafe pd tin test vbdi vrst trim0 trim1 trim2 trim3 trim4 pulse vdd 0 tally_afe
Cpulse pulse 0 60f

* Each run starts from its own operating point with INT in mid-swing.
.ic v(xafe.xcore.int)=0.65 v(xafe.xcore.xreset.q)=0

.control
set num_threads=1
save v(xafe.xcore.int) v(pulse)

* Zero input
alterparam ipd=0
reset
tran 0.5u 3m 0 2u
meas tran zero_a find v(xafe.xcore.int) at=1m
meas tran zero_b find v(xafe.xcore.int) at=2m
meas tran zero_c find v(xafe.xcore.int) at=3m
meas tran zero_pulse max v(pulse)
let slope_zero_1 = (zero_b - zero_a)/1m
let slope_zero_2 = (zero_c - zero_b)/1m

* Known input of 50 pA
alterparam ipd=50p
reset
tran 0.5u 3m 0 2u
meas tran known_a find v(xafe.xcore.int) at=1m
meas tran known_b find v(xafe.xcore.int) at=2m
meas tran known_c find v(xafe.xcore.int) at=3m
meas tran known_pulse max v(pulse)
let slope_known_1 = (known_b - known_a)/1m
let slope_known_2 = (known_c - known_b)/1m

* The known input calibrates the capacitance on INT.
let slope_zero  = (slope_zero_1 + slope_zero_2)/2
let slope_known = (slope_known_1 + slope_known_2)/2
let cint_ff = 1e15*(-50p)/(slope_known - slope_zero)
let i_pa = 1e12*(-slope_zero)*cint_ff*1e-15
let drift_zero_pct  = 100*abs(slope_zero_2 - slope_zero_1)/abs(slope_zero)
let drift_known_pct = 100*abs(slope_known_2 - slope_known_1)/abs(slope_known)
echo "cint_ff = $&cint_ff"
echo "drift_zero_pct = $&drift_zero_pct"
echo "drift_known_pct = $&drift_known_pct"
echo "i_pa = $&i_pa"
.endc
.end
