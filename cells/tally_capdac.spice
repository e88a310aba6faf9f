* ==============================================================================
* tally_capdac.spice
* Trimmed MIM integration capacitor, 5-bit binary
* ==============================================================================

.subckt tally_capdac top trim0 trim1 trim2 trim3 trim4 vdd vss

* ------------------------------------------------------------------------------
* Base capacitor
* ------------------------------------------------------------------------------

* 6.4 x 6.4 um leaves about 5% of trim spare at both ends, with the blocks on INT.
XCbase top vss sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4

* Wire-load estimates until layout. The base bottom plate sits on vss, so its
* own parasitic is shorted and only the top-plate straps across the array load INT.
Cbase_plate top vss 2f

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

* Every unit is 1.92 x 1.92 um with its own switch pair, repeated rather than
* multiplied so each draws its own mismatch. A unit larger than this makes the
* step exceed 1.8 % at the slow corner, and a smaller one widens the corner spread
* through the MIM edge term.
*
* Each switch is a T whose middle node is pulled up by an NMOS while it is
* open. The device facing INT then sits at a negative gate-source voltage,
* which keeps its leakage off INT (a plain 0.42 um switch leaks about 2 pA at
* fast, 70 C). A PMOS pull-up would leak about 1 nA into INT there. All devices
* are minimum size to keep the off-unit load on INT small.
*
* plate: bottom plate, sink: middle of the switch to vss, tie: middle of the
* switch to top. Wire-load estimates until layout: plate 0.5 fF (M3 area and
* fringe to substrate) and 0.3 fF of via stack to the switches below the unit.

