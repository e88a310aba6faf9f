* reset.sp: injection and settling of the reset switch
* ==============================================================================
* reset.sp
* Reset switch injection and settling at the hold points
* ==============================================================================

.include benches/tally_bench.inc
.option method=gear trtol=1

Xsupply vdd 0 tally_supply
Xrefs   vbdi vrst_pin 0 tally_refs
XCvrst1 vrst_pin 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCvrst2 vrst_pin 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCvbdi  vbdi 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* 13 x 13 um of MIM plus the blocks' own load make about 400 fF on INT.
XCint int 0 sky130_fd_pr__cap_mim_m3_1 w=13 l=13
Iph   int 0 100n
Xdet  int vbdi trig vdd 0 tally_detect
Xrst  trig int vrst_pin vbdi pulse vdd 0 tally_reset
Cpulse pulse 0 50f

.ic v(int)=0.6

.control
set num_threads=1
save v(int) v(pulse) v(vrst_pin)

* Nominal point first, then the four hold points
* The temperature is set after the reset, because a reset restores the deck's own.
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

foreach point 0 1 2 3 4
  let temperature = temps[$point]
  let supply = vdds[$point]
  alterparam vdd=$&supply
  reset
  option temp=$&temperature
  tran 0.02n 2.2u 0 0.1n

  * Second reset pulse of the run
  meas tran ton when v(pulse)=0.9 rise=2
  meas tran toff when v(pulse)=0.9 fall=2
  meas tran vend find v(int) at={toff - 1n}
  meas tran vone find v(int) at={toff + 2n}
  meas tran vtwo find v(int) at={toff + 4n}

  * The step is read on the ramp line drawn back to the falling edge.
  let width_ns = 1e9*(toff - ton)
  let settle_mv = 1000*(0.75 - vend)
  let inj_mv = 1000*(0.75 - (2*vone - vtwo))
  echo "width_ns_$point = $&width_ns"
  echo "settle_mv_$point = $&settle_mv"
  echo "v_inj_mv_$point = $&inj_mv"
end
.endc
.end
