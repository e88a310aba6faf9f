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

Xcore   in vbdi vrst t0 t1 t2 t3 t4 pulse vdd 0 tally_core

* INT is held at mid-swing for the operating point, so the input node starts at
* its average bias. From VRST it starts a few mV off and settles over about
* 7 us (20 pF over the input device's gm), which read the first periods up to
* 1% long. The one-shot starts cleared.
.ic v(xcore.int)=0.64 v(xcore.xreset_q)=0

.include benches/trimrange.inc
.end
