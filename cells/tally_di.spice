* ==============================================================================
* tally_di.spice
* Direct-injection common-gate input transistor
* ==============================================================================

.subckt tally_di in out vbdi vss

* Input device
* 24 fingers of 1.67/0.5 in shared-drain pairs, as drawn in the logic row
* under the array. W = 40 um holds weak inversion up to 200 nA, so the
* photodiode keeps its bias at slow.
XM1 out vbdi in vss sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=24
+ ad=5.8 as=6.29 pd=6.96 ps=10.9

.ends tally_di
