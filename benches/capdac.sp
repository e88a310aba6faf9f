* capdac.sp: integration capacitance at every trim code
* ==============================================================================
* capdac.sp
* Integration capacitance at every trim code
* ==============================================================================

.include cells/tally_capdac.spice
.param vstart=0.75 vstop=0.53 tstep=1n tedge=1n

* Supply and logic levels
Vdd  vdd_src 0 {vdd}
Rdd  vdd_src vdd 1
Vhigh logic_high 0 {vdd}
Vlow  logic_low  0 0
Vrst  vrst       0 0.75

* One capacitor per code, each stepped from VRST to VBDI through 100 ohm

* Code 0
Vtop0 drive0 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop0 drive0 top0 100
Rtrim0_0 logic_low trim0_0 1k
Rtrim0_1 logic_low trim0_1 1k
Rtrim0_2 logic_low trim0_2 1k
Rtrim0_3 logic_low trim0_3 1k
Rtrim0_4 logic_low trim0_4 1k
Xcap0 top0 vrst trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 vdd 0 tally_capdac

* Code 1
Vtop1 drive1 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop1 drive1 top1 100
Rtrim1_0 logic_high trim1_0 1k
Rtrim1_1 logic_low trim1_1 1k
Rtrim1_2 logic_low trim1_2 1k
Rtrim1_3 logic_low trim1_3 1k
Rtrim1_4 logic_low trim1_4 1k
Xcap1 top1 vrst trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 vdd 0 tally_capdac

* Code 2
Vtop2 drive2 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop2 drive2 top2 100
Rtrim2_0 logic_low trim2_0 1k
Rtrim2_1 logic_high trim2_1 1k
Rtrim2_2 logic_low trim2_2 1k
Rtrim2_3 logic_low trim2_3 1k
Rtrim2_4 logic_low trim2_4 1k
Xcap2 top2 vrst trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 vdd 0 tally_capdac

* Code 3
Vtop3 drive3 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop3 drive3 top3 100
Rtrim3_0 logic_high trim3_0 1k
Rtrim3_1 logic_high trim3_1 1k
Rtrim3_2 logic_low trim3_2 1k
Rtrim3_3 logic_low trim3_3 1k
Rtrim3_4 logic_low trim3_4 1k
Xcap3 top3 vrst trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 vdd 0 tally_capdac

* Code 4
Vtop4 drive4 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop4 drive4 top4 100
Rtrim4_0 logic_low trim4_0 1k
Rtrim4_1 logic_low trim4_1 1k
Rtrim4_2 logic_high trim4_2 1k
Rtrim4_3 logic_low trim4_3 1k
Rtrim4_4 logic_low trim4_4 1k
Xcap4 top4 vrst trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 vdd 0 tally_capdac

* Code 5
Vtop5 drive5 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop5 drive5 top5 100
Rtrim5_0 logic_high trim5_0 1k
Rtrim5_1 logic_low trim5_1 1k
Rtrim5_2 logic_high trim5_2 1k
Rtrim5_3 logic_low trim5_3 1k
Rtrim5_4 logic_low trim5_4 1k
Xcap5 top5 vrst trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 vdd 0 tally_capdac

* Code 6
Vtop6 drive6 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop6 drive6 top6 100
Rtrim6_0 logic_low trim6_0 1k
Rtrim6_1 logic_high trim6_1 1k
Rtrim6_2 logic_high trim6_2 1k
Rtrim6_3 logic_low trim6_3 1k
Rtrim6_4 logic_low trim6_4 1k
Xcap6 top6 vrst trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 vdd 0 tally_capdac

* Code 7
Vtop7 drive7 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop7 drive7 top7 100
Rtrim7_0 logic_high trim7_0 1k
Rtrim7_1 logic_high trim7_1 1k
Rtrim7_2 logic_high trim7_2 1k
Rtrim7_3 logic_low trim7_3 1k
Rtrim7_4 logic_low trim7_4 1k
Xcap7 top7 vrst trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 vdd 0 tally_capdac

