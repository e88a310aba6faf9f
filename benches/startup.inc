* ==============================================================================
* startup.inc
* Power-up and photocurrent steps of the start-up benches
* ==============================================================================

* The deck sets istart (until tfirst), then ione and itwo for tstep each, both
* followed by tsettle at 100 nA.
.include benches/tally_bench.inc
.include benches/trim_code.inc
* The solver's gmin across each of the hundred junctions on INT drew about
* 60 pA from it, which read as 3% low charge per count at 2 nA.
.option method=gear trtol=1 gmin=1e-15

.param t1 = {tfirst}
.param t2 = {t1 + tstep + tsettle}

* Supply ramp over 2 us through 1 ohm
Vsupply vdd_src 0 PWL(0 0 2u {vdd})
Rsupply vdd_src vdd 1
Xrefs   vbdi vrst 0 tally_refs
Xtrim   trim0 trim1 trim2 trim3 trim4 0 tally_trim code={trim_code}

* Bench photodiode with a stepped photocurrent
Iph  pd psense PWL(0 {istart} {t1} {istart} {t1 + 0.1u} {ione} {t1 + tstep} {ione}
+ {t1 + tstep + 0.1u} 100n {t2} 100n {t2 + 0.1u} {itwo} {t2 + tstep} {itwo}
+ {t2 + tstep + 0.1u} 100n)
Vsense psense 0 0
Cpd  pd 0 20p
Rpd  pd 0 10G

* The photocurrent in volts, one volt an ampere, for the post script
Bmonitor monitor 0 V = i(Vsense)

Rtin tin 0 1k
Rtest test 0 1k
Xmux  pd tin test vbdi vrst in vdd 0 tally_mux
Xcore in vbdi vrst trim0 trim1 trim2 trim3 trim4 pulse vdd 0 tally_core
Cpulse pulse 0 60f
