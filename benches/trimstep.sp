* trimstep.sp: capacitance on INT at every trim code
* ==============================================================================
* trimstep.sp
* Capacitance on INT and its step at every trim code
* ==============================================================================

.include cells/tally_core.spice
.include benches/tally_bench.inc
* The default gmin draws about 60 pA from INT, 0.01% of the 500 nA ramp. At
* 1e-15 the operating point of some mismatch samples did not converge.
.option method=gear trtol=1

* Trim levels are set in place between runs, so the control block needs VDD.
.csparam vdd_level={vdd}

Xsupply vdd 0 tally_supply
Xrefs   vbdi vrst 0 tally_refs
Xtrim   t0 t1 t2 t3 t4 0 tally_trim code=0
Iin     in 0 500n

* The multiplexer is out of the path. It is placed ahead of the core as in the
* channel benches, so that a mismatch sample draws the same values for the core.
Vmux  mux_pd 0 0.2
Rtin  mux_tin 0 1k
Rtest mux_test 0 1k
Xmux  mux_pd mux_tin mux_test vbdi vrst mux_out vdd 0 tally_mux
Xcore in vbdi vrst t0 t1 t2 t3 t4 pulse vdd 0 tally_core
Cpulse pulse 0 60f

* INT starts above VRST, so the ramp is steady by the first level. The
* one-shot starts cleared, or the first run can find it set.
.ic v(xcore.int)=0.76 v(xcore.xreset_q)=0

.control
set num_threads=1
save v(xcore.int)

* ------------------------------------------------------------------------------
* Ramp at each code, and the step from the code below
* ------------------------------------------------------------------------------
* 500 nA takes 600 fF, above code 31 at slow, from 0.76 V to 0.52 V in 288 ns.
let current = 500e-9
let high = 0.72
let low = 0.58
set previous = 0
* Each ramp after the first stops at 1.1 times the time that the one before
* took to the lower level, short of the trip and the reset, whose edges took
* half the run time. A ramp that falls short is run again at full length.
set t_full = 288n
set t_stop = $t_full
set step_max = -1e9
set step_min = 1e9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach bit 0 1 2 3 4
    let level = vdd_level*(floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))
    alter v.xtrim.v$bit dc=$&level
  end
  tran 0.05n $t_stop 0 1n
  let t_high = -1
  let t_low = -1
  meas tran t_high when v(xcore.int)=$&high fall=1
  meas tran t_low when v(xcore.int)=$&low fall=1
  if t_low <= t_high
    destroy all
    tran 0.05n $t_full 0 1n
    let t_high = -1
    let t_low = -1
    meas tran t_high when v(xcore.int)=$&high fall=1
    meas tran t_low when v(xcore.int)=$&low fall=1
  end
  if t_high < 0
    echo "error: INT never fell through $&high V at code $code"
    quit 1
  end
  if t_low <= t_high
    echo "error: INT never fell through $&low V at code $code"
    quit 1
  end
  let cap = 1e15*current*(t_low - t_high)/(high - low)
  let t_next = 1.1*t_low + 5e-9
  set t_stop = "$&t_next"
  echo "c_code{$code}_ff = $&cap"
  if $code = 0
    set c0 = "$&cap"
  else
    let step = 100*(cap - $previous)/$previous
    if step > $step_max
      set step_max = "$&step"
    end
    if step < $step_min
      set step_min = "$&step"
    end
  end
  set previous = "$&cap"
  destroy all
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
echo "step_max_pct = $step_max"
echo "step_min_pct = $step_min"
echo "c0_ff = $c0"
echo "c31_ff = $previous"
.endc
.end
