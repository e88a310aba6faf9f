* noise.sp: input path and detector noise for the frame estimate
* ==============================================================================
* noise.sp
* Input path and detector noise for the frame estimate
* ==============================================================================

.include cells/tally_di.spice
.include cells/tally_detect.spice
.include benches/tally_bench.inc

Xsupply vdd 0 tally_supply
Xrefs   vbdi vrst 0 tally_refs
XCvbdi  vbdi 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ------------------------------------------------------------------------------
* Input path into INT held at mid-swing
* ------------------------------------------------------------------------------
Iph   pd 0 dc 100n ac 1
Cpd   pd 0 20p
Rpd   pd 0 10G
Rtin  tin 0 1k
Rtest test 0 1k
Xmux  pd tin test vbdi vrst in vdd 0 tally_mux
Xdi   in int_in vbdi 0 tally_di
Vhold int_in 0 0.64

* Noiseless sense of the current into INT, one volt an ampere
Hsense isense 0 Vhold 1

* ------------------------------------------------------------------------------
* Detector held near its trip point
* ------------------------------------------------------------------------------
Vtrip int_det 0 dc 0.53 ac 1
Xdet  int_det vbdi trig vdd 0 tally_detect
* Trig is loaded by an inverter of the set gate's input sizes. Past the trip the whole
* one-shot re-fires and has no DC solution, which stalled the sweeps.
XMlp  lo   trig vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
XMln  lo   trig 0    0   sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Trip point: the gain stage's output at half the supply on the way down. A
* coarse sweep finds the trip and a fine one resolves it.
dc Vtrip 0.56 0.52 -2m
meas dc coarse when v(xdet.y)=0.9 cross=1
let upper = coarse + 2m
let lower = coarse - 2m
dc Vtrip $&upper $&lower -0.1m
meas dc vbias when v(xdet.y)=0.9 cross=1
alter Vtrip dc = $&vbias
let trip_mv = 1000*vbias
echo "trip_mv = $&trip_mv"

* Detector noise and gain at that point
noise v(xdet.y) Vtrip dec 20 1 10g
setplot previous
set spectrum = $curplot
ac dec 20 1 10g
let gain = abs(v(xdet.y))
let output = {$spectrum}.onoise_spectrum
wrdata noise_detector.dat output gain

* Input path noise current
noise v(isense) Iph dec 20 0.1 10meg
setplot previous
let input = onoise_spectrum
wrdata noise_input.dat input
setplot const

* Frame of 256 periods of 32.768 kHz at 100 nA, 80 fC over the 0.22 V swing
echo "cap_f = 364e-15" > noise_params.dat
echo "charge_c = 80e-15" >> noise_params.dat
echo "current_a = 100e-9" >> noise_params.dat
echo "frame_s = 7.8125e-3" >> noise_params.dat
.endc
.end
