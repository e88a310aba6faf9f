* channel.sp: whole channel with the counter over one k = 3 frame
* ==============================================================================
* channel.sp
* Whole channel and frame counter, first k = 3 frame after TEST
* ==============================================================================

.include cells/tally_core.spice
.include benches/tally_bench.inc
.include benches/counter_cosim.inc
.include benches/trim_code.inc
* The solver's gmin across each of the hundred junctions on INT drew about
* 60 pA from it, which read as 3% low charge per count at 2 nA.
.option method=gear trtol=1 gmin=1e-15 reltol=2e-3

Xsupply vdd 0 tally_supply
Xrefs   vbdi vrst 0 tally_refs
Xtrim   trim0 trim1 trim2 trim3 trim4 0 tally_trim code={trim_code}

* Bench photodiode
* 200 nA while TEST is high, so a dump that leaks into INT moves the tester's
* rate. It falls to 100 nA 33 us before TEST drops, five time constants of the
* photodiode node, and goes dark at the frame edge that ends the first frame,
* so a window that lags the frame would count too few.
Iph pd 0 PWL(0 200n 30u 200n 30.001u 100n 307.17578u 100n 307.17678u 0)
Cpd pd 0 20p
Rpd pd 0 10G

* Tester, 100 nA on TIN with TEST high from the start
* TEST and the tester's source drop exactly at the frame edge that starts the
* first frame, so it is the first frame on the photodiode.
Itest tin 0 PWL(0 100n 63.03516u 100n 63.03616u 0)
Ctin  tin 0 10p
Rtin  tin 0 10G
Vtest test_src 0 PWL(0 {vdd} 63.03516u {vdd} 63.03616u 0)
Rtest test_src test 1k

Xmux  pd tin test vbdi vrst in vdd 0 tally_mux
Xcore in vbdi vrst trim0 trim1 trim2 trim3 trim4 pulse vdd 0 tally_core
Cpulse pulse 0 50f

* ------------------------------------------------------------------------------
* Counter pins
* ------------------------------------------------------------------------------
* 32.768 kHz frame clock with 2 ns edges through 50 ohm, first edge at 2 us
Vclk  clk_src 0 PULSE(0 {vdd} 2u 2n 2n 15.256789u 30.517578u)
Rclk  clk_src clk 50

* RST_N released at 1 us, K = 3
Vrstn rstn_src 0 PWL(0 0 1u 0 1.001u {vdd})
Rrstn rstn_src rst_n 1k
Vk0   k0_src 0 {vdd}
Vk1   k1_src 0 {vdd}
Rk0   k0_src k0 1k
Rk1   k1_src k1 1k
Rk2   k2 0 1k
Rk3   k3 0 1k

Xcounter clk rst_n pulse k0 k1 k2 k3 count0 count1 count2 count3 count4 count5
+ count6 count7 count8 count9 count10 count11 count12 count13 count14 count15
+ frame ovf vdd 0 tally_counter_rtl

* INT is held at mid-swing for the operating point, so the input node starts at
* its average bias. From VRST it starts a few mV off and settles over about
* 7 us (20 pF over the input device's gm), which read the first periods up to
* 1% long.
.ic v(xcore.int)=0.64 v(xcore.xreset.q)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pulse) v(clk) v(frame) v(count0) v(count1) v(count2) v(count3) v(count4)
+ v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
+ v(count12) v(count13) v(count14) v(count15)

* Baseline at the third clock edge, frame edge at the 11th, strobe two clock
* periods later. The 4 ns step limit reads the PULSE period 0.24% short of a
* 1.6 ns limit, under one count in a frame. An 8 ns limit with reltol 2e-3
* moved it by 0.015% more and took 18% less time (scratch runs of the first
* 120 us at fast), which brings the run close to 10 minutes in CI.
tran 0.1n 370u 0 8n
wrdata channel.dat v(pulse) v(clk) v(frame) v(count0) v(count1) v(count2)
+ v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9)
+ v(count10) v(count11) v(count12) v(count13) v(count14) v(count15)
.endc
.end
