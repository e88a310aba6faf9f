* Extracted core for the wire-load tests: one sink switch per trim unit and
* a few wiring capacitors with round values
.subckt tally_core in vbdi vrst trim0 trim1 trim2 trim3 trim4 pulse vdd vss
X0 net_p0_0 trim0 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X1 net_p1_0 trim1 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X2 net_p1_1 trim1 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X3 net_p2_0 trim2 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X4 net_p2_1 trim2 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X5 net_p2_2 trim2 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X6 net_p2_3 trim2 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X7 net_p3_0 trim3 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X8 net_p3_1 trim3 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X9 net_p3_2 trim3 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X10 net_p3_3 trim3 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X11 net_p3_4 trim3 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X12 net_p3_5 trim3 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X13 net_p3_6 trim3 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X14 net_p3_7 trim3 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X15 net_p4_0 trim4 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X16 net_p4_1 trim4 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X17 net_p4_2 trim4 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X18 net_p4_3 trim4 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X19 net_p4_4 trim4 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X20 net_p4_5 trim4 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X21 net_p4_6 trim4 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X22 net_p4_7 trim4 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X23 net_p4_8 trim4 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X24 net_p4_9 trim4 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X25 net_p4_10 trim4 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X26 net_p4_11 trim4 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X27 net_p4_12 trim4 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X28 net_p4_13 trim4 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X29 net_p4_14 trim4 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X30 net_p4_15 trim4 vrst vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.41 w=0.42 l=0.15
X31 int xreset_gated int vss sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.56 as=7.28 ps=70.71 w=2.25 l=0.5
C0 int vrst 10e-15
C1 int vss 4e-15
C2 int xreset_wr 1e-15
C3 int net_p1_0 1e-15
C4 net_p1_1 int 3e-15
C5 net_p1_0 vss 0.5e-15
C6 xreset_wr trig 2e-15
C7 int int 9e-15
.ends tally_core
