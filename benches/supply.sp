* supply.sp: supply current of the channel and its counter at 100 nA
* ==============================================================================
* supply.sp
* Supply current at 100 nA with the synthesised counter
* ==============================================================================

.include cells/tally_core.spice
.include cells/tally_afe.spice
.include benches/tally_bench.inc
.include build/synth/kit_cells.spice
.include build/synth/tally_counter.spice
.include benches/trim_code.inc
.option method=gear trtol=1

* Separate 1 ohm supplies, so the counter's share is seen apart
Vsupply_afe     afe_src 0 {vdd}
Rsupply_afe     afe_src vdd_afe 1
Vsupply_counter counter_src 0 {vdd}
Rsupply_counter counter_src vdd_counter 1
Xrefs   vbdi vrst 0 tally_refs
Xtrim   trim0 trim1 trim2 trim3 trim4 0 tally_trim code={trim_code}
Xpd     pd 0 tally_photodiode iph=100n
Rtin    tin 0 1k
Rtest   test 0 1k

Xafe pd tin test vbdi vrst trim0 trim1 trim2 trim3 trim4 pulse vdd_afe 0 tally_afe
Cpulse pulse 0 50f

* Counter pins, RST_N released at 0.2 us, K = 3, frame clock running
Vclk  clk_src 0 PULSE(0 {vdd} 2u 2n 2n 15.256789u 30.517578u)
Rclk  clk_src clk 50
Vrstn rstn_src 0 PWL(0 0 0.2u 0 0.201u {vdd})
Rrstn rstn_src rst_n 1k
Vk0   k0_src 0 {vdd}
Vk1   k1_src 0 {vdd}
Rk0   k0_src k0 1k
Rk1   k1_src k1 1k
Rk2   k2 0 1k
Rk3   k3 0 1k

Xcounter clk rst_n pulse k0 k1 k2 k3 count0 count1 count2 count3 count4 count5
+ count6 count7 count8 count9 count10 count11 count12 count13 count14 count15
+ frame ovf vdd_counter 0 tally_counter_gates

* Logic loads on the outputs
Cload0 count0 0 5f
Cload1 count1 0 5f
Cloadf frame 0 5f

.ic v(xafe.xcore.int)=0.74 v(xafe.xcore.xreset.q)=0

.control
set num_threads=1
save v(pulse) i(vsupply_afe) i(vsupply_counter)
tran 0.1n 6.5u 0 8n

* Mean currents over four whole periods after the start-up pulse
* The gate netlist sets the run time, so the step limit is coarser than in the
* charge benches. A current needs no better than 1% of the period.
meas tran ta when v(pulse)=0.9 rise=2
meas tran tb when v(pulse)=0.9 rise=6
meas tran iafe avg i(vsupply_afe) from=ta to=tb
meas tran icounter avg i(vsupply_counter) from=ta to=tb
let idd_afe_ua = -1e6*iafe
let idd_counter_ua = -1e6*icounter
let idd_ua = idd_afe_ua + idd_counter_ua
echo "idd_afe_ua = $&idd_afe_ua"
echo "idd_counter_ua = $&idd_counter_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
