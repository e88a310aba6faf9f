* offset.sp: input offset current at DC with INT held
* ==============================================================================
* offset.sp
* Offset current at zero input, INT held at DC
* ==============================================================================

.include cells/tally_core.spice
.include benches/tally_bench.inc

* The offset is a few pA, so the solver's own shunt on every node must be far
* below it: 1e-18 S leaves under 1 aA at 1 V.
.option gmin=1e-18 abstol=1e-16 reltol=1e-6 itl1=500 itl6=500

Xsupply vdd 0 tally_supply
Xrefs   vbdi vrst 0 tally_refs
Xtrim   trim0 trim1 trim2 trim3 trim4 0 tally_trim code=16

* Photodiode without its shunt, so PD finds its own operating point
Iknown pd 0 0
Cpd    pd 0 20p
Rtin   tin 0 1k
Rtest  test 0 1k
Xmux  pd tin test vbdi vrst in vdd 0 tally_mux
Xcore in vbdi vrst trim0 trim1 trim2 trim3 trim4 pulse vdd 0 tally_core
Cpulse pulse 0 60f

* INT held across its swing, from just above the trip to VRST
Vhold hold 0 0.75
Rhold hold xcore.int 1

* The one-shot rests with its latch cleared.
.nodeset v(xcore.xreset.q)=0

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Zero input
* ------------------------------------------------------------------------------
dc Vhold 0.55 0.75 0.05
meas dc zero_0 find i(Vhold) at=0.55
meas dc zero_1 find i(Vhold) at=0.60
meas dc zero_2 find i(Vhold) at=0.65
meas dc zero_3 find i(Vhold) at=0.70
meas dc zero_4 find i(Vhold) at=0.75
meas dc pd_zero find v(pd) at=0.65

* Each analysis writes a plot of its own, so the values are carried in variables.
set zero_0 = "$&zero_0"
set zero_1 = "$&zero_1"
set zero_2 = "$&zero_2"
set zero_3 = "$&zero_3"
set zero_4 = "$&zero_4"
set pd_zero = "$&pd_zero"

* ------------------------------------------------------------------------------
* Known 20 pA photocurrent
* ------------------------------------------------------------------------------
alter Iknown dc=20p
dc Vhold 0.55 0.75 0.05
meas dc known_0 find i(Vhold) at=0.55
meas dc known_1 find i(Vhold) at=0.60
meas dc known_2 find i(Vhold) at=0.65
meas dc known_3 find i(Vhold) at=0.70
meas dc known_4 find i(Vhold) at=0.75

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The channel draws current out of INT as a photocurrent does, and the source
* holding INT supplies it, so the offset is -i(Vhold).
let offsets = vector(5)
let offsets[0] = -1e12*$zero_0
let offsets[1] = -1e12*$zero_1
let offsets[2] = -1e12*$zero_2
let offsets[3] = -1e12*$zero_3
let offsets[4] = -1e12*$zero_4
let steps = vector(5)
let steps[0] = -1e12*(known_0 - $zero_0)
let steps[1] = -1e12*(known_1 - $zero_1)
let steps[2] = -1e12*(known_2 - $zero_2)
let steps[3] = -1e12*(known_3 - $zero_3)
let steps[4] = -1e12*(known_4 - $zero_4)

* Worst of the swing, with its sign
let worst = 0
let known_worst = 0
foreach point 0 1 2 3 4
  let value = offsets[$point]
  let step = steps[$point]
  let step_error = 100*(step - 20)/20
  echo "i_pa_$point = $&value"
  echo "known_error_pct_$point = $&step_error"
  if abs(value) > abs(worst)
    let worst = value
  end
  if abs(step_error) > abs(known_worst)
    let known_worst = step_error
  end
end
let v_pd_zero_mv = 1000*$pd_zero
echo "v_pd_zero_mv = $&v_pd_zero_mv"
echo "i_pa = $&worst"
echo "known_error_pct = $&known_worst"

* ------------------------------------------------------------------------------
* Both ends of the trim range
* ------------------------------------------------------------------------------
* Every unit has one switch off between INT and VRST whatever its code, the
* tie switch when the unit is on and the sink switch when it is off, so the
* leakage is read at code 0 and at code 31 too.
alter Iknown dc=0
let high = v(trim4)[0]
set high = "$&high"
foreach code 0 31
  if $code = 0
    alter v.xtrim.v0 dc=0
    alter v.xtrim.v1 dc=0
    alter v.xtrim.v2 dc=0
    alter v.xtrim.v3 dc=0
    alter v.xtrim.v4 dc=0
  else
    alter v.xtrim.v0 dc=$high
    alter v.xtrim.v1 dc=$high
    alter v.xtrim.v2 dc=$high
    alter v.xtrim.v3 dc=$high
    alter v.xtrim.v4 dc=$high
  end
  dc Vhold 0.55 0.75 0.05
  let code_worst = 0
  foreach point 0 1 2 3 4
    let value = -1e12*i(Vhold)[$point]
    if abs(value) > abs(code_worst)
      let code_worst = value
    end
  end
  echo "i_code{$code}_pa = $&code_worst"
end
.endc
.end
