# ----------------------------------------------------------------------------
# Makefile  CITOB build, simulation and sign-off
# ----------------------------------------------------------------------------
SIGNOFF ?= signoff
CONFIG  := signoff/citob.toml
BUILD   := build

.PHONY: all rtl sim test clean

all: rtl

# ---- Sequencer for d_cosim ----
rtl: $(BUILD)/rtl/citob_seq.vvp

$(BUILD)/rtl/citob_seq.vvp: rtl/citob_seq.sv rtl/citob_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# ---- Simulation and sign-off ----
sim: rtl
	$(SIGNOFF) sim $(CONFIG) system --corner tt

test: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)
