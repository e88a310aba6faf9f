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
* One detector and its one-shot, whose switch resets the ramp, so the three
* ramps see the same mismatch sample and the run goes quiet after the trip.
.param ramp=2n start=0.56
Cint int 0 364f
Iramp int 0 {ramp}
Xdet int vbdi trig vdd 0 tally_detect
Xrst trig int int vrst vbdi pulse vdd 0 tally_reset
Cpulse pulse 0 50f

* Each ramp starts above the trip row's 550 mV and runs to about 450 mV, so a
* sample anywhere in the row, or well outside it, is measured. The 2 nA ramp
* once started at 537 mV and ended near 524 mV, and samples that tripped lower
* stopped the bench.
.ic v(int)={start} v(xrst.q)=0

.control
set num_threads=1
save v(int) v(xrst.q)

* The start of every ramp, as .param start, which a control script cannot read
set start_level = 0.56

* ------------------------------------------------------------------------------
* Trip on each ramp
* ------------------------------------------------------------------------------
* The step limit is under 0.03 mV of ramp at 20 and 200 nA. With 2 ns at 200 nA
* the lag read about 2 ns short (scratch runs at a 0.05 ns limit).
foreach rate 2 20 200
  if $rate = 2
    alterparam ramp=2n
    set tstop = 20.5u
    set tmax = 2n
  end
  if $rate = 20
    alterparam ramp=20n
    set tstop = 2.1u
    set tmax = 0.2n
  end
  if $rate = 200
    alterparam ramp=200n
    set tstop = 0.25u
    set tmax = 0.05n
  end
  reset
  tran 0.02n $tstop 0 $tmax

  * The trip is taken where the one-shot's latch sets. Once INT is reset,
  * trig rises again, often before it has fallen through half the supply.
  * A failed measure keeps its old value, so each starts out of range.
  let trip = -1
  meas tran trip when v(xrst.q)=0.9 rise=1 from=2n
  if trip < 0
    echo "error: the one-shot never fired on the $rate nA ramp"
    quit 1
  end

  * INT is read on its ramp and carried on to the trip, because the one-shot
  * kicks INT by a few mV as it fires, within the same time step.
  let upper = $start_level - 1e-3
  let lower = $start_level - 5e-3
  let t_upper = -1
  let t_lower = -1
  meas tran t_upper when v(int)=$&upper fall=1
  meas tran t_lower when v(int)=$&lower fall=1
  if t_lower <= t_upper
    echo "error: INT never ramped through $&lower V on the $rate nA ramp"
    quit 1
  end
  let slope = 4e-3/(t_lower - t_upper)
  let v_trip = lower - slope*(trip - t_lower)
  set v_trip_$rate = "$&v_trip"
  if $rate = 200
    let slope_mv_ns = 1e-6*slope
    set slope_200 = "$&slope_mv_ns"
  end
  destroy all
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The lag is the overshoot beyond that of the slowest ramp, as time on the fast ramp.
let overshoot_2n_mv   = 1000*(0.53 - $v_trip_2)
let overshoot_20n_mv  = 1000*(0.53 - $v_trip_20)
let overshoot_200n_mv = 1000*(0.53 - $v_trip_200)
let overshoot_rise_mv = overshoot_200n_mv - overshoot_2n_mv
let ramp_200n_mv_ns   = $slope_200
let lag_200n_ns       = overshoot_rise_mv/ramp_200n_mv_ns
echo "overshoot_2n_mv = $&overshoot_2n_mv"
echo "overshoot_20n_mv = $&overshoot_20n_mv"
echo "overshoot_200n_mv = $&overshoot_200n_mv"
echo "overshoot_rise_mv = $&overshoot_rise_mv"

let trip_2n_mv        = 1000*$v_trip_2
echo "lag_200n_ns = $&lag_200n_ns"
echo "trip_2n_mv = $&trip_2n_mv"
.endc
.end
