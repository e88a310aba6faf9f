* ==============================================================================
* counter_cosim.inc
* Frame counter RTL in d_cosim with Icarus
* ==============================================================================

.subckt tally_counter_rtl clk rst_n pulse k0 k1 k2 k3 count0 count1 count2
+ count3 count4 count5 count6 count7 count8 count9 count10 count11 count12
+ count13 count14 count15 frame ovf vdd vss

* Input bridges
* Both thresholds sit at half the supply, so no input is ever unknown. An
* unknown between two levels would give Verilog two rising edges per PULSE.
Bmid mid vss v=0.5*v(vdd,vss)
Ainputs [%vd clk mid %vd rst_n mid %vd pulse mid %vd k3 mid %vd k2 mid
+ %vd k1 mid %vd k0 mid] [d_clk d_rst_n d_pulse d_k3 d_k2 d_k1 d_k0] counter_adc
.model counter_adc adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)

* Logic
* Ports enter in the order of the Verilog module, each vector MSB first.
* The model card is written by make counter-cosim and names the vvp file by its
* absolute path, because d_cosim opens it from the folder ngspice runs in and
* expands no environment variable. ngspice finds the card relative to this file.
* A missing vvp file hangs ngspice instead of failing it.
Alogic [d_clk d_rst_n d_pulse d_k3 d_k2 d_k1 d_k0] [d_count15 d_count14
+ d_count13 d_count12 d_count11 d_count10 d_count9 d_count8 d_count7 d_count6
+ d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_frame d_ovf]
+ counter_logic
.include ../build/cosim/counter_logic.inc

* Output bridges, scaled to the supply
Aoutputs [d_count15 d_count14 d_count13 d_count12 d_count11 d_count10 d_count9
+ d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1
+ d_count0 d_frame d_ovf] [u_count15 u_count14 u_count13 u_count12 u_count11
+ u_count10 u_count9 u_count8 u_count7 u_count6 u_count5 u_count4 u_count3
+ u_count2 u_count1 u_count0 u_frame u_ovf] counter_dac
.model counter_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f
+ t_rise=100p t_fall=100p)

Bcount0   count0   vss v=v(u_count0)*v(vdd,vss)
Bcount1   count1   vss v=v(u_count1)*v(vdd,vss)
Bcount2   count2   vss v=v(u_count2)*v(vdd,vss)
Bcount3   count3   vss v=v(u_count3)*v(vdd,vss)
Bcount4   count4   vss v=v(u_count4)*v(vdd,vss)
Bcount5   count5   vss v=v(u_count5)*v(vdd,vss)
Bcount6   count6   vss v=v(u_count6)*v(vdd,vss)
Bcount7   count7   vss v=v(u_count7)*v(vdd,vss)
Bcount8   count8   vss v=v(u_count8)*v(vdd,vss)
Bcount9   count9   vss v=v(u_count9)*v(vdd,vss)
Bcount10  count10  vss v=v(u_count10)*v(vdd,vss)
Bcount11  count11  vss v=v(u_count11)*v(vdd,vss)
Bcount12  count12  vss v=v(u_count12)*v(vdd,vss)
Bcount13  count13  vss v=v(u_count13)*v(vdd,vss)
Bcount14  count14  vss v=v(u_count14)*v(vdd,vss)
Bcount15  count15  vss v=v(u_count15)*v(vdd,vss)
Bframe    frame    vss v=v(u_frame)*v(vdd,vss)
Bovf      ovf      vss v=v(u_ovf)*v(vdd,vss)

.ends tally_counter_rtl
