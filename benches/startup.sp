* startup.sp: power-up and overload recovery
* ==============================================================================
* startup.sp
* Power-up at 100 nA and overload recovery
* ==============================================================================

.include cells/tally_core.spice

* Power-up at 100 nA, then steps to 20 and 200 uA. The photodiode recovers
* from an overload with a time constant of 20 pF over the input device's gm,
* about 7 us at 100 nA, so 50 us at 100 nA holds the settling and the periods
* it is judged against.
.param istart=100n ione=20u itwo=200u
.param tfirst=50u tstep=2u tsettle=50u
.include benches/startup.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(pulse) v(monitor)

* The step limit is a 200th of the period at 100 nA, as in the channel bench,
* because the 100 nA stretches hold nearly all of the run.
tran 0.1n 154u 0 4n uic
let iph = v(monitor)
wrdata startup_overload.dat v(vdd) v(pulse) iph
.endc
.end
