* ==============================================================================
* tally_bench.inc
* Pin sources shared by the channel testbenches
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, 1 ohm source
* ------------------------------------------------------------------------------
.subckt tally_supply vdd vss
Vsupply src vss {vdd}
Rsupply src vdd 1
.ends tally_supply

* ------------------------------------------------------------------------------
* References from the chip bias block
* ------------------------------------------------------------------------------
.subckt tally_refs vbdi vrst vss
Vbdi  bdi_src vss 0.53
Rbdi  bdi_src vbdi 10k
Vrst  rst_src vss 0.75
Rrst  rst_src vrst 200
.ends tally_refs

* ------------------------------------------------------------------------------
* Static trim code, logic levels through 1 kohm
* ------------------------------------------------------------------------------
.subckt tally_trim trim0 trim1 trim2 trim3 trim4 vss code=16
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
V0 t0 vss {vdd*bit0}
V1 t1 vss {vdd*bit1}
V2 t2 vss {vdd*bit2}
V3 t3 vss {vdd*bit3}
V4 t4 vss {vdd*bit4}
R0 t0 trim0 1k
R1 t1 trim1 1k
R2 t2 trim2 1k
R3 t3 trim3 1k
R4 t4 trim4 1k
.ends tally_trim

* ------------------------------------------------------------------------------
* Bench photodiode and tester source
* ------------------------------------------------------------------------------
* The photocurrent is a source from the cathode to VSS, beside 20 pF and 10 Gohm.
.subckt tally_photodiode pd vss iph=100n
Iph  pd vss {iph}
Cpd  pd vss 20p
Rpd  pd vss 10G
.ends tally_photodiode

.subckt tally_tester tin vss itest=100n
Itest tin vss {itest}
Ctin  tin vss 10p
Rtin  tin vss 10G
.ends tally_tester
