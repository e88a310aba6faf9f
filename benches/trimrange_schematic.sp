* trimrange_schematic.sp: trim range on the core schematic with its wire loads
* ==============================================================================
* trimrange_schematic.sp
* Charge per count at trim codes 0 and 31, schematic
* ==============================================================================

.include cells/tally_core_est.spice
.include benches/tally_bench.inc
* Charge is held to 0.1 aF, since the default chgtol of 10 fC is about ten
* trim steps. At typical the default gave the same charges within 0.1%.
.option method=gear trtol=1 gmin=1e-15 chgtol=1e-16

Xcore   in vbdi vrst t0 t1 t2 t3 t4 pulse vdd 0 tally_core_est

* Starts as the extracted core's deck does, INT at mid-swing and the one-shot
* cleared.
.ic v(xcore.int)=0.64 v(xcore.xreset.q)=0

.include benches/trimrange.inc
.end
