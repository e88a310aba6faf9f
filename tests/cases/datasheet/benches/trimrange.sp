* trimrange.sp: trim range through the channel
.include cells/tally_afe.spice
Xdut pd tin test vbdi vrst t0 t1 t2 t3 t4 pulse vdd 0 tally_afe
.end
