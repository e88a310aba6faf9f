# ==============================================================================
# tally_counter_synth.tcl
# Yosys synthesis of the frame counter to sky130_fd_sc_hd
# ==============================================================================

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output  build/synth

# Cells kept out of the mapping
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate* -dont_use *dlymetal*}

# Read and elaborate
yosys read_slang rtl/tally_counter.sv --top tally_counter
yosys hierarchy -check -top tally_counter
yosys synth -top tally_counter -flatten

# Map to the kit
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys setundef -zero
yosys opt_clean -purge

# Reports and netlists
yosys tee -o $output/tally_counter_cells.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr $output/tally_counter.v
yosys write_json $output/tally_counter.json
