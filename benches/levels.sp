* levels.sp: DC levels of the input and the reset switch
* ==============================================================================
* levels.sp
* DC levels of the input device and the reset switch
* ==============================================================================

.include cells/tally_di.spice
.include cells/tally_reset.spice
.param vbdi=0.53 vrst=0.75

* Supplies and references
Vdd  vdd 0 {vdd}
Vbdi vbdi_src 0 {vbdi}
Rbdi vbdi_src vbdi 10k

* Direct injection at 2 nA and 200 nA
Vint_lo int_lo 0 0.64
Xdi_lo pd_lo int_lo vbdi 0 tally_di
Ipd_lo pd_lo 0 2n
Rpd_lo pd_lo 0 10G

Vint_hi int_hi 0 0.64
Xdi_hi pd_hi int_hi vbdi 0 tally_di
Ipd_hi pd_hi 0 200n
Rpd_hi pd_hi 0 10G

* Reset switch, source at VRST
Vth_d th_d 0 {vrst+0.1}
Vth_g th_g 0 {vrst}
Vth_s th_s 0 {vrst}
Xsw_th th_d th_g th_s 0 sky130_fd_pr__nfet_01v8 l=0.5 w=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

Von_d on_d 0 {vrst+0.01}
Von_s on_s 0 {vrst}
Xsw_on on_d vdd on_s 0 sky130_fd_pr__nfet_01v8 l=0.5 w=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

.control
set num_threads=1
op
let v_pd_2n_mv   = 1000*v(pd_lo)
let v_pd_200n_mv = 1000*v(pd_hi)
let vgs_di_200n_mv = 1000*(v(vbdi)-v(pd_hi))
let ron_reset_ohm = 0.01/(-i(Von_d))
echo "v_pd_2n_mv = $&v_pd_2n_mv"
echo "v_pd_200n_mv = $&v_pd_200n_mv"
echo "vgs_di_200n_mv = $&vgs_di_200n_mv"
echo "ron_reset_ohm = $&ron_reset_ohm"
let supply_mv = 1000*v(vdd)
set supply_mv = "$&supply_mv"

* Constant-current threshold at 0.1 uA * W/L
dc Vth_g 0.75 1.85 1m
meas dc vg_at_ith when i(Vth_d)=-1.8u
let vth_reset_mv = 1000*(vg_at_ith-0.75)
echo "vth_reset_mv = $&vth_reset_mv"

* Overdrive of the reset switch with its gate at VDD and its source at VRST
let reset_overdrive_mv = $supply_mv - 750 - vth_reset_mv
echo "reset_overdrive_mv = $&reset_overdrive_mv"
.endc
.end
