# ==============================================================================
# Makefile
# Build, simulate and sign off the channel
# ==============================================================================

CONFIG  := signoff/twilight_tally.toml
CONFIGS := $(wildcard signoff/*.toml)
CORES   ?= $(shell nproc)

include flow/counter.mk

.PHONY: all typ tester test pytest signoff corners mismatch layout drc lvs pex model datasheet

all: counter-synth counter-cosim

# ------------------------------------------------------------------------------
# Channel at typical
# ------------------------------------------------------------------------------
typ: counter-cosim
	signoff sim $(CONFIG) channel --corner typical

# The tester's code at typical goes into the channel testbench.
tester:
	signoff sim $(CONFIG) trim --corner typical | tee build/tester.log
	python3 -m tally.trimcode build/tester.log benches/trim_code.inc

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: counter-synth counter-cosim
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  start=$$(date +%s); \
	  signoff run $$config -j $(CORES); status=$$?; \
	  echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

# ------------------------------------------------------------------------------
# Not built yet
# ------------------------------------------------------------------------------
corners mismatch layout drc lvs pex model datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1
