* ==============================================================================
* tally_core.spice
* Integrator, detector and reset of one channel
* ==============================================================================

* Blocks
.include tally_di.spice
.include tally_capdac.spice
.include tally_detect.spice
.include tally_reset.spice

.subckt tally_core in vbdi vrst trim0 trim1 trim2 trim3 trim4 pulse vdd vss

Xdi     in   drain vbdi vss tally_di
Xcapdac int  vrst trim0 trim1 trim2 trim3 trim4 vdd vss tally_capdac
Xdetect int  vbdi trig vdd  vss tally_detect
Xreset  trig int  drain vrst vbdi pulse vdd vss tally_reset

* Local decoupling
* 1 pF on VRST keeps the 200 ohm source out of the reset settling.
XCvrst1 vrst vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCvrst2 vrst vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCvbdi  vbdi vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends tally_core
