* detector.sp: trip overshoot and delay at three ramp rates
* ==============================================================================
* detector.sp
* Detector overshoot and delay against ramp rate
* ==============================================================================

.include cells/tally_detect.spice
.include cells/tally_reset.spice
.include benches/tally_bench.inc
.option method=gear trtol=1

Xsupply vdd 0 tally_supply
Xrefs   vbdi vrst 0 tally_refs
XCvbdi  vbdi 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ------------------------------------------------------------------------------
* Ramps of 2, 20 and 200 nA on 364 fF
* ------------------------------------------------------------------------------
* Each detector drives a one-shot whose switch works into its own held node.
Cr1 int1 0 364f
Ir1 int1 0 2n
Xdet1 int1 vbdi trig1 vdd 0 tally_detect
Xrst1 trig1 load1 load1 vrst vbdi pulse1 vdd 0 tally_reset
Cl1 load1 0 364f

Cr2 int2 0 364f
Ir2 int2 0 PWL(0 20n 1.5u 20n 1.501u 0)
Xdet2 int2 vbdi trig2 vdd 0 tally_detect
Xrst2 trig2 load2 load2 vrst vbdi pulse2 vdd 0 tally_reset
Cl2 load2 0 364f

Cr3 int3 0 364f
Ir3 int3 0 PWL(0 200n 1.5u 200n 1.501u 0)
Xdet3 int3 vbdi trig3 vdd 0 tally_detect
Xrst3 trig3 load3 load3 vrst vbdi pulse3 vdd 0 tally_reset
Cl3 load3 0 364f

* Each ramp starts above the trip by about 15, 12 and 30 mV, enough to reach its
* steady slope. The slow ramp is given room because its trip moves by about
* 5 mV over the corners (fast trips lowest), and the fast ramps stop once past
* their trip so their nodes stay inside the rails. Each ramp has a detector of
* its own, so under mismatch the overshoots come from three different samples
* and the rise between them is not a lag.
.ic v(int1)=0.545 v(int2)=0.542 v(int3)=0.56 v(load1)=0.75 v(load2)=0.75 v(load3)=0.75

.control
set num_threads=1
save v(int1) v(int2) v(int3) v(trig1) v(trig2) v(trig3) v(vbdi)
save v(xdet1.a) v(xdet1.b) v(xdet3.a) v(xdet3.b)
tran 0.02n 4.5u 0 2n

* Trip at the falling edge of trig
meas tran tt1 when v(trig1)=0.9 fall=1 from=20n
meas tran tt2 when v(trig2)=0.9 fall=1 from=20n
meas tran tt3 when v(trig3)=0.9 fall=1 from=20n
meas tran vt1 find v(int1) at=tt1
meas tran vt2 find v(int2) at=tt2
meas tran vt3 find v(int3) at=tt3

* Balance of the preamplifier, where its outputs cross
meas tran tb1 when v(xdet1.a)=v(xdet1.b) rise=1 from=20n
meas tran tb3 when v(xdet3.a)=v(xdet3.b) rise=1 from=20n
meas tran vb1 find v(int1) at=tb1
meas tran vq3 find v(int3) at=tb3

* Slope of the 200 nA ramp over the 10 ns before its trip
meas tran va3 find v(int3) at={tt3 - 15n}
meas tran vb3 find v(int3) at={tt3 - 5n}

* The lag is the overshoot beyond that of the slowest ramp, as time on the fast ramp.
let overshoot_2n_mv   = 1000*(0.53 - vt1)
let overshoot_20n_mv  = 1000*(0.53 - vt2)
let overshoot_200n_mv = 1000*(0.53 - vt3)
let overshoot_rise_mv = overshoot_200n_mv - overshoot_2n_mv
let ramp_200n_mv_ns   = 1000*(va3 - vb3)/10
let lag_200n_ns       = overshoot_rise_mv/ramp_200n_mv_ns
echo "overshoot_2n_mv = $&overshoot_2n_mv"
echo "overshoot_20n_mv = $&overshoot_20n_mv"
echo "overshoot_200n_mv = $&overshoot_200n_mv"
echo "overshoot_rise_mv = $&overshoot_rise_mv"

* The preamplifier's delay is how far INT has run past its slow-ramp balance
* when the 200 nA ramp balances it. The starved stage takes the rest of the lag.
let preamp_delay_ns   = 1000*(vb1 - vq3)/ramp_200n_mv_ns
let starved_lag_ns    = lag_200n_ns - preamp_delay_ns
let trip_2n_mv        = 1000*vt1
echo "lag_200n_ns = $&lag_200n_ns"
echo "preamp_delay_ns = $&preamp_delay_ns"
echo "starved_lag_ns = $&starved_lag_ns"
echo "trip_2n_mv = $&trip_2n_mv"
.endc
.end
