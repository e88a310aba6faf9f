* buf_loop.sp: loop gain of the buffered input
* ==============================================================================
* buf_loop.sp
* Loop gain of buffered direct injection
* ==============================================================================

.include cells/tally_di.spice
.include cells/tally_buf.spice
.param vbdi=0.53

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vbdi vbdi 0 {vbdi}
Vint int  0 0.64
Vbuf buf  0 {vdd}

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------
Xbuf in  vbdi amp  buf vdd 0 tally_buf
Xdi  in  int  gate 0 tally_di
Ipd  in  0    2n
Cpd  in  0    20p

* The loop is broken for AC only. The inductor closes it at DC and the
* capacitor drives the gate.
Lbrk amp  gate 1G
Cbrk gate test 1
Vtest test 0 dc 0 ac 1

.control
set num_threads=1
save v(amp) v(gate) v(in) i(Vdd)

* Phase margin at each photocurrent and photodiode size
let pm_min = 360
let loop_dc_min = 1e9
let missing = 0
foreach ilevel 2 20 200
  foreach csize 5 20 70
    let iph = $ilevel*1e-9
    let cpd = $csize*1e-12
    alter Ipd dc = $&iph
    alter Cpd = $&cpd

    op
    let gate_mv = 1000*v(gate)
    let in_mv = 1000*v(in)
    let idd_ua = -1e6*i(Vdd)
    set gate_mv = "$&gate_mv"
    set in_mv = "$&in_mv"
    set idd_ua = "$&idd_ua"

    ac dec 40 1 1G
    let loop = -v(amp)/v(gate)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    * Signed, so a loop of positive feedback reads below zero
    let loop_dc = real(loop[0])
    if loop_dc < loop_dc_min
      let loop_dc_min = loop_dc
    end
    echo "loop_dc_{$ilevel}n_{$csize}p = $&loop_dc"

    * Without a unity crossing there is no margin to print, and pm_min_deg is
    * then left out, so its row fails.
    let ugf_hz = -1
    meas ac ugf_hz when loop_db=0 fall=1
    if ugf_hz > 0
      meas ac phase_deg find loop_deg at=ugf_hz
      let pm = 180 + phase_deg
      let ugf_khz = ugf_hz/1000
      if pm < pm_min
        let pm_min = pm
      end
      echo "pm_deg_{$ilevel}n_{$csize}p = $&pm"
      echo "ugf_khz_{$ilevel}n_{$csize}p = $&ugf_khz"
    else
      let missing = missing + 1
      echo "no unity crossing of the loop gain at $ilevel nA and $csize pF"
    end
    if $csize = 20
      echo "gate_mv_{$ilevel}n = $gate_mv"
      echo "in_mv_{$ilevel}n = $in_mv"
      echo "idd_ua_{$ilevel}n = $idd_ua"
    end
    destroy all
  end
end
if missing = 0
  echo "pm_min_deg = $&pm_min"
end
echo "loop_dc_min = $&loop_dc_min"

* Plain direct injection, BUF low
alter Vbuf dc = 0
alter Ipd dc = 20n
op
let gate_mv = 1000*v(gate)
let in_mv = 1000*v(in)
let idd_ua = -1e6*i(Vdd)
echo "gate_mv_plain = $&gate_mv"
echo "in_mv_plain_20n = $&in_mv"
echo "idd_ua_plain = $&idd_ua"
.endc
.end
