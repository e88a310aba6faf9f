* tally_di
.subckt tally_di in out vbdi vss
XM1 out vbdi in vss sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
.ends tally_di