* Code 8
Vtop8 drive8 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop8 drive8 top8 100
Rtrim8_0 logic_low trim8_0 1k
Rtrim8_1 logic_low trim8_1 1k
Rtrim8_2 logic_low trim8_2 1k
Rtrim8_3 logic_high trim8_3 1k
Rtrim8_4 logic_low trim8_4 1k
Xcap8 top8 vrst trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 vdd 0 tally_capdac

* Code 9
Vtop9 drive9 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop9 drive9 top9 100
Rtrim9_0 logic_high trim9_0 1k
Rtrim9_1 logic_low trim9_1 1k
Rtrim9_2 logic_low trim9_2 1k
Rtrim9_3 logic_high trim9_3 1k
Rtrim9_4 logic_low trim9_4 1k
Xcap9 top9 vrst trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 vdd 0 tally_capdac

* Code 10
Vtop10 drive10 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop10 drive10 top10 100
Rtrim10_0 logic_low trim10_0 1k
Rtrim10_1 logic_high trim10_1 1k
Rtrim10_2 logic_low trim10_2 1k
Rtrim10_3 logic_high trim10_3 1k
Rtrim10_4 logic_low trim10_4 1k
Xcap10 top10 vrst trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 vdd 0 tally_capdac

* Code 11
Vtop11 drive11 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop11 drive11 top11 100
Rtrim11_0 logic_high trim11_0 1k
Rtrim11_1 logic_high trim11_1 1k
Rtrim11_2 logic_low trim11_2 1k
Rtrim11_3 logic_high trim11_3 1k
Rtrim11_4 logic_low trim11_4 1k
Xcap11 top11 vrst trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 vdd 0 tally_capdac

* Code 12
Vtop12 drive12 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop12 drive12 top12 100
Rtrim12_0 logic_low trim12_0 1k
Rtrim12_1 logic_low trim12_1 1k
Rtrim12_2 logic_high trim12_2 1k
Rtrim12_3 logic_high trim12_3 1k
Rtrim12_4 logic_low trim12_4 1k
Xcap12 top12 vrst trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 vdd 0 tally_capdac

* Code 13
Vtop13 drive13 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop13 drive13 top13 100
Rtrim13_0 logic_high trim13_0 1k
Rtrim13_1 logic_low trim13_1 1k
Rtrim13_2 logic_high trim13_2 1k
Rtrim13_3 logic_high trim13_3 1k
Rtrim13_4 logic_low trim13_4 1k
Xcap13 top13 vrst trim13_0 trim13_1 trim13_2 trim13_3 trim13_4 vdd 0 tally_capdac

* Code 14
Vtop14 drive14 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop14 drive14 top14 100
Rtrim14_0 logic_low trim14_0 1k
Rtrim14_1 logic_high trim14_1 1k
Rtrim14_2 logic_high trim14_2 1k
Rtrim14_3 logic_high trim14_3 1k
Rtrim14_4 logic_low trim14_4 1k
Xcap14 top14 vrst trim14_0 trim14_1 trim14_2 trim14_3 trim14_4 vdd 0 tally_capdac

* Code 15
Vtop15 drive15 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop15 drive15 top15 100
Rtrim15_0 logic_high trim15_0 1k
Rtrim15_1 logic_high trim15_1 1k
Rtrim15_2 logic_high trim15_2 1k
Rtrim15_3 logic_high trim15_3 1k
Rtrim15_4 logic_low trim15_4 1k
Xcap15 top15 vrst trim15_0 trim15_1 trim15_2 trim15_3 trim15_4 vdd 0 tally_capdac

* Code 16
Vtop16 drive16 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop16 drive16 top16 100
Rtrim16_0 logic_low trim16_0 1k
Rtrim16_1 logic_low trim16_1 1k
Rtrim16_2 logic_low trim16_2 1k
Rtrim16_3 logic_low trim16_3 1k
Rtrim16_4 logic_high trim16_4 1k
Xcap16 top16 vrst trim16_0 trim16_1 trim16_2 trim16_3 trim16_4 vdd 0 tally_capdac

* Code 17
Vtop17 drive17 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop17 drive17 top17 100
Rtrim17_0 logic_high trim17_0 1k
Rtrim17_1 logic_low trim17_1 1k
Rtrim17_2 logic_low trim17_2 1k
Rtrim17_3 logic_low trim17_3 1k
Rtrim17_4 logic_high trim17_4 1k
Xcap17 top17 vrst trim17_0 trim17_1 trim17_2 trim17_3 trim17_4 vdd 0 tally_capdac

