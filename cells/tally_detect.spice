* ==============================================================================
* tally_detect.spice
* Threshold detector, preamplifier and starved comparator
* ==============================================================================

.subckt tally_detect in vref out vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* The stack of NMOS with their gates on VDD works in triode, so the branch
* current is set in strong inversion from VDD and not by a V_GS of VBDI. It
* moves by about 15% either way over the corners.
XMbp  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 l=4 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbn1  vbp  vdd  bs1  vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbn2  bs1  vdd  bs2  vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbn3  bs2  vdd  bs3  vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbn4  bs3  vdd  bs4  vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbn5  bs4  vdd  bs5  vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbn6  bs5  vdd  bs6  vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbn7  bs6  vdd  bs7  vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbn8  bs7  vdd  bs8  vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbn9  bs8  vdd  bs9  vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbn10 bs9  vdd  bs10 vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbn11 bs10 vdd  bs11 vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbn12 bs11 vdd  vss  vss  sky130_fd_pr__nfet_01v8 l=10 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------
* Tail, six units of the bias diode
XMt1  tail vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 l=4 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt2  tail vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 l=4 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt3  tail vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 l=4 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt4  tail vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 l=4 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt5  tail vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 l=4 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt6  tail vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 l=4 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS pair, 2/0.3 um in weak inversion for the most gm per current
XMin  a    in   tail vdd  sky130_fd_pr__pfet_01v8 l=0.3 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref b    vref tail vdd  sky130_fd_pr__pfet_01v8 l=0.3 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Diode loads, minimum size to keep a and b fast
XMla  a    a    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMlb  b    b    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Current comparator
* ------------------------------------------------------------------------------
* Each branch copies one side of the pair, so its current falls away as INT
* rises above VBDI.
XMma  c    a    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpc  c    c    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpx  x    c    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMmb  x    b    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* Starved node
* XMsp repeats XMpc and XMsn repeats XMma, so y balances when x equals c and
* the trip needs no threshold to line up with another. Both gates move the
* same way at the trip.
XMsp  y    x    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsn  y    a    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------
XMp2  n2   y    vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMn2  n2   y    vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMp3  out  n2   vdd  vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn3  out  n2   vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends tally_detect
