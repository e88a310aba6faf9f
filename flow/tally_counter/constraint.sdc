# ==============================================================================
# constraint.sdc
# Clocks, crossings and ports of the frame counter
# ==============================================================================

current_design tally_counter

set pulse_period 8.0
set clk_period   30517.578
set io_delay     [expr {0.2 * $clk_period}]

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# The one-shot never fires twice within 10 ns, and PULSE is timed 2 ns inside
# that.
create_clock -name pulse -period $pulse_period [get_ports pulse]
create_clock -name clk   -period $clk_period   [get_ports clk]

# The two clocks are unrelated. -allow_paths keeps the crossings timed by the
# exceptions below instead of cutting them.
set_clock_groups -asynchronous -allow_paths -group pulse -group clk

# Spread on top of the Liberty corners
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# Gray bits into gray_meta, the only path from PULSE to CLK. One PULSE period
# bounds their skew to less than one count.
set_max_delay -ignore_clock_latency $pulse_period -from [get_clocks pulse] -to [get_clocks clk]
set_false_path -hold -from [get_clocks pulse] -to [get_clocks clk]

# RST_N reaches only the two reset synchronisers, which absorb its release.
# Its wire is bounded like the Gray bits, so both domains see it within a
# PULSE period.
set_max_delay -ignore_clock_latency $pulse_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_input_delay  -max $io_delay -clock clk [get_ports {k[*]}]
set_input_delay  -min 0.0       -clock clk [get_ports {k[*]}]
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0.0       -clock clk [all_outputs]

# RST_N is asynchronous. A zero delay leaves the bound above to its wire alone.
set_input_delay  0.0            -clock clk [get_ports rst_n]