* Group 0, 1 unit
XCunit0_0 top plate0_0 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate0_0 plate0_0 vss 0.5f
Cwire0_0 plate0_0 vss 0.3f
XMsink0_0a plate0_0 trim0 sink0_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink0_0b sink0_0 trim0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink0_0c vdd trim0_n sink0_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie0_0a top trim0_n tie0_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie0_0b tie0_0 trim0_n plate0_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie0_0c vdd trim0 tie0_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Group 1, 2 units
XCunit1_0 top plate1_0 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate1_0 plate1_0 vss 0.5f
Cwire1_0 plate1_0 vss 0.3f
XMsink1_0a plate1_0 trim1 sink1_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink1_0b sink1_0 trim1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink1_0c vdd trim1_n sink1_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie1_0a top trim1_n tie1_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie1_0b tie1_0 trim1_n plate1_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie1_0c vdd trim1 tie1_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit1_1 top plate1_1 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate1_1 plate1_1 vss 0.5f
Cwire1_1 plate1_1 vss 0.3f
XMsink1_1a plate1_1 trim1 sink1_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink1_1b sink1_1 trim1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink1_1c vdd trim1_n sink1_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie1_1a top trim1_n tie1_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie1_1b tie1_1 trim1_n plate1_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie1_1c vdd trim1 tie1_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Group 2, 4 units
XCunit2_0 top plate2_0 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate2_0 plate2_0 vss 0.5f
Cwire2_0 plate2_0 vss 0.3f
XMsink2_0a plate2_0 trim2 sink2_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink2_0b sink2_0 trim2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink2_0c vdd trim2_n sink2_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie2_0a top trim2_n tie2_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie2_0b tie2_0 trim2_n plate2_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie2_0c vdd trim2 tie2_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit2_1 top plate2_1 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate2_1 plate2_1 vss 0.5f
Cwire2_1 plate2_1 vss 0.3f
XMsink2_1a plate2_1 trim2 sink2_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink2_1b sink2_1 trim2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink2_1c vdd trim2_n sink2_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie2_1a top trim2_n tie2_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie2_1b tie2_1 trim2_n plate2_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie2_1c vdd trim2 tie2_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit2_2 top plate2_2 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate2_2 plate2_2 vss 0.5f
Cwire2_2 plate2_2 vss 0.3f
XMsink2_2a plate2_2 trim2 sink2_2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink2_2b sink2_2 trim2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink2_2c vdd trim2_n sink2_2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie2_2a top trim2_n tie2_2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie2_2b tie2_2 trim2_n plate2_2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie2_2c vdd trim2 tie2_2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit2_3 top plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate2_3 plate2_3 vss 0.5f
Cwire2_3 plate2_3 vss 0.3f
XMsink2_3a plate2_3 trim2 sink2_3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink2_3b sink2_3 trim2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink2_3c vdd trim2_n sink2_3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie2_3a top trim2_n tie2_3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie2_3b tie2_3 trim2_n plate2_3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie2_3c vdd trim2 tie2_3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Group 3, 8 units
XCunit3_0 top plate3_0 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate3_0 plate3_0 vss 0.5f
Cwire3_0 plate3_0 vss 0.3f
XMsink3_0a plate3_0 trim3 sink3_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink3_0b sink3_0 trim3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink3_0c vdd trim3_n sink3_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie3_0a top trim3_n tie3_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie3_0b tie3_0 trim3_n plate3_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie3_0c vdd trim3 tie3_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit3_1 top plate3_1 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate3_1 plate3_1 vss 0.5f
Cwire3_1 plate3_1 vss 0.3f
XMsink3_1a plate3_1 trim3 sink3_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink3_1b sink3_1 trim3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink3_1c vdd trim3_n sink3_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie3_1a top trim3_n tie3_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie3_1b tie3_1 trim3_n plate3_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie3_1c vdd trim3 tie3_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit3_2 top plate3_2 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate3_2 plate3_2 vss 0.5f
Cwire3_2 plate3_2 vss 0.3f
XMsink3_2a plate3_2 trim3 sink3_2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink3_2b sink3_2 trim3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink3_2c vdd trim3_n sink3_2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie3_2a top trim3_n tie3_2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie3_2b tie3_2 trim3_n plate3_2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie3_2c vdd trim3 tie3_2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit3_3 top plate3_3 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate3_3 plate3_3 vss 0.5f
Cwire3_3 plate3_3 vss 0.3f
XMsink3_3a plate3_3 trim3 sink3_3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink3_3b sink3_3 trim3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink3_3c vdd trim3_n sink3_3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie3_3a top trim3_n tie3_3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie3_3b tie3_3 trim3_n plate3_3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie3_3c vdd trim3 tie3_3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit3_4 top plate3_4 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate3_4 plate3_4 vss 0.5f
Cwire3_4 plate3_4 vss 0.3f
XMsink3_4a plate3_4 trim3 sink3_4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink3_4b sink3_4 trim3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink3_4c vdd trim3_n sink3_4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie3_4a top trim3_n tie3_4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie3_4b tie3_4 trim3_n plate3_4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie3_4c vdd trim3 tie3_4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit3_5 top plate3_5 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate3_5 plate3_5 vss 0.5f
Cwire3_5 plate3_5 vss 0.3f
XMsink3_5a plate3_5 trim3 sink3_5 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink3_5b sink3_5 trim3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink3_5c vdd trim3_n sink3_5 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie3_5a top trim3_n tie3_5 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie3_5b tie3_5 trim3_n plate3_5 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie3_5c vdd trim3 tie3_5 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit3_6 top plate3_6 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate3_6 plate3_6 vss 0.5f
Cwire3_6 plate3_6 vss 0.3f
XMsink3_6a plate3_6 trim3 sink3_6 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink3_6b sink3_6 trim3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink3_6c vdd trim3_n sink3_6 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie3_6a top trim3_n tie3_6 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie3_6b tie3_6 trim3_n plate3_6 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie3_6c vdd trim3 tie3_6 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit3_7 top plate3_7 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate3_7 plate3_7 vss 0.5f
Cwire3_7 plate3_7 vss 0.3f
XMsink3_7a plate3_7 trim3 sink3_7 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink3_7b sink3_7 trim3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink3_7c vdd trim3_n sink3_7 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie3_7a top trim3_n tie3_7 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie3_7b tie3_7 trim3_n plate3_7 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie3_7c vdd trim3 tie3_7 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Group 4, 16 units
XCunit4_0 top plate4_0 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate4_0 plate4_0 vss 0.5f
Cwire4_0 plate4_0 vss 0.3f
XMsink4_0a plate4_0 trim4 sink4_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink4_0b sink4_0 trim4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink4_0c vdd trim4_n sink4_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie4_0a top trim4_n tie4_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie4_0b tie4_0 trim4_n plate4_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie4_0c vdd trim4 tie4_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit4_1 top plate4_1 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate4_1 plate4_1 vss 0.5f
Cwire4_1 plate4_1 vss 0.3f
XMsink4_1a plate4_1 trim4 sink4_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink4_1b sink4_1 trim4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink4_1c vdd trim4_n sink4_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie4_1a top trim4_n tie4_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie4_1b tie4_1 trim4_n plate4_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie4_1c vdd trim4 tie4_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit4_2 top plate4_2 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate4_2 plate4_2 vss 0.5f
Cwire4_2 plate4_2 vss 0.3f
XMsink4_2a plate4_2 trim4 sink4_2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink4_2b sink4_2 trim4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink4_2c vdd trim4_n sink4_2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie4_2a top trim4_n tie4_2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie4_2b tie4_2 trim4_n plate4_2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie4_2c vdd trim4 tie4_2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit4_3 top plate4_3 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate4_3 plate4_3 vss 0.5f
Cwire4_3 plate4_3 vss 0.3f
XMsink4_3a plate4_3 trim4 sink4_3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink4_3b sink4_3 trim4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink4_3c vdd trim4_n sink4_3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie4_3a top trim4_n tie4_3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie4_3b tie4_3 trim4_n plate4_3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie4_3c vdd trim4 tie4_3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit4_4 top plate4_4 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate4_4 plate4_4 vss 0.5f
Cwire4_4 plate4_4 vss 0.3f
XMsink4_4a plate4_4 trim4 sink4_4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink4_4b sink4_4 trim4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink4_4c vdd trim4_n sink4_4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie4_4a top trim4_n tie4_4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie4_4b tie4_4 trim4_n plate4_4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie4_4c vdd trim4 tie4_4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit4_5 top plate4_5 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate4_5 plate4_5 vss 0.5f
Cwire4_5 plate4_5 vss 0.3f
XMsink4_5a plate4_5 trim4 sink4_5 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink4_5b sink4_5 trim4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink4_5c vdd trim4_n sink4_5 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie4_5a top trim4_n tie4_5 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie4_5b tie4_5 trim4_n plate4_5 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie4_5c vdd trim4 tie4_5 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit4_6 top plate4_6 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate4_6 plate4_6 vss 0.5f
Cwire4_6 plate4_6 vss 0.3f
XMsink4_6a plate4_6 trim4 sink4_6 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink4_6b sink4_6 trim4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink4_6c vdd trim4_n sink4_6 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie4_6a top trim4_n tie4_6 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie4_6b tie4_6 trim4_n plate4_6 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie4_6c vdd trim4 tie4_6 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit4_7 top plate4_7 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate4_7 plate4_7 vss 0.5f
Cwire4_7 plate4_7 vss 0.3f
XMsink4_7a plate4_7 trim4 sink4_7 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink4_7b sink4_7 trim4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink4_7c vdd trim4_n sink4_7 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie4_7a top trim4_n tie4_7 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie4_7b tie4_7 trim4_n plate4_7 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie4_7c vdd trim4 tie4_7 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit4_8 top plate4_8 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate4_8 plate4_8 vss 0.5f
Cwire4_8 plate4_8 vss 0.3f
XMsink4_8a plate4_8 trim4 sink4_8 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink4_8b sink4_8 trim4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink4_8c vdd trim4_n sink4_8 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie4_8a top trim4_n tie4_8 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie4_8b tie4_8 trim4_n plate4_8 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie4_8c vdd trim4 tie4_8 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit4_9 top plate4_9 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate4_9 plate4_9 vss 0.5f
Cwire4_9 plate4_9 vss 0.3f
XMsink4_9a plate4_9 trim4 sink4_9 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink4_9b sink4_9 trim4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink4_9c vdd trim4_n sink4_9 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie4_9a top trim4_n tie4_9 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie4_9b tie4_9 trim4_n plate4_9 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie4_9c vdd trim4 tie4_9 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit4_10 top plate4_10 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate4_10 plate4_10 vss 0.5f
Cwire4_10 plate4_10 vss 0.3f
XMsink4_10a plate4_10 trim4 sink4_10 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink4_10b sink4_10 trim4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink4_10c vdd trim4_n sink4_10 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie4_10a top trim4_n tie4_10 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie4_10b tie4_10 trim4_n plate4_10 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie4_10c vdd trim4 tie4_10 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit4_11 top plate4_11 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate4_11 plate4_11 vss 0.5f
Cwire4_11 plate4_11 vss 0.3f
XMsink4_11a plate4_11 trim4 sink4_11 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink4_11b sink4_11 trim4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink4_11c vdd trim4_n sink4_11 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie4_11a top trim4_n tie4_11 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie4_11b tie4_11 trim4_n plate4_11 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie4_11c vdd trim4 tie4_11 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit4_12 top plate4_12 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate4_12 plate4_12 vss 0.5f
Cwire4_12 plate4_12 vss 0.3f
XMsink4_12a plate4_12 trim4 sink4_12 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink4_12b sink4_12 trim4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink4_12c vdd trim4_n sink4_12 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie4_12a top trim4_n tie4_12 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie4_12b tie4_12 trim4_n plate4_12 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie4_12c vdd trim4 tie4_12 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit4_13 top plate4_13 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate4_13 plate4_13 vss 0.5f
Cwire4_13 plate4_13 vss 0.3f
XMsink4_13a plate4_13 trim4 sink4_13 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink4_13b sink4_13 trim4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink4_13c vdd trim4_n sink4_13 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie4_13a top trim4_n tie4_13 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie4_13b tie4_13 trim4_n plate4_13 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie4_13c vdd trim4 tie4_13 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit4_14 top plate4_14 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate4_14 plate4_14 vss 0.5f
Cwire4_14 plate4_14 vss 0.3f
XMsink4_14a plate4_14 trim4 sink4_14 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink4_14b sink4_14 trim4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink4_14c vdd trim4_n sink4_14 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie4_14a top trim4_n tie4_14 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie4_14b tie4_14 trim4_n plate4_14 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie4_14c vdd trim4 tie4_14 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCunit4_15 top plate4_15 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
Cplate4_15 plate4_15 vss 0.5f
Cwire4_15 plate4_15 vss 0.3f
XMsink4_15a plate4_15 trim4 sink4_15 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMsink4_15b sink4_15 trim4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMsink4_15c vdd trim4_n sink4_15 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie4_15a top trim4_n tie4_15 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMtie4_15b tie4_15 trim4_n plate4_15 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMtie4_15c vdd trim4 tie4_15 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends tally_capdac
