# ==============================================================================
# logic.mk
# Counter logic bench and reset test builds
# ==============================================================================

LOGIC_BUILD := build/logic
LOGIC_MODEL := model/tally_model.sv
LOGIC_BENCH := benches/tally_logic_bench.sv
LOGIC_RESET := benches/tally_counter_reset.sv

.PHONY: logic-build

# Both are run by python3 -m tally.logic
logic-build: $(LOGIC_BUILD)/tally_logic_bench $(LOGIC_BUILD)/tally_counter_reset.vvp

# Verilator's own C++ flags are kept, which hold no -march=native, so the
# binary runs on any CI machine.
$(LOGIC_BUILD)/tally_logic_bench: $(LOGIC_MODEL) $(COUNTER_SOURCE) $(LOGIC_BENCH)
	mkdir -p $(LOGIC_BUILD)
	verilator --binary --timing -O3 -Wno-fatal -j 0 --top-module tally_logic_bench \
	  -Mdir $(LOGIC_BUILD)/verilator $^ > $(LOGIC_BUILD)/verilator.log 2>&1 \
	  || { cat $(LOGIC_BUILD)/verilator.log; exit 1; }
	cp $(LOGIC_BUILD)/verilator/Vtally_logic_bench $@

$(LOGIC_BUILD)/tally_counter_reset.vvp: $(LOGIC_RESET) $(COUNTER_SOURCE)
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -s tally_counter_reset -o $@ $^
