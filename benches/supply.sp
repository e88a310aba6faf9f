* supply.sp: supply current of the channel and its counter at 100 nA
* ==============================================================================
* supply.sp
* Supply current at 100 nA with the synthesised counter
* ==============================================================================

.include cells/tally_core.spice
.include benches/tally_bench.inc
.include build/synth/kit_cells.spice
.include build/synth/tally_counter.spice
.include benches/trim_code.inc

* KLU, because the counter cells make about 33,000 equations.
* The solver's gmin across each of the hundred junctions on INT drew about
* 60 pA from it, which read as 3% low charge per count at 2 nA.
.option method=gear trtol=1 gmin=1e-15 klu

* The counter is taken as leakage plus a charge per PULSE and per CLK period,
* each measured on its own supply, so idd = I_afe + I_leak + q_pulse * f_pulse
* + q_clk * f_clk with f_pulse measured at 100 nA and f_clk = 32.768 kHz.

* Separate 1 ohm supplies, so the counter's share is seen apart
Vsupply_afe     afe_src 0 {vdd}
Rsupply_afe     afe_src vdd_afe 1
Vsupply_counter counter_src 0 {vdd}
Rsupply_counter counter_src vdd_counter 1
Xrefs   vbdi vrst 0 tally_refs
Xtrim   trim0 trim1 trim2 trim3 trim4 0 tally_trim code={trim_code}
Xpd     pd 0 tally_photodiode iph=100n
Rtin    tin 0 1k
Rtest   test 0 1k

Xmux  pd tin test vbdi vrst in vdd_afe 0 tally_mux
Xcore in vbdi vrst trim0 trim1 trim2 trim3 trim4 pulse vdd_afe 0 tally_core
Cpulse pulse 0 50f

* Counter pins, RST_N released at 20 ns, K = 3
* CLK runs 14 periods of 50 ns from 40 ns, so the frame timer leaves reset and
* one frame strobe falls in the last eight, which are measured.
Vclk  clk_src 0 PULSE(0 {vdd} 40n 1n 1n 24n 50n 14)
Rclk  clk_src clk 50
Vrstn rstn_src 0 PWL(0 0 20n 0 21n {vdd})
Rrstn rstn_src rst_n 1k
Vk0   k0_src 0 {vdd}
Vk1   k1_src 0 {vdd}
Rk0   k0_src k0 1k
Rk1   k1_src k1 1k
Rk2   k2 0 1k
Rk3   k3 0 1k

Xcounter clk rst_n pulse k0 k1 k2 k3 count0 count1 count2 count3 count4 count5
+ count6 count7 count8 count9 count10 count11 count12 count13 count14 count15
+ frame ovf vdd_counter 0 tally_counter_gates

* Logic loads on the outputs
Cload0 count0 0 5f
Cload1 count1 0 5f
Cloadf frame 0 5f

* INT is held at mid-swing for the operating point, so the input node starts at
* its average bias. From VRST it starts a few mV off and settles over about
* 7 us (20 pF over the input device's gm), which read the first periods up to
* 1% long.
.ic v(xcore.int)=0.64 v(xcore.xreset.q)=0

.control
set num_threads=1
save v(pulse) i(vsupply_afe) i(vsupply_counter)
tran 0.1n 5.2u 0 8n

* ------------------------------------------------------------------------------
* PULSE edges
* ------------------------------------------------------------------------------
* A failed measure keeps its old value, so each starts from an impossible one.
let rises = vector(7)
let previous = 0
foreach edge 1 2 3 4 5 6
  let trise = -1
  meas tran trise when v(pulse)=0.9 rise=$edge
  if trise le previous
    echo "error: PULSE rise $edge was not measured"
    quit 1
  end
  let rises[$edge] = trise
  let previous = trise
end

* ------------------------------------------------------------------------------
* Front end over four whole periods after the start-up pulse
* ------------------------------------------------------------------------------
let afe_from = rises[2]
let afe_to = rises[6]
let iafe = 1
meas tran iafe avg i(vsupply_afe) from=$&afe_from to=$&afe_to
if iafe ge 0
  echo "error: front end current was not measured"
  quit 1
end
let f_pulse = 4/(afe_to - afe_from)

* ------------------------------------------------------------------------------
* Counter
* ------------------------------------------------------------------------------
* Leakage between the second and third PULSE, with CLK stopped
let leak_from = rises[2] + 200n
let leak_to = rises[3] - 50n
let ileak = 1
meas tran ileak avg i(vsupply_counter) from=$&leak_from to=$&leak_to
if ileak ge 0
  echo "error: counter leakage was not measured"
  quit 1
end
let leak = -ileak

* The PULSE domain counts from the third PULSE, so pulses 3 to 5 are taken,
* between the midpoints around them.
let pulse_from = (rises[2] + rises[3])/2
let pulse_to = (rises[5] + rises[6])/2
let qpulses = 1
meas tran qpulses integ i(vsupply_counter) from=$&pulse_from to=$&pulse_to
if qpulses ge 0
  echo "error: counter charge over pulses 3 to 5 was not measured"
  quit 1
end
let q_pulse = (-qpulses - leak*(pulse_to - pulse_from))/3

* CLK periods 7 to 14 hold one whole frame. A PULSE that falls in them is taken
* off at q_pulse.
let clk_from = 40n + 6*50n - 5n
let clk_to = clk_from + 8*50n
let qframe = 1
meas tran qframe integ i(vsupply_counter) from=$&clk_from to=$&clk_to
if qframe ge 0
  echo "error: counter charge over a frame was not measured"
  quit 1
end
let pulses_in_frame = 0
foreach edge 1 2 3 4 5 6
  if (rises[$edge] ge clk_from) and (rises[$edge] lt clk_to)
    let pulses_in_frame = pulses_in_frame + 1
  end
end
let q_clk = (-qframe - leak*(clk_to - clk_from) - pulses_in_frame*q_pulse)/8
if (q_pulse le 0) or (q_clk le 0)
  echo "error: a counter charge is not positive"
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let f_clk = 32768
let idd_afe_ua = -1e6*iafe
let idd_counter_ua = 1e6*(leak + q_pulse*f_pulse + q_clk*f_clk)
let idd_ua = idd_afe_ua + idd_counter_ua
let leak_na = 1e9*leak
let q_pulse_fc = 1e15*q_pulse
let q_clk_fc = 1e15*q_clk
let f_pulse_mhz = 1e-6*f_pulse
echo "f_pulse_mhz = $&f_pulse_mhz"
echo "leak_na = $&leak_na"
echo "q_pulse_fc = $&q_pulse_fc"
echo "q_clk_fc = $&q_clk_fc"
echo "pulses_in_frame = $&pulses_in_frame"
echo "idd_afe_ua = $&idd_afe_ua"
echo "idd_counter_ua = $&idd_counter_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
