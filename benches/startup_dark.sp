* startup_dark.sp: power-up in the dark, then 100 nA
* ==============================================================================
* startup_dark.sp
* Power-up in the dark, then 100 nA from 50 us
* ==============================================================================

.include cells/tally_core.spice

* The steps of startup.sp held at 100 nA
.param istart=0 ione=100n itwo=100n
.param tfirst=50u tstep=2u tsettle=50u
.include benches/startup.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(pulse) v(monitor)
tran 0.1n 115u 0 4n uic
let iph = v(monitor)
wrdata startup_dark.dat v(vdd) v(pulse) iph
.endc
.end
