* tally_di.spice: common-gate input device
.subckt tally_di in out vbdi vss
XM1 out vbdi in vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=8
.ends tally_di
