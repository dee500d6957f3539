# ARONA build

IVERILOG  ?= iverilog
BUILD     := build
LOGIC_RTL := rtl/arona_sar.sv
COSIM_RTL := rtl/arona_sar_cosim.sv $(LOGIC_RTL)

.PHONY: all cosim logic

all: cosim

# Trim search image for d_cosim
# Keep the path in lower case because ngspice lowers the case of sim_args.
cosim: $(BUILD)/arona_sar_cosim.vvp

$(BUILD)/arona_sar_cosim.vvp: $(COSIM_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s arona_sar_cosim -o $@ $(COSIM_RTL)

# Trim search testbench and reset test
logic:
	python3 tests/logic/run.py $(BUILD)/logic
