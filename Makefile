# hosramp build and tests
PYTHON ?= python3
BUILD := build

RTL := rtl/hosramp_seq.sv rtl/hosramp_counter.sv rtl/hosramp_ctrl.sv rtl/hosramp_cosim.sv
COSIM_IMAGES := $(BUILD)/rtl/hosramp_w1024.vvp $(BUILD)/rtl/hosramp_w256.vvp

.PHONY: all rtl bench test test-python test-rtl test-cosim signoff clean

all: rtl bench

test: test-python test-rtl test-cosim

test-python:
	$(PYTHON) -m pytest -q tests

# d_cosim images, product and whole-circuit window lengths
rtl: $(COSIM_IMAGES)

$(BUILD)/rtl/hosramp_w%.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s hosramp_cosim -Phosramp_cosim.SIGNAL_CODES=$* -o $@ $(RTL)

# aggregate column of the whole-circuit benches
COLUMN_CELLS := spice/col_core.spice spice/comp_pre.spice spice/comp_cs.spice spice/ls_down.spice

bench: $(BUILD)/bench/col_agg.spice

$(BUILD)/bench/col_agg.spice: benches/make_aggregate.py $(COLUMN_CELLS)
	mkdir -p $(@D)
	$(PYTHON) benches/make_aggregate.py --top col_core --output $@ $(COLUMN_CELLS)

test-rtl:
	$(PYTHON) tests/rtl/run_rtl.py

test-cosim: rtl
	$(PYTHON) tests/spice/check_cosim.py

# every sign-off configuration, as CI runs them
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf $(BUILD)

# Linear input range of both ranges at every corner, outside CI: six whole-circuit runs with the
# product's 1024-code window (about 20 CPU minutes each, three at a time). Writes runs/linear_range.md.
.PHONY: linear-range bias-settle
linear-range: all
	$(PYTHON) runs/linear_range.py --jobs 3

# Settling of the bias and the ramp current after power-up, at every corner, outside CI.
bias-settle:
	signoff sim runs/long.toml bias_settle -j 3