* Code 18
Vtop18 drive18 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop18 drive18 top18 100
Rtrim18_0 logic_low trim18_0 1k
Rtrim18_1 logic_high trim18_1 1k
Rtrim18_2 logic_low trim18_2 1k
Rtrim18_3 logic_low trim18_3 1k
Rtrim18_4 logic_high trim18_4 1k
Xcap18 top18 vrst trim18_0 trim18_1 trim18_2 trim18_3 trim18_4 vdd 0 tally_capdac

* Code 19
Vtop19 drive19 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop19 drive19 top19 100
Rtrim19_0 logic_high trim19_0 1k
Rtrim19_1 logic_high trim19_1 1k
Rtrim19_2 logic_low trim19_2 1k
Rtrim19_3 logic_low trim19_3 1k
Rtrim19_4 logic_high trim19_4 1k
Xcap19 top19 vrst trim19_0 trim19_1 trim19_2 trim19_3 trim19_4 vdd 0 tally_capdac

* Code 20
Vtop20 drive20 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop20 drive20 top20 100
Rtrim20_0 logic_low trim20_0 1k
Rtrim20_1 logic_low trim20_1 1k
Rtrim20_2 logic_high trim20_2 1k
Rtrim20_3 logic_low trim20_3 1k
Rtrim20_4 logic_high trim20_4 1k
Xcap20 top20 vrst trim20_0 trim20_1 trim20_2 trim20_3 trim20_4 vdd 0 tally_capdac

* Code 21
Vtop21 drive21 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop21 drive21 top21 100
Rtrim21_0 logic_high trim21_0 1k
Rtrim21_1 logic_low trim21_1 1k
Rtrim21_2 logic_high trim21_2 1k
Rtrim21_3 logic_low trim21_3 1k
Rtrim21_4 logic_high trim21_4 1k
Xcap21 top21 vrst trim21_0 trim21_1 trim21_2 trim21_3 trim21_4 vdd 0 tally_capdac

* Code 22
Vtop22 drive22 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop22 drive22 top22 100
Rtrim22_0 logic_low trim22_0 1k
Rtrim22_1 logic_high trim22_1 1k
Rtrim22_2 logic_high trim22_2 1k
Rtrim22_3 logic_low trim22_3 1k
Rtrim22_4 logic_high trim22_4 1k
Xcap22 top22 vrst trim22_0 trim22_1 trim22_2 trim22_3 trim22_4 vdd 0 tally_capdac

* Code 23
Vtop23 drive23 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop23 drive23 top23 100
Rtrim23_0 logic_high trim23_0 1k
Rtrim23_1 logic_high trim23_1 1k
Rtrim23_2 logic_high trim23_2 1k
Rtrim23_3 logic_low trim23_3 1k
Rtrim23_4 logic_high trim23_4 1k
Xcap23 top23 vrst trim23_0 trim23_1 trim23_2 trim23_3 trim23_4 vdd 0 tally_capdac

* Code 24
Vtop24 drive24 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop24 drive24 top24 100
Rtrim24_0 logic_low trim24_0 1k
Rtrim24_1 logic_low trim24_1 1k
Rtrim24_2 logic_low trim24_2 1k
Rtrim24_3 logic_high trim24_3 1k
Rtrim24_4 logic_high trim24_4 1k
Xcap24 top24 vrst trim24_0 trim24_1 trim24_2 trim24_3 trim24_4 vdd 0 tally_capdac

* Code 25
Vtop25 drive25 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop25 drive25 top25 100
Rtrim25_0 logic_high trim25_0 1k
Rtrim25_1 logic_low trim25_1 1k
Rtrim25_2 logic_low trim25_2 1k
Rtrim25_3 logic_high trim25_3 1k
Rtrim25_4 logic_high trim25_4 1k
Xcap25 top25 vrst trim25_0 trim25_1 trim25_2 trim25_3 trim25_4 vdd 0 tally_capdac

