* reset.sp: one-shot width, overload period, restart level and drain hold
* ==============================================================================
* reset.sp
* One-shot timing, restart and drain hold of the core at the hold points
* ==============================================================================

.include cells/tally_core.spice
.include benches/tally_bench.inc
.include benches/trim_code.inc
* The solver's gmin across each of the hundred junctions on INT drew about
* 60 pA from it, which read as 3% low charge per count at 2 nA.
.option method=gear trtol=1 gmin=1e-15

Xsupply vdd 0 tally_supply
Xrefs   vbdi vrst 0 tally_refs
Xtrim   trim0 trim1 trim2 trim3 trim4 0 tally_trim code={trim_code}

* The core at the tester's code, fed through IN
.param iint=100n
Iin   in 0 {iint}
Xcore in vbdi vrst trim0 trim1 trim2 trim3 trim4 pulse vdd 0 tally_core
Cpulse pulse 0 50f

.ic v(xcore.int)=0.6 v(xcore.xreset.q)=0

.control
set num_threads=1
save v(xcore.int) v(xcore.drain) v(pulse)

* ------------------------------------------------------------------------------
* Points
* ------------------------------------------------------------------------------
* Nominal point first, then the four hold points
let temps = vector(5)
let vdds  = vector(5)
let temps[0] = 27
let vdds[0]  = 1.80
let temps[1] = 0
let vdds[1]  = 1.75
let temps[2] = 0
let vdds[2]  = 1.85
let temps[3] = 70
let vdds[3]  = 1.75
let temps[4] = 70
let vdds[4]  = 1.85

let width_max = 0
let width_min = 1e3
let period_min = 1e3
let held_min = 1e3

foreach point 0 1 2 3 4
  let temperature = temps[$point]
  let supply = vdds[$point]

  * --------------------------------------------------------------------------
  * Normal run at 100 nA
  * --------------------------------------------------------------------------
  * The temperature is set after the reset, because a reset restores the deck's own.
  alterparam vdd=$&supply
  alterparam iint=100n
  reset
  option temp=$&temperature
  * The ramps take the 1 ns limit and the edges take the steps that the
  * truncation error asks for: against a 0.1 ns limit the widths moved by
  * 0.01 ns at most and the run took 100 s against 222 s (scratch run, typical).
  tran 0.02n 2.2u 0 1n

  * Second reset pulse of the run
  * A failed measure keeps its old value, so each starts from an impossible one.
  let ton = -1
  let toff = -1
  let vend = -1
  let vone = -1
  let vtwo = -1
  meas tran ton when v(pulse)=0.9 rise=2
  meas tran toff when v(pulse)=0.9 fall=2
  meas tran vend find v(xcore.int) at={toff - 1n}
  meas tran vone find v(xcore.int) at={toff + 6n}
  meas tran vtwo find v(xcore.int) at={toff + 10n}
  if (ton lt 0) or (toff le ton) or (vend lt 0) or (vone lt 0) or (vtwo lt 0)
    echo "error: second reset pulse at point $point was not measured"
    quit 1
  end

  * Halfway through the pulse INT is at VRST, and the input device's drain
  * must still be at the trip level, cut off from INT by the drain switch.
  let vint_mid = -1
  let vdrain_mid = -1
  meas tran vint_mid find v(xcore.int) at={(ton + toff)/2}
  meas tran vdrain_mid find v(xcore.drain) at={(ton + toff)/2}
  if (vint_mid lt 0) or (vdrain_mid lt 0)
    echo "error: INT and the drain were not read during the reset at point $point"
    quit 1
  end
  let held_mv = 1000*(vint_mid - vdrain_mid)
  echo "drain_held_mv_$point = $&held_mv"
  if held_mv lt held_min
    let held_min = held_mv
  end

  * The step is read on the ramp line drawn back to the falling edge. It holds
  * the switch's injection and the drain's share of INT once the drain switch
  * closes, so INT is read after that.
  let width_ns = 1e9*(toff - ton)
  let settle_mv = 1000*(0.75 - vend)
  let restart_mv = 1000*(0.75 - (vone + 1.5*(vone - vtwo)))
  echo "width_ns_$point = $&width_ns"
  echo "settle_mv_$point = $&settle_mv"
  echo "v_restart_mv_$point = $&restart_mv"
  if width_ns gt width_max
    let width_max = width_ns
  end
  if width_ns lt width_min
    let width_min = width_ns
  end

  * --------------------------------------------------------------------------
  * Overload, trig held asserted by 200 uA
  * --------------------------------------------------------------------------
  * IN and INT are pulled down to the junction clamps between pulses, so trig
  * stays asserted and the period is set by the one-shot alone.
  alterparam iint=200u
  reset
  option temp=$&temperature
  * At slow, 0 C, 1.75 V the detector first fires after about 220 ns, because
  * its starved node carries its extracted wiring, so the run is 500 ns.
  tran 0.02n 500n 0 0.1n

  * Rising edges counted on the samples, so every edge measured below exists
  let high = v(pulse) gt 0.9
  let samples = length(high)
  let steps = high[1,samples-1]-high[0,samples-2]
  let edges = floor(mean(steps gt 0.5)*(samples-1) + 0.5)
  if edges lt 6
    echo "error: only $&edges pulses in overload at point $point"
    quit 1
  end

  let period = 1e3
  let tprevious = -1
  let edge = 1
  while edge le edges
    let trise = -1
    let tfall = -1
    meas tran trise when v(pulse)=0.9 rise=$&edge
    if trise le tprevious
      echo "error: overload edge $&edge at point $point was not measured"
      quit 1
    end
    let spacing = 1e9*(trise - tprevious)
    if (edge gt 1) and (spacing lt period)
      let period = spacing
    end

    * The last pulse may be cut off by the end of the run.
    if edge lt edges
      meas tran tfall when v(pulse)=0.9 fall=$&edge
      if tfall le trise
        echo "error: overload pulse $&edge at point $point was not measured"
        quit 1
      end
      let width_ns = 1e9*(tfall - trise)
      if width_ns gt width_max
        let width_max = width_ns
      end
      if width_ns lt width_min
        let width_min = width_ns
      end
    end
    let tprevious = trise
    let edge = edge + 1
  end
  echo "min_period_ns_$point = $&period"
  if period lt period_min
    let period_min = period
  end
end

* ------------------------------------------------------------------------------
* Summary over the points
* ------------------------------------------------------------------------------
echo "width_max_ns = $&width_max"
echo "width_min_ns = $&width_min"
echo "min_period_ns = $&period_min"
echo "drain_held_min_mv = $&held_min"
.endc
.end
