* ==============================================================================
* tally_mux.spice
* Input selector between photodiode and test current
* ==============================================================================

.subckt tally_mux pd tin test vbdi vrst out vdd vss

* TEST complement
XMip  testb test vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMin  testb test vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Photodiode path, on while TEST is low
* ------------------------------------------------------------------------------
XMpn  out  testb pd  vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpp  out  test  pd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Photodiode dump, on while TEST is high
* ------------------------------------------------------------------------------
XMdn  dump test  pd  vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp  dump testb pd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Same size, fingers and gate as the drawn input device, so PD keeps its bias
* while it is steered away.
* Its drain sits on VRST, near INT, because with the drain on VDD its DIBL set PD
* 7 mV away from its bias under the input device, and the first frame after TEST
* lost two counts to recharging the photodiode.
XMdump vrst vbdi dump vss sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9

* ------------------------------------------------------------------------------
* Test current path, T switch
* ------------------------------------------------------------------------------
XMt1n mid  test  tin vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1p mid  testb tin vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Long channel on the INT side keeps the off leakage into the input inside its 20 pA share.
XMt2n out  test  mid vss sky130_fd_pr__nfet_01v8 l=2 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMt2p out  testb mid vdd sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

XMsh  mid  testb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends tally_mux
