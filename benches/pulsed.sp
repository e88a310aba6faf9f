* pulsed.sp: one LED frame between ambient frames, counted by frame
* ==============================================================================
* pulsed.sp
* Channel counts of an LED frame and the frame after it
* ==============================================================================

.include cells/tally_core.spice
.include benches/tally_bench.inc
.include benches/trim_code.inc
* The solver's gmin across each of the hundred junctions on INT drew about
* 60 pA from it, which read as 3% low charge per count at 2 nA.
.option method=gear trtol=1 gmin=1e-15 reltol=2e-3

* ------------------------------------------------------------------------------
* Light
* ------------------------------------------------------------------------------
* Ambient light, then one k = 3 frame of LED light from led_start, then
* ambient again. The operating point holds the photodiode node at its
* ambient bias, so the frames before the LED are already steady.
.param i_ambient = 2n
.param i_led     = 200n
.param cpd       = 20p
.param led_start = 20u
.param frame     = 244.140625u
.csparam ambient_na   = {i_ambient*1e9}
.csparam led_na       = {i_led*1e9}
.csparam led_start_us = {led_start*1e6}
.csparam frame_us     = {frame*1e6}
.csparam t_end        = {led_start + 2*frame + 1u}

Xsupply vdd 0 tally_supply
Xrefs   vbdi vrst 0 tally_refs
Xtrim   trim0 trim1 trim2 trim3 trim4 0 tally_trim code={trim_code}

Iph pd 0 PWL(0 {i_ambient} {led_start} {i_ambient} {led_start + 1n} {i_led}
+ {led_start + frame} {i_led} {led_start + frame + 1n} {i_ambient})
Cpd pd 0 {cpd}
Rpd pd 0 10G

* TEST low, tester unused
Rtin  tin 0 1k
Rtest test 0 1k

Xmux  pd tin test vbdi vrst in vdd 0 tally_mux
Xcore in vbdi vrst trim0 trim1 trim2 trim3 trim4 pulse vdd 0 tally_core
Cpulse pulse 0 50f

* INT is held at mid-swing for the operating point, as in the channel bench.
.ic v(xcore.int)=0.64 v(xcore.xreset.q)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pulse)

* The LED frame's light and window, for the post script
echo "ambient_na = $&ambient_na"
echo "led_na = $&led_na"
echo "led_start_us = $&led_start_us"
echo "frame_us = $&frame_us"

tran 0.1n $&t_end 0 8n
wrdata pulsed.dat v(pulse)
.endc
.end
