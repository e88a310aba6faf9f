* buf_step.sp: light step and dark power-up of the buffered input
* ==============================================================================
* buf_step.sp
* Light step and dark power-up, buffered and plain
* ==============================================================================

.include cells/tally_di.spice
.include cells/tally_buf.spice
.param vbdi=0.53
.param tup=20u tframe=244.14u tlight=300u

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vbdi vbdi 0 {vbdi}
Vint int  0 0.64
Vbuf buf  0 {vdd}

* ------------------------------------------------------------------------------
* Channel, 2 nA to 200 nA for one frame
* ------------------------------------------------------------------------------
Xbuf in  vbdi gate buf vdd 0 tally_buf
Xdi  in  int  gate 0 tally_di
Ipd  in  0    pwl(0 2n {tup} 2n {tup+10n} 200n {tup+tframe} 200n {tup+tframe+10n} 2n)
Cpd  in  0    20p

* ------------------------------------------------------------------------------
* Second channel, powered up in the dark
* ------------------------------------------------------------------------------
* The supply ramps over 2 us with VBDI already present and the photodiode
* discharged. Only the 10 Gohm leak draws on it until 2 nA from TLIGHT.
Vdd_pu  vdd_pu  0 pwl(0 0 2u {vdd})
Xbuf_pu in_pu vbdi gate_pu vdd_pu vdd_pu 0 tally_buf
Xdi_pu  in_pu int  gate_pu 0 tally_di
Ipd_pu  in_pu 0 pwl(0 0 {tlight} 0 {tlight+10n} 2n)
Rpd_pu  in_pu 0 10G
Cpd_pu  in_pu 0 20p
.ic v(in_pu)=0

.control
set num_threads=1
save v(in) v(gate) i(Vdd) i(Vint) v(in_pu) v(gate_pu) v(xbuf_pu.ref)
let t_up   = 20u
let t_down = 20u + 244.14u

* Buffered (BUF high), then plain direct injection (BUF low)
let plain = 0
foreach mode high low
  if plain = 1
    alter Vbuf dc = 0
    let t_end = 20u + 10*244.14u
  else
    let t_end = 20u + 3*244.14u
  end
  tran 20n $&t_end 0 100n

  meas tran in_lo find v(in) at=19u
  meas tran in_hi find v(in) at=264u
  let in_end = v(in)[length(v(in))-1]
  let in_move_mv = 1000*(in_lo - in_hi)
  let end_error_mv = 1000*(in_end - in_lo)

  * Settling to 1 mV after each edge
  let off_up = (time gt t_up)*(time lt t_down)*(abs(v(in)-in_hi) gt 1m)
  let settle_up_us = 1e6*(vecmax(off_up*time) - t_up)
  let off_down = (time gt t_down)*(abs(v(in)-in_lo) gt 1m)
  let settle_down_us = 1e6*(vecmax(off_down*time) - t_down)

  * Charge short of the photocurrent over the bright frame
  meas tran q_int integ i(Vint) from=$&t_up to=$&t_down
  let lag_pct = 100*(1 - (-q_int)/(200n*244.14u))

  meas tran idd_avg avg i(Vdd) from=2u to=19u
  let idd_ua = -1e6*idd_avg

  echo "in_move_mv_$mode = $&in_move_mv"
  echo "settle_up_us_$mode = $&settle_up_us"
  echo "settle_down_us_$mode = $&settle_down_us"
  echo "end_error_mv_$mode = $&end_error_mv"
  echo "lag_pct_$mode = $&lag_pct"
  echo "idd_buf_ua_$mode = $&idd_ua"

  * Dark power-up, from the first run only
  if plain = 0
    meas tran pu_in_max max v(in_pu) from=0 to=299u
    meas tran pu_ref find v(xbuf_pu.ref) at=299u
    meas tran pu_gate_dark find v(gate_pu) at=299u
    meas tran pu_gate_lit find v(gate_pu) at=$&t_end
    let pu_overshoot_mv = 1000*(pu_in_max - pu_ref)
    let pu_gate_dark_mv = 1000*pu_gate_dark
    let pu_gate_lit_mv = 1000*pu_gate_lit
    echo "pu_overshoot_mv = $&pu_overshoot_mv"
    echo "pu_gate_dark_mv = $&pu_gate_dark_mv"
    echo "pu_gate_lit_mv = $&pu_gate_lit_mv"
  end
  let plain = 1
end
.endc
.end
