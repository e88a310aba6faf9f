* ==============================================================================
* tally_detect.spice
* Threshold detector, preamplifier and gain stage
* ==============================================================================

.subckt tally_detect in vref out vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* The stack of NMOS with their gates on VDD works in triode, so the branch
* current is set in strong inversion from VDD and not by a V_GS of VBDI. The
* diode is wide, so the tail keeps its saturation with the 0.14 V to 0.23 V
* left above the pair (op at slow and typical).
XMbp   vbp   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMbn1  vbp   vdd   bs1   vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbn2  bs1   vdd   bs2   vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbn3  bs2   vdd   bs3   vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbn4  bs3   vdd   bs4   vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbn5  bs4   vdd   bs5   vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbn6  bs5   vdd   bs6   vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbn7  bs6   vdd   bs7   vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbn8  bs7   vdd   bs8   vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbn9  bs8   vdd   bs9   vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbn10 bs9   vdd   bs10  vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbn11 bs10  vdd   bs11  vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbn12 bs11  vdd   vss   vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------
* Tail, 12 units of the bias diode. The preamplifier's current sets the lag, which
* is longest at slow and 70 C; two units more than before took the ramp lost at
* 200 nA there from 8.0 mV to 7.5 mV on the drawn core (design note 1.38).
XMt1   tail  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMt2   tail  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMt3   tail  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMt4   tail  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMt5   tail  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMt6   tail  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMt7   tail  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMt8   tail  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMt9   tail  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMt10  tail  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMt11  tail  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMt12  tail  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* PMOS pair in weak inversion. Its offset, 3.1 mV one sigma, sets most of the
* spread of the charge per count over mismatch, so it is wide, and it is
* short, because its gate area on the tail costs lag (design note 1.39).
XMin   pa    in    tail  vdd  sky130_fd_pr__pfet_01v8 l=0.5 w=14 nf=1
+ ad=4.06 as=4.06 pd=28.58 ps=28.58
XMref  pb    vref  tail  vdd  sky130_fd_pr__pfet_01v8 l=0.5 w=14 nf=1
+ ad=4.06 as=4.06 pd=28.58 ps=28.58

* Cascodes with their gates on VSS keep the pair's drain capacitance off a.
* Their sources sit one |V_GS| above VSS, which leaves the pair about 0.3 V
* of V_DS at every corner. Minimum width for the least capacitance on a.
XMca   a     vss   pa    vdd  sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMcb   b     vss   pb    vdd  sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* Mirror load in strong inversion, long and of twice the area of a minimum
* device, so a threshold error is a small current error. The diode sits on
* the reference side, so a rises as INT falls.
XMlb   b     b     vss   vss  sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMla   a     b     vss   vss  sky130_fd_pr__nfet_01v8 l=6 w=0.84 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* A trickle into the diode makes the mirror sink more than the input side
* gives, so the trip sits about 5 mV below VREF, inside the span that the
* ramps of the detector bench cover. Long for about a third of a unit.
XMof1  b     vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=3 w=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* ------------------------------------------------------------------------------
* Clamp on a
* ------------------------------------------------------------------------------
* Above the trip the mirror would pull a to VSS, and a would then slew 0.7 V
* before the gain stage moves. The clamp holds a about 0.14 V below the gain
* stage's trip (21 mV one sigma over mismatch) and is off well before it, and
* its current comes from the tail, not from VDD. The diodes copy the gain
* stage's V_GS: the wide lower one sets the margin, the upper one matches the
* clamp and its body effect.
* Bias, 1 unit of the bias diode
XMvc1  vc    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
* Same size as the clamp
XMd2   vc    vc    vd1   vss  sky130_fd_pr__nfet_01v8 l=0.3 w=0.84 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
* Wide, so the clamp sits below the trip at every corner
XMd1   vd1   vd1   vss   vss  sky130_fd_pr__nfet_01v8 l=0.3 w=2.0 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* Four times the minimum area, so its threshold tracks the gain stage's to
* about 20 mV, still short for a steep turn-off
XMcl   tail  vc    a     vss  sky130_fd_pr__nfet_01v8 l=0.3 w=0.84 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Gain stage
* ------------------------------------------------------------------------------
* Short NMOS to keep a fast, the size of the clamp so their thresholds track.
* Its threshold and the source current set where y trips on a, and that is
* divided by the preamplifier's gain.
XMgn   y     a     vss   vss  sky130_fd_pr__nfet_01v8 l=0.3 w=0.84 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
* Source, 3 units of the bias diode
XMgp1  y     vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMgp2  y     vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMgp3  y     vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 l=1 w=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------
XMp2   n2    y     vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMn2   n2    y     vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMp3   out   n2    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn3   out   n2    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends tally_detect
