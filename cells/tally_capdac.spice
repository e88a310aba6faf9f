* ==============================================================================
* tally_capdac.spice
* Trimmed MIM integration capacitor, 5-bit binary
* ==============================================================================

.subckt tally_capdac top trim0 trim1 trim2 trim3 trim4 vdd vss

* ------------------------------------------------------------------------------
* Base capacitor
* ------------------------------------------------------------------------------

* The same size as a unit. The wiring and junctions of the drawn core put more
* on INT at code 0 than the larger base used to, so it is kept small.
XCbase top vss sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05

* ------------------------------------------------------------------------------
* Complement of each trim bit
* ------------------------------------------------------------------------------

* Minimum size, static loads
XMinv0n trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinv0p trim0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinv1n trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinv1p trim1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinv2n trim2_n trim2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinv2p trim2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinv3n trim3_n trim3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinv3p trim3_n trim3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinv4n trim4_n trim4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinv4p trim4_n trim4 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Unit capacitors
* ------------------------------------------------------------------------------

* Every unit is 2.05 x 2.05 um with its own plate switches, repeated rather than
* multiplied so each draws its own mismatch. The size sets the trim range against
* the load that the off groups put on INT, and a larger unit takes the step at
* typical past 1.9% of 80 fC.
*
* Each switch is a T whose middle node is pulled up by an NMOS while it is open,
* so the device facing INT sits at a negative gate-source voltage and its channel
* leakage opposes its junction leakage. The middle node and the outer device are
* shared by the units of a group, which leaves five diffusions on INT instead of
* 31 and keeps the cell at 92 devices. The shared devices are as wide as the
* group, so every unit sees the same switch resistance.

* Group 0, 1 unit
XMsink0b sink0 trim0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsink0c vdd trim0_n sink0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtie0a top trim0_n tie0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtie0c vdd trim0 tie0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XCunit0_0 top plate0_0 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink0_0 plate0_0 trim0 sink0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie0_0 plate0_0 trim0_n tie0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71

* Group 1, 2 units
XMsink1b sink1 trim1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsink1c vdd trim1_n sink1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtie1a top trim1_n tie1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMtie1c vdd trim1 tie1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XCunit1_0 top plate1_0 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink1_0 plate1_0 trim1 sink1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie1_0 plate1_0 trim1_n tie1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit1_1 top plate1_1 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink1_1 plate1_1 trim1 sink1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie1_1 plate1_1 trim1_n tie1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71

* Group 2, 4 units
XMsink2b sink2 trim2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.68 nf=1
+ ad=0.487 as=0.487 pd=3.94 ps=3.94
XMsink2c vdd trim2_n sink2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtie2a top trim2_n tie2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.68 nf=1
+ ad=0.487 as=0.487 pd=3.94 ps=3.94
XMtie2c vdd trim2 tie2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XCunit2_0 top plate2_0 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink2_0 plate2_0 trim2 sink2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie2_0 plate2_0 trim2_n tie2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit2_1 top plate2_1 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink2_1 plate2_1 trim2 sink2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie2_1 plate2_1 trim2_n tie2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit2_2 top plate2_2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink2_2 plate2_2 trim2 sink2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie2_2 plate2_2 trim2_n tie2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit2_3 top plate2_3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink2_3 plate2_3 trim2 sink2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie2_3 plate2_3 trim2_n tie2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71

* Group 3, 8 units
XMsink3b sink3 trim3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.36 nf=1
+ ad=0.974 as=0.974 pd=7.30 ps=7.30
XMsink3c vdd trim3_n sink3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtie3a top trim3_n tie3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.36 nf=1
+ ad=0.974 as=0.974 pd=7.30 ps=7.30
XMtie3c vdd trim3 tie3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XCunit3_0 top plate3_0 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink3_0 plate3_0 trim3 sink3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie3_0 plate3_0 trim3_n tie3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit3_1 top plate3_1 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink3_1 plate3_1 trim3 sink3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie3_1 plate3_1 trim3_n tie3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit3_2 top plate3_2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink3_2 plate3_2 trim3 sink3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie3_2 plate3_2 trim3_n tie3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit3_3 top plate3_3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink3_3 plate3_3 trim3 sink3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie3_3 plate3_3 trim3_n tie3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit3_4 top plate3_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink3_4 plate3_4 trim3 sink3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie3_4 plate3_4 trim3_n tie3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit3_5 top plate3_5 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink3_5 plate3_5 trim3 sink3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie3_5 plate3_5 trim3_n tie3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit3_6 top plate3_6 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink3_6 plate3_6 trim3 sink3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie3_6 plate3_6 trim3_n tie3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit3_7 top plate3_7 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink3_7 plate3_7 trim3 sink3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie3_7 plate3_7 trim3_n tie3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71

* Group 4, 16 units
XMsink4b sink4 trim4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.72 nf=1
+ ad=1.949 as=1.949 pd=14.02 ps=14.02
XMsink4c vdd trim4_n sink4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtie4a top trim4_n tie4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.72 nf=1
+ ad=1.949 as=1.949 pd=14.02 ps=14.02
XMtie4c vdd trim4 tie4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XCunit4_0 top plate4_0 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink4_0 plate4_0 trim4 sink4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie4_0 plate4_0 trim4_n tie4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit4_1 top plate4_1 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink4_1 plate4_1 trim4 sink4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie4_1 plate4_1 trim4_n tie4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit4_2 top plate4_2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink4_2 plate4_2 trim4 sink4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie4_2 plate4_2 trim4_n tie4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit4_3 top plate4_3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink4_3 plate4_3 trim4 sink4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie4_3 plate4_3 trim4_n tie4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit4_4 top plate4_4 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink4_4 plate4_4 trim4 sink4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie4_4 plate4_4 trim4_n tie4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit4_5 top plate4_5 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink4_5 plate4_5 trim4 sink4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie4_5 plate4_5 trim4_n tie4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit4_6 top plate4_6 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink4_6 plate4_6 trim4 sink4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie4_6 plate4_6 trim4_n tie4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit4_7 top plate4_7 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink4_7 plate4_7 trim4 sink4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie4_7 plate4_7 trim4_n tie4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit4_8 top plate4_8 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink4_8 plate4_8 trim4 sink4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie4_8 plate4_8 trim4_n tie4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit4_9 top plate4_9 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink4_9 plate4_9 trim4 sink4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie4_9 plate4_9 trim4_n tie4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit4_10 top plate4_10 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink4_10 plate4_10 trim4 sink4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie4_10 plate4_10 trim4_n tie4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit4_11 top plate4_11 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink4_11 plate4_11 trim4 sink4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie4_11 plate4_11 trim4_n tie4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit4_12 top plate4_12 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink4_12 plate4_12 trim4 sink4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie4_12 plate4_12 trim4_n tie4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit4_13 top plate4_13 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink4_13 plate4_13 trim4 sink4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie4_13 plate4_13 trim4_n tie4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit4_14 top plate4_14 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink4_14 plate4_14 trim4 sink4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie4_14 plate4_14 trim4_n tie4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XCunit4_15 top plate4_15 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMsink4_15 plate4_15 trim4 sink4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XMtie4_15 plate4_15 trim4_n tie4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71

.ends tally_capdac
