* ==============================================================================
* tally_reset.spice
* Current-starved one-shot, reset switch and PULSE driver
* ==============================================================================

.subckt tally_reset trig int drain vrst vbdi pulse vdd vss

* ------------------------------------------------------------------------------
* Set gate, armed while the hold-off is low
* ------------------------------------------------------------------------------
* The set input does not look at q, so it lasts until trig is released and the
* latch always settles.
* Series PMOS at four times the minimum NMOS, for the stack and the hole mobility
XMsp1 sp1  trig vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
XMsp2 set  hold sp1  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
XMsn1 set  trig vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsn2 set  hold vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Set-reset latch
* ------------------------------------------------------------------------------
* NOR gates sized as the set gate
* q = nor(width, qb)
XMqp1 qp1  width vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
XMqp2 q    qb   qp1  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
XMqn1 q    width vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMqn2 q    qb   vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* qb = nor(set, q)
XMbp1 bp1  set  vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
XMbp2 qb   q    bp1  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
XMbn1 qb   set  vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbn2 qb   q    vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Pulse width, rising edge of the switch gate delayed by a starved pull-down
* ------------------------------------------------------------------------------
* Switch and recharge, 0.84 um restores wr well within the hold-off
XMwp1 wr   gate vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMwn1 wr   gate ws   vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* Gate on VDD, so the NMOS overdrive of over 1.2 V holds the width within 3 ns to 6 ns.
* W = 0.8 um centres the width on the extracted core, whose wiring adds about
* 10 fF to wr and 35 fF to the switch gate. The wider device also spreads less
* than the 0.42 um one did (1.7:1 against 1.8:1 over the corners).
XMws  ws   vdd  vss  vss sky130_fd_pr__nfet_01v8 l=6 w=0.8 nf=1
+ ad=0.23 as=0.23 pd=2.18 ps=2.18

* Gate capacitance, so the slow corner's thicker oxide offsets part of its weaker pull-down
XMcw  vss  wr   vss  vss sky130_fd_pr__nfet_01v8 l=1.5 w=3.1 nf=1
+ ad=0.9 as=0.9 pd=6.78 ps=6.78

* Three stages keep the reset asserted until qb has latched the cleared state.
* Minimum NMOS and twice as wide a PMOS put the first trip near VDD/2, which
* gave the smallest spread of the width (a PMOS-heavy or NMOS-heavy first stage
* widened it).
XMwp2 wb1  wr   vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMwn2 wb1  wr   vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMwp3 wb2  wb1  vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMwn3 wb2  wb1  vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMwp4 width wb2 vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMwn4 width wb2 vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Hold-off, from the end of the pulse, starved like the width element
* ------------------------------------------------------------------------------
* hr is held at VDD while PULSE is high and falls through three units of the
* width pull-down onto three units of its capacitor, so the hold-off is about
* nine discharges of wr and tracks the width over the corners. The detector
* must release trig within it at every mismatch sample, and most of all on
* the schematic with its wire loads at slow, where it releases last (design
* note 1.39).

* Precharge, W = 1.68 um fills the 120 fF of hr well within the shortest pulse
XMhp1 hr   pn   vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
* Switch, as XMwn1
XMhn1 hr   pn   hs1  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* Three units of XMws in series, a third of its current. Two units left the
* shortest period at 11.3 ns once the pull-down was widened.
XMhs1 hs1  vdd  hs2  vss sky130_fd_pr__nfet_01v8 l=6 w=0.8 nf=1
+ ad=0.23 as=0.23 pd=2.18 ps=2.18
XMhs2 hs2  vdd  hs3  vss sky130_fd_pr__nfet_01v8 l=6 w=0.8 nf=1
+ ad=0.23 as=0.23 pd=2.18 ps=2.18
XMhs3 hs3  vdd  vss  vss sky130_fd_pr__nfet_01v8 l=6 w=0.8 nf=1
+ ad=0.23 as=0.23 pd=2.18 ps=2.18

* Three units of XMcw, three times its capacitance
XMch1 vss  hr   vss  vss sky130_fd_pr__nfet_01v8 l=1.5 w=3.1 nf=1
+ ad=0.9 as=0.9 pd=6.78 ps=6.78
XMch2 vss  hr   vss  vss sky130_fd_pr__nfet_01v8 l=1.5 w=3.1 nf=1
+ ad=0.9 as=0.9 pd=6.78 ps=6.78
XMch3 vss  hr   vss  vss sky130_fd_pr__nfet_01v8 l=1.5 w=3.1 nf=1
+ ad=0.9 as=0.9 pd=6.78 ps=6.78

* Two minimum inverters, as the width chain, so hold follows hr
XMhp2 hb   hr   vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMhn2 hb   hr   vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhp3 hold hb   vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMhn3 hold hb   vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Switch and dummy drive
* ------------------------------------------------------------------------------
* A Schmitt trigger after the latch, so a half-set latch never half-opens the switch.
* Without it the loop through INT and trig can hold the latch at its balance point.
XMsp1s px   q    vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMsp2s gn   q    px   vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMsp3s px   gn   vss  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsn1s gn   q    nx   vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsn2s nx   q    vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsn3s nx   gn   vdd  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* Gate drive, 3/1.5 um switches the 9 um switch gate within about 0.1 ns
XMgp2 gate gn   vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMgn2 gate gn   vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1
+ ad=0.44 as=0.44 pd=3.58 ps=3.58

* The dummy turns on one stage after the switch turns off, so its charge comes from INT alone.
XMgp3 gated gate vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1
+ ad=0.44 as=0.44 pd=3.58 ps=3.58
XMgn3 gated gate vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 nf=1
+ ad=0.22 as=0.22 pd=2.08 ps=2.08

* ------------------------------------------------------------------------------
* Reset switch and half-size dummy
* ------------------------------------------------------------------------------
* 9/0.5 settles 364 fF to 0.1% within 3 ns at slow; two fingers share the INT drain.
XMsw  int  gate vrst vss sky130_fd_pr__nfet_01v8 l=0.5 w=9 nf=2
+ ad=1.31 as=2.61 pd=9.58 ps=19.16
XMdm  int  gated int vss sky130_fd_pr__nfet_01v8 l=0.5 w=4.5 nf=1
+ ad=1.31 as=1.31 pd=9.58 ps=9.58

* ------------------------------------------------------------------------------
* Drain switch, open from trig until the reset switch is off
* ------------------------------------------------------------------------------
* The input device's drain is cut from INT while INT is reset, so the
* photocurrent of that time is held on the drain and reaches INT once the
* switch closes. It opens two gate delays after trig falls, well before the
* reset switch turns on, and closes only once gated has risen. The latch's qb
* also opens it, so a trig runt that sets the latch cannot reset the drain.
* link = and(trig, qb, gated)
XMlp1 linkb trig  vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMlp2 linkb qb    vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMlp3 linkb gated vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* Three in series, each at twice the minimum
XMln1 linkb trig  ln1  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMln2 ln1   qb    ln2  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMln3 ln2   gated vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMlp4 link  linkb vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMln4 link  linkb vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* Minimum NMOS, so its channel charge, a fixed part of every count, stays
* near 0.3 fC. Drain and INT never rise above VRST, so an NMOS passes both.
XMlink drain link int vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* PULSE driver
* ------------------------------------------------------------------------------
* Two stages tapering by 4 into the 50 fF pin load
XMop1 pn   gate vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMon1 pn   gate vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.15 as=0.15 pd=1.58 ps=1.58
XMop2 pulse pn  vdd  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
XMon2 pulse pn  vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16

.ends tally_reset
