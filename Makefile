# ARONA build

IVERILOG  ?= iverilog
PYTHON    ?= python3
BUILD     := build
LOGIC_RTL := rtl/arona_sar.sv
COSIM_RTL := rtl/arona_sar_cosim.sv $(LOGIC_RTL)
BLOCKS    := core buffer replica bias dac comparator sar_cosim

.PHONY: all cosim logic typical test blocks clean

all: cosim

# Trim search image for d_cosim
# Keep the path in lower case because ngspice lowers the case of sim_args.
cosim: $(BUILD)/arona_sar_cosim.vvp

$(BUILD)/arona_sar_cosim.vvp: $(COSIM_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s arona_sar_cosim -o $@ $(COSIM_RTL)

# Trim search testbench and reset test
logic:
	$(PYTHON) tests/logic/run.py $(BUILD)/logic

# Whole circuit at the typical corner, with its figures
typical: cosim
	signoff sim signoff/arona.toml whole --corner tt

# Measurement tests, then the whole sign-off
test: cosim
	$(PYTHON) -m pytest -v tests
	signoff run signoff/arona.toml

# Block benches at tt, each in its own folder
blocks: cosim
	@for block in $(BLOCKS); do \
		mkdir -p $(BUILD)/blocks/$$block; \
		echo "block bench $$block"; \
		(cd $(BUILD)/blocks/$$block && ngspice -b $(CURDIR)/benches/blocks/$$block.sp > run.log 2>&1) || exit 1; \
		grep -E '^[a-z_0-9@().]+ += ' $(BUILD)/blocks/$$block/run.log || true; \
	done

clean:
	rm -rf $(BUILD)
