* ==============================================================================
* tally_detect.spice
* Replica-referenced starved inverter with regenerative chain
* ==============================================================================

.subckt tally_detect in vref out vdd vss

* Replica and mirror
* Replica matches one input unit, so the branch trips with INT at vref.
XMr   nr   vref vss  vss sky130_fd_pr__nfet_01v8_lvt l=0.3 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr  nr   nr   vdd  vdd sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Starved inverter
* Four mirror units against four input units. The inputs and the replica are
* low-threshold devices, because at ss and 0 C the standard device carries so
* little at the trip level that the starved node's delay added about 12 fC to
* every count at 100 nA. At 2/0.3 they keep the gate area on INT, and with it
* the threshold mismatch, of 4/0.15. Units are repeated, because the model does
* not scale a ratio by finger count.
XMst1 x nr vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMst2 x nr vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMst3 x nr vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMst4 x nr vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin1 x in vss vss sky130_fd_pr__nfet_01v8_lvt l=0.3 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin2 x in vss vss sky130_fd_pr__nfet_01v8_lvt l=0.3 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin3 x in vss vss sky130_fd_pr__nfet_01v8_lvt l=0.3 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin4 x in vss vss sky130_fd_pr__nfet_01v8_lvt l=0.3 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* Regenerative pull-up, weak enough that the input at VRST clears it
XMfb  x    n1   vdd  vdd sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* Inverter chain
* The first inverter is NMOS-heavy so it switches low on the starved node.
XMp1  n1   x    vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMn1  n1   x    vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2  n2   n1   vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2  n2   n1   vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp3  out  n2   vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn3  out  n2   vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tally_detect
