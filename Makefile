# 7-bit current-mode pipelined ADC

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD := build
CORNER ?= tt

.PHONY: setup test check signoff convert align-bench align-flow clean

# install the Python packages the scripts import
setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# run the measurement and logic tests
test:
	$(PYTHON) -m pytest -q tests

# run the tests, then the whole sign-off on every configuration
check: test
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee $(BUILD)/signoff-$$(basename $$config .toml).log || status=1; \
	done; exit $$status

# convert the DC staircase at one corner and print the codes
convert:
	signoff sim signoff/adc.toml dc_codes --corner $(CORNER)

# run the bit-alignment testbench in Icarus
align-bench:
	@mkdir -p $(BUILD)/align
	@iverilog -g2012 -o $(BUILD)/align/bit_align_tb.vvp rtl/bit_align.sv tb/bit_align_tb.sv
	@vvp -n $(BUILD)/align/bit_align_tb.vvp

# place and route the bit alignment in the stock flow, then time it
align-flow:
	@$(PYTHON) scripts/align_flow.py --build $(BUILD)/flow

clean:
	rm -rf $(BUILD)
