# 7-bit current-mode pipelined ADC

SHELL := bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD := build
CORNER ?= tt

# tool paths, the one place they are set
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
NGSPICE_LIB ?= $(abspath $(dir $(shell command -v ngspice))../lib/ngspice)
export PDK_ROOT FLOW_HOME

.PHONY: setup tools test check convert cosim align-bench align-flow mc-front mc-converter input-cm over-range power-up ccmp-op clean

# install the Python packages the scripts import
setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# check every tool and path that the benches and the flow use
tools:
	@for tool in signoff ngspice iverilog vvp yosys openroad $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "tools: $$tool is not on PATH"; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/sky130A" || { echo "tools: PDK_ROOT=$(PDK_ROOT) holds no sky130A"; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "tools: FLOW_HOME=$(FLOW_HOME) holds no flow Makefile"; exit 1; }
	@test -f "$(NGSPICE_LIB)/ivlng.so" || { echo "tools: NGSPICE_LIB=$(NGSPICE_LIB) holds no ivlng.so for d_cosim"; exit 1; }
	@echo "tools: all found"

# run the measurement and logic tests
test:
	$(PYTHON) -m pytest -q tests

# compile the bit alignment for ngspice co-simulation
cosim: $(BUILD)/cosim/bit_align_cosim.vvp

$(BUILD)/cosim/bit_align_cosim.vvp: rtl/bit_align.sv rtl/bit_align_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s bit_align_cosim -o $@ $^

# run the tests, then the whole sign-off on every configuration
check: tools test cosim
	@mkdir -p $(BUILD)
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee $(BUILD)/signoff-$$(basename $$config .toml).log || status=1; \
	done; exit $$status

# convert the DC staircase at one corner, print the codes and the row's verdict last
CONVERT_RUN = $(BUILD)/signoff/adc.sim.dc_codes/spec/dc_codes/$(CORNER)
convert: tools cosim
	@echo "convert: dc_codes at $(CORNER), about 20 minutes at tt"
	@signoff sim signoff/adc.toml dc_codes --corner $(CORNER) > $(BUILD)/convert.log 2>&1 & job=$$!; \
	  shown=""; while kill -0 $$job 2>/dev/null; do \
	    sleep 20; line=$$(grep -a "^convert:" $(CONVERT_RUN)/run.log 2>/dev/null | tail -n 1); \
	    [ -n "$$line" ] && [ "$$line" != "$$shown" ] && { echo "$$line"; shown="$$line"; }; \
	  done; wait $$job; \
	  grep -q "^max_code_error_lsb = " $(CONVERT_RUN)/post.log 2>/dev/null || { cat $(BUILD)/convert.log; echo "convert: no codes, see $(CONVERT_RUN)"; exit 1; }; \
	  cat $(CONVERT_RUN)/post.log; grep "^row dc_codes" $(BUILD)/convert.log

# run the bit-alignment testbench in Icarus
align-bench:
	@mkdir -p $(BUILD)/align
	@iverilog -g2012 -o $(BUILD)/align/bit_align_tb.vvp rtl/bit_align.sv tb/bit_align_tb.sv
	@vvp -n $(BUILD)/align/bit_align_tb.vvp

# place and route the bit alignment in the stock flow, then time it
align-flow:
	@$(PYTHON) scripts/align_flow.py --build $(BUILD)/flow

# pre_csh with CSHA 1 over 40 mismatch seeds at one corner (copy A-B offset, residue offset, gain)
mc-front:
	@mkdir -p $(BUILD)
	signoff sim records/records.toml csha_gain --corner $(CORNER) --samples 40 -j 4 | tee $(BUILD)/mc-front-$(CORNER).log

# whole converter over three mismatch seeds at one corner, codes beside the stage 1 and 2 thresholds
mc-converter: cosim
	@mkdir -p $(BUILD)
	signoff sim records/records.toml dc_codes --corner $(CORNER) --samples 3 -j 3 | tee $(BUILD)/mc-converter-$(CORNER).log

# whole converter with an input common mode of +2 uA and -2 uA at one corner
input-cm: cosim
	@mkdir -p $(BUILD)
	signoff sim records/records.toml input_cm --corner $(CORNER) --at input_cm=2u,-2u -j 2 | tee $(BUILD)/input-cm-$(CORNER).log

# whole converter with inputs up to 1.5 FS at one corner
over-range: cosim
	@mkdir -p $(BUILD)
	signoff sim records/records.toml over_range --corner $(CORNER) | tee $(BUILD)/over-range-$(CORNER).log

# whole converter from the supply ramp at one corner, with the bias bus against time
power-up: cosim
	@mkdir -p $(BUILD)
	signoff sim records/records.toml power_up --corner $(CORNER) | tee $(BUILD)/power-up-$(CORNER).log

# comparator operating point at the slow corner, every device's saturation margin
ccmp-op:
	@mkdir -p $(BUILD)
	signoff sim records/records.toml ccmp_op --corner ss_1v7_m10 --schematic | tee $(BUILD)/ccmp-op.log

clean:
	rm -rf $(BUILD)
