* ==============================================================================
* tally_capdac.spice
* Trimmed MIM integration capacitor, 5-bit binary
* ==============================================================================

.subckt tally_capdac top vrst trim0 trim1 trim2 trim3 trim4 vdd vss

* ------------------------------------------------------------------------------
* Base capacitor
* ------------------------------------------------------------------------------

* Sets the charge at code 0. The detector, the reset switch and the wiring put
* the rest of code 0 on INT, so this size follows them. It centres the range
* between code 0 at slow on the extracted core, where the extractor counts
* INT's diffusion twice on the reset dummy, and code 31 at fast on the schematic
* with its wire loads, so each end keeps 5% over the detector's offset spread.
XCbase top vss sky130_fd_pr__cap_mim_m3_1 w=8.35 l=3.55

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

* Every unit is 1.40 um square with its own two plate switches and nothing
* shared with another unit, so a group is exactly its units and the weights are
* binary at every corner. At 1.40 um the schematic with its wire loads keeps 5%
* of range above code 31 at fast, where code 31 is lowest (1.38 um left 4.4%).
* Units are repeated, never multiplied, so each draws its own mismatch.
*
* An on unit's plate goes to VRST and an off unit's plate to INT. Both switches
* then sit between nodes at 0.53 V to 0.75 V with their gates at 0 V when off,
* so their channel leakage is cut by more than 0.5 V of negative gate drive. To
* VSS, the off tie switch would have no gate drive, and its leakage does not
* fall with length in this kit: 3.0, 2.7 and 4.0 pA per device at 0.15, 0.5
* and 1 um (ff, 70 C, 0.75 V), 93 pA for 31 units.
*
* Minimum size: a unit settles through either switch in well under 1 ns, and
* the tie switch's channel is on INT whenever its unit is off.

* Group 0, 1 unit
XCunit0_0 top plate0_0 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink0_0 plate0_0 trim0 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie0_0 plate0_0 trim0_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42

* Group 1, 2 units
XCunit1_0 top plate1_0 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink1_0 plate1_0 trim1 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie1_0 plate1_0 trim1_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit1_1 top plate1_1 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink1_1 plate1_1 trim1 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie1_1 plate1_1 trim1_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42

* Group 2, 4 units
XCunit2_0 top plate2_0 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink2_0 plate2_0 trim2 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie2_0 plate2_0 trim2_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit2_1 top plate2_1 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink2_1 plate2_1 trim2 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie2_1 plate2_1 trim2_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit2_2 top plate2_2 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink2_2 plate2_2 trim2 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie2_2 plate2_2 trim2_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit2_3 top plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink2_3 plate2_3 trim2 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie2_3 plate2_3 trim2_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42

* Group 3, 8 units
XCunit3_0 top plate3_0 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink3_0 plate3_0 trim3 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie3_0 plate3_0 trim3_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit3_1 top plate3_1 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink3_1 plate3_1 trim3 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie3_1 plate3_1 trim3_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit3_2 top plate3_2 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink3_2 plate3_2 trim3 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie3_2 plate3_2 trim3_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit3_3 top plate3_3 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink3_3 plate3_3 trim3 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie3_3 plate3_3 trim3_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit3_4 top plate3_4 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink3_4 plate3_4 trim3 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie3_4 plate3_4 trim3_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit3_5 top plate3_5 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink3_5 plate3_5 trim3 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie3_5 plate3_5 trim3_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit3_6 top plate3_6 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink3_6 plate3_6 trim3 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie3_6 plate3_6 trim3_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit3_7 top plate3_7 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink3_7 plate3_7 trim3 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie3_7 plate3_7 trim3_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42

* Group 4, 16 units
XCunit4_0 top plate4_0 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink4_0 plate4_0 trim4 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie4_0 plate4_0 trim4_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit4_1 top plate4_1 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink4_1 plate4_1 trim4 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie4_1 plate4_1 trim4_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit4_2 top plate4_2 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink4_2 plate4_2 trim4 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie4_2 plate4_2 trim4_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit4_3 top plate4_3 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink4_3 plate4_3 trim4 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie4_3 plate4_3 trim4_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit4_4 top plate4_4 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink4_4 plate4_4 trim4 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie4_4 plate4_4 trim4_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit4_5 top plate4_5 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink4_5 plate4_5 trim4 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie4_5 plate4_5 trim4_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit4_6 top plate4_6 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink4_6 plate4_6 trim4 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie4_6 plate4_6 trim4_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit4_7 top plate4_7 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink4_7 plate4_7 trim4 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie4_7 plate4_7 trim4_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit4_8 top plate4_8 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink4_8 plate4_8 trim4 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie4_8 plate4_8 trim4_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit4_9 top plate4_9 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink4_9 plate4_9 trim4 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie4_9 plate4_9 trim4_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit4_10 top plate4_10 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink4_10 plate4_10 trim4 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie4_10 plate4_10 trim4_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit4_11 top plate4_11 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink4_11 plate4_11 trim4 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie4_11 plate4_11 trim4_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit4_12 top plate4_12 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink4_12 plate4_12 trim4 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie4_12 plate4_12 trim4_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit4_13 top plate4_13 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink4_13 plate4_13 trim4 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie4_13 plate4_13 trim4_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit4_14 top plate4_14 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink4_14 plate4_14 trim4 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie4_14 plate4_14 trim4_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XCunit4_15 top plate4_15 sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40
XMsink4_15 plate4_15 trim4 vrst vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42
XMtie4_15 plate4_15 trim4_n top vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42

.ends tally_capdac
