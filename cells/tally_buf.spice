* ==============================================================================
* tally_buf.spice
* Low-gain amplifier for buffered direct injection
* ==============================================================================

.subckt tally_buf in vbdi gate buf vdd vss

* ------------------------------------------------------------------------------
* Mode select
* ------------------------------------------------------------------------------
* Minimum-size inverter, it drives two gates only
XMip   bufb  buf   vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMin   bufb  buf   vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* GATE to VBDI while BUF is low. Minimum size, as it carries no current.
XMsw   gate  bufb  vbdi  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* The triode stack sets about 110 nA in strong inversion from VDD, as in the
* detector, so the bias does not fall with VBDI at the slow corner. Its gates
* on BUF switch the whole amplifier off.
* Diode of two 3/1 units, the unit of every tail
XMbp1  vbp   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMbp2  vbp   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* Long and minimum width, for a small current from a short stack
XMb1   vbp   buf   bs1   vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb2   bs1   buf   bs2   vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb3   bs2   buf   bs3   vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb4   bs3   buf   bs4   vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb5   bs4   buf   bs5   vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb6   bs5   buf   bs6   vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb7   bs6   buf   bs7   vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb8   bs7   buf   bs8   vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb9   bs8   buf   bs9   vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb10  bs9   buf   bs10  vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb11  bs10  buf   bs11  vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb12  bs11  buf   vbn   vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* Sink reference, five times the area of the replica sink
XMbn   vbn   vbn   vss   vss  sky130_fd_pr__nfet_01v8 l=2 w=2.1 nf=1
+ ad=0.61 as=0.61 pd=4.78 ps=4.78

* Off clamps on both bias lines, minimum size
XMoffp vbp   buf   vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMoffn vbn   bufb  vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Photodiode reference
* ------------------------------------------------------------------------------
* One 5/0.5 finger of the input device at the current density of about
* 180 nA in it, so REF sits where plain direct injection holds IN at that
* current, at every corner. GATE then stays near VBDI at the top of the range,
* where the loop is fastest.
XMrep  vdd   vbdi  ref   vss  sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* A fifth of the sink reference, about 22 nA
XMrs   ref   vbn   vss   vss  sky130_fd_pr__nfet_01v8 l=2 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* REF is pulled up hard by the replica and down by 22 nA only. Without this
* capacitor the tail of the input pair kicked REF up by 0.7 V through the gate
* of XM2 at power-up, and the loop then charged IN up to INT.
XCref  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------
* Two PMOS pairs share one mirror. The IN pair drives GATE and the GATE pair
* holds it against VBDI, so the gain is the ratio of their transconductances,
* about 9 at 200 nA. GATE is the only high-impedance node.
* Input pair tail, eight units (440 nA)
XMt1a  tail1 vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMt1b  tail1 vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMt1c  tail1 vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMt1d  tail1 vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMt1e  tail1 vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMt1f  tail1 vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMt1g  tail1 vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMt1h  tail1 vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* Feedback pair tail, one unit (55 nA)
XMt2   tail2 vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* Input pair, 8/0.5 in weak inversion. Short, for the least capacitance on GATE
* and on REF.
XM1    gate  in    tail1 tail1 sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2    mir   ref   tail1 tail1 sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* Feedback pair in weak inversion, small, as it carries one unit
XM3    gate  gate  tail2 tail2 sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4    mir   vbdi  tail2 tail2 sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Mirror, 1/1 for a pole far above the loop's crossover
XMd    mir   mir   vss   vss  sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo    gate  mir   vss   vss  sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tally_buf
