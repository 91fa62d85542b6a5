# 7-bit current-mode pipelined ADC

SHELL := bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD := build
CORNER ?= tt

.PHONY: setup test check convert cosim align-bench align-flow mc-front ccmp-op clean

# install the Python packages the scripts import
setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# run the measurement and logic tests
test:
	$(PYTHON) -m pytest -q tests

# compile the bit alignment for ngspice co-simulation
cosim: $(BUILD)/cosim/bit_align_cosim.vvp

$(BUILD)/cosim/bit_align_cosim.vvp: rtl/bit_align.sv rtl/bit_align_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s bit_align_cosim -o $@ $^

# run the tests, then the whole sign-off on every configuration
check: test cosim
	@mkdir -p $(BUILD)
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee $(BUILD)/signoff-$$(basename $$config .toml).log || status=1; \
	done; exit $$status

# convert the DC staircase at one corner and print the codes
convert: cosim
	@signoff sim signoff/adc.toml dc_codes --corner $(CORNER); status=$$?; \
	  cat $(BUILD)/signoff/adc.sim.dc_codes/spec/dc_codes/$(CORNER)/post.log; exit $$status

# run the bit-alignment testbench in Icarus
align-bench:
	@mkdir -p $(BUILD)/align
	@iverilog -g2012 -o $(BUILD)/align/bit_align_tb.vvp rtl/bit_align.sv tb/bit_align_tb.sv
	@vvp -n $(BUILD)/align/bit_align_tb.vvp

# place and route the bit alignment in the stock flow, then time it
align-flow:
	@$(PYTHON) scripts/align_flow.py --build $(BUILD)/flow

# pre_csh with CSHA 1 over 40 mismatch seeds at typical (copy A-B offset, residue offset, gain)
mc-front:
	@mkdir -p $(BUILD)
	signoff sim records/records.toml csha_gain --corner tt --samples 40 -j 4 | tee $(BUILD)/mc-front.log

# comparator operating point at the slow corner, every device's saturation margin
ccmp-op:
	@mkdir -p $(BUILD)
	signoff sim records/records.toml ccmp_op --corner ss_1v7_m10 --schematic | tee $(BUILD)/ccmp-op.log

clean:
	rm -rf $(BUILD)
