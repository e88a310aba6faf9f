* startup.sp: power-up and overload recovery
* ==============================================================================
* startup.sp
* Power-up at 100 nA and overload recovery
* ==============================================================================

.include cells/tally_core.spice
.include benches/tally_bench.inc
.option method=gear trtol=1

* Power-up at 100 nA, then steps to 2, 20 and 200 uA for 4 us each. The dark
* start is benches/startup_dark.sp, so each run stays under 10 minutes.
.param istart=100n ione=2u itwo=20u ithree=200u

* Supply ramp over 2 us through 1 ohm
Vsupply vdd_src 0 PWL(0 0 2u {vdd})
Rsupply vdd_src vdd 1
Xrefs   vbdi vrst 0 tally_refs
Xtrim   trim0 trim1 trim2 trim3 trim4 0 tally_trim code=13

* Bench photodiode with a stepped photocurrent
Iph  pd 0 PWL(0 {istart} 40u {istart} 40.1u 100n 60u 100n 60.1u {ione} 64u {ione}
+ 64.1u 100n 134u 100n 134.1u {itwo} 138u {itwo} 138.1u 100n 208u 100n 208.1u {ithree}
+ 212u {ithree} 212.1u 100n)
Cpd  pd 0 20p
Rpd  pd 0 10G

* The same steps in volts, one volt an ampere, for the post script
Bmonitor monitor 0 V = i(Vsense)
Vsense sense 0 0
Imirror 0 sense PWL(0 {istart} 40u {istart} 40.1u 100n 60u 100n 60.1u {ione} 64u {ione}
+ 64.1u 100n 134u 100n 134.1u {itwo} 138u {itwo} 138.1u 100n 208u 100n 208.1u {ithree}
+ 212u {ithree} 212.1u 100n)

Rtin tin 0 1k
Rtest test 0 1k
Xmux  pd tin test vbdi vrst in vdd 0 tally_mux
Xcore in vbdi vrst trim0 trim1 trim2 trim3 trim4 pulse vdd 0 tally_core
Cpulse pulse 0 60f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(pulse) v(monitor)

* The step limit is a 200th of the period at 100 nA, as in the channel bench,
* because the 100 nA stretches hold nearly all of the run.
tran 0.1n 285u 0 4n uic
let iph = v(monitor)
wrdata startup_overload.dat v(vdd) v(pulse) iph
.endc
.end
