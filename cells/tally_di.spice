* ==============================================================================
* tally_di.spice
* Direct-injection common-gate input transistor
* ==============================================================================

.subckt tally_di in out vbdi vss

* Input device
* 8 fingers of 5/0.5 in shared-drain pairs keep the INT junction small, and
* narrower fingers fall into a bin with a higher threshold. W = 40 um holds
* weak inversion up to 200 nA, so the photodiode keeps its bias at slow.
XM1 out vbdi in vss sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9

.ends tally_di
