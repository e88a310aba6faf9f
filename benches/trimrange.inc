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
set wr_singlescale
set wr_vecnames
save v(pulse)

* Code 0, then code 31 on the same sample. The post script takes the mean
* period over three periods after one start-up pulse, within 0.05% of five
* periods after two, and a 4 ns step agrees with 0.5 ns within 0.01%. Code 31
* reaches about 111 fC at slow, so its fifth pulse comes near 5 us.
tran 0.1n 6u 0 4n
wrdata trimrange_code0.dat v(pulse)

* The photocurrent, from the source itself, for the post script
let iph_na = 1e9*@i.xpd.iph[dc]
echo "iph_na = $&iph_na"

alterparam range_code=31
reset
tran 0.1n 8u 0 4n
wrdata trimrange_code31.dat v(pulse)
.endc
