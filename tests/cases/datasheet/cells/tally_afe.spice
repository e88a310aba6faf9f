* tally_afe.spice: multiplexer and core
.subckt tally_afe pd tin test vbdi vrst trim0 trim1 trim2 trim3 trim4 pulse vdd vss
Xmux  pd tin test vbdi vrst in vdd vss tally_mux
Xcore in vbdi vrst trim0 trim1 trim2 trim3 trim4 pulse vdd vss tally_core
.ends tally_afe