* Code 26
Vtop26 drive26 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop26 drive26 top26 100
Rtrim26_0 logic_low trim26_0 1k
Rtrim26_1 logic_high trim26_1 1k
Rtrim26_2 logic_low trim26_2 1k
Rtrim26_3 logic_high trim26_3 1k
Rtrim26_4 logic_high trim26_4 1k
Xcap26 top26 vrst trim26_0 trim26_1 trim26_2 trim26_3 trim26_4 vdd 0 tally_capdac

* Code 27
Vtop27 drive27 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop27 drive27 top27 100
Rtrim27_0 logic_high trim27_0 1k
Rtrim27_1 logic_high trim27_1 1k
Rtrim27_2 logic_low trim27_2 1k
Rtrim27_3 logic_high trim27_3 1k
Rtrim27_4 logic_high trim27_4 1k
Xcap27 top27 vrst trim27_0 trim27_1 trim27_2 trim27_3 trim27_4 vdd 0 tally_capdac

* Code 28
Vtop28 drive28 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop28 drive28 top28 100
Rtrim28_0 logic_low trim28_0 1k
Rtrim28_1 logic_low trim28_1 1k
Rtrim28_2 logic_high trim28_2 1k
Rtrim28_3 logic_high trim28_3 1k
Rtrim28_4 logic_high trim28_4 1k
Xcap28 top28 vrst trim28_0 trim28_1 trim28_2 trim28_3 trim28_4 vdd 0 tally_capdac

* Code 29
Vtop29 drive29 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop29 drive29 top29 100
Rtrim29_0 logic_high trim29_0 1k
Rtrim29_1 logic_low trim29_1 1k
Rtrim29_2 logic_high trim29_2 1k
Rtrim29_3 logic_high trim29_3 1k
Rtrim29_4 logic_high trim29_4 1k
Xcap29 top29 vrst trim29_0 trim29_1 trim29_2 trim29_3 trim29_4 vdd 0 tally_capdac

* Code 30
Vtop30 drive30 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop30 drive30 top30 100
Rtrim30_0 logic_low trim30_0 1k
Rtrim30_1 logic_high trim30_1 1k
Rtrim30_2 logic_high trim30_2 1k
Rtrim30_3 logic_high trim30_3 1k
Rtrim30_4 logic_high trim30_4 1k
Xcap30 top30 vrst trim30_0 trim30_1 trim30_2 trim30_3 trim30_4 vdd 0 tally_capdac

* Code 31
Vtop31 drive31 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vstop})
Rtop31 drive31 top31 100
Rtrim31_0 logic_high trim31_0 1k
Rtrim31_1 logic_high trim31_1 1k
Rtrim31_2 logic_high trim31_2 1k
Rtrim31_3 logic_high trim31_3 1k
Rtrim31_4 logic_high trim31_4 1k
Xcap31 top31 vrst trim31_0 trim31_1 trim31_2 trim31_3 trim31_4 vdd 0 tally_capdac

.control
set num_threads=1
save i(Vtop0) i(Vtop1) i(Vtop2) i(Vtop3) i(Vtop4) i(Vtop5) i(Vtop6) i(Vtop7) i(Vtop8) i(Vtop9) i(Vtop10) i(Vtop11) i(Vtop12) i(Vtop13) i(Vtop14) i(Vtop15) i(Vtop16) i(Vtop17) i(Vtop18) i(Vtop19) i(Vtop20) i(Vtop21) i(Vtop22) i(Vtop23) i(Vtop24) i(Vtop25) i(Vtop26) i(Vtop27) i(Vtop28) i(Vtop29) i(Vtop30) i(Vtop31)
tran 20p 8n

* Charge drawn from top over the step
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let q$code = 0
  meas tran q$code integ i(Vtop$code) from=0.5n to=8n
  if q$code <= 0
    echo "error: charge at code {$code} was not measured"
    quit 1
  end
  let c$code = 1e15*q$code/0.22
  let value = c$code
  echo "c_code{$code}_ff = $&value"
end

* Mean step and range
let step_pct = 100*(c31-c0)/31/c16
let ratio_31_0 = c31/c0
echo "step_pct = $&step_pct"
echo "ratio_31_0 = $&ratio_31_0"
.endc
.end
