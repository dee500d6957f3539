# ARONA build

IVERILOG  ?= iverilog
OPENVAF   ?= openvaf
PYTHON    ?= python3
BUILD     := build
LOGIC_RTL := rtl/arona_sar.sv
COSIM_RTL := rtl/arona_sar_cosim.sv $(LOGIC_RTL)
BLOCKS    := core buffer balun replica bias dac comparator sar_cosim

.PHONY: all cosim model logic typical test blocks clean python-packages

all: cosim model layout

# Python packages of the benches, tests and plots, at the versions in requirements.txt
# pip returns quickly when every pinned version is already installed.
python-packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-warn-script-location --root-user-action=ignore -r requirements.txt

# Trim search image for d_cosim
# Keep the path in lower case because ngspice lowers the case of sim_args.
cosim: $(BUILD)/arona_sar_cosim.vvp

$(BUILD)/arona_sar_cosim.vvp: $(COSIM_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s arona_sar_cosim -o $@ $(COSIM_RTL)

# Verilog-A model of the calibrated LNA
model: $(BUILD)/arona_lna.osdi

$(BUILD)/arona_lna.osdi: model/arona_lna.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# Trim search testbench and reset test
logic:
	$(PYTHON) tests/logic/run.py $(BUILD)/logic

# Whole circuit at the typical corner, with its figures
typical: python-packages cosim layout
	signoff sim signoff/arona.toml whole --corner tt

# Measurement tests, then the whole sign-off of every configuration
# The drawn blocks' own configurations run beside the main one, each into its own log, which is
# printed when it ends. Every configuration runs even when one fails, and the target fails after the last.
MAIN_CONFIG   := signoff/arona.toml
BLOCK_CONFIGS := $(filter-out $(MAIN_CONFIG) %.limits.toml,$(sort $(wildcard signoff/*.toml)))

test: python-packages cosim model layout
	$(PYTHON) -m pytest -v tests
	@mkdir -p $(BUILD)/logs; status=0; \
	for config in $(BLOCK_CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > $(BUILD)/logs/$$name.log 2>&1; echo $$? > $(BUILD)/logs/$$name.status ) & \
	done; \
	echo "== signoff run $(MAIN_CONFIG)"; \
	signoff run $(MAIN_CONFIG) || status=1; \
	wait; \
	for config in $(BLOCK_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat $(BUILD)/logs/$$name.log; \
		[ "$$(cat $(BUILD)/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

# Block benches at tt, each in its own folder
# The decks find the kit through PDK_ROOT, and each folder gets the settings that signoff
# gives its own runs, because without ngbehavior=hsa ngspice bins multi-finger devices by total width.
blocks: cosim
	@[ -n "$$PDK_ROOT" ] && [ -d "$$PDK_ROOT/sky130A" ] || { echo "PDK_ROOT does not hold sky130A"; exit 1; }
	@for block in $(BLOCKS); do \
		mkdir -p $(BUILD)/blocks/$$block; \
		printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $(BUILD)/blocks/$$block/.spiceinit; \
		echo "block bench $$block"; \
		(cd $(BUILD)/blocks/$$block && ngspice -b $(CURDIR)/benches/blocks/$$block.sp > run.log 2>&1) || exit 1; \
		grep -E '^[a-z_0-9@().]+ += ' $(BUILD)/blocks/$$block/run.log || true; \
	done

# Drawn blocks, each from its own layout script
PYTHON_EXE ?= python3
DRAWN      := core buffer bias dac replica comparator balun
LAYOUTS    := $(DRAWN:%=$(BUILD)/gds/arona_%.gds)

.PHONY: layout layout-png plots

layout: $(LAYOUTS)

$(BUILD)/gds/arona_%.gds: layout/arona_%.py layout/devices.py
	$(PYTHON_EXE) layout/arona_$*.py $@

# Layout snapshot for the documents
NEW_BLOCKS := replica comparator dac bias balun

layout-png: doc/buffer_layout.png doc/core_layout.png doc/blocks_layout.png

doc/buffer_layout.png: $(BUILD)/gds/arona_buffer.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

doc/core_layout.png: $(BUILD)/gds/arona_core.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

doc/blocks_layout.png: $(NEW_BLOCKS:%=$(BUILD)/gds/arona_%.gds) layout/png.py
	$(PYTHON_EXE) layout/png.py --width 1600 --height 480 $(NEW_BLOCKS:%=$(BUILD)/gds/arona_%.gds) $@

# Datasheet plots from the sign-off run's output
plots: python-packages
	$(PYTHON) doc/plots.py $(BUILD)/signoff/arona/spec

# Studies outside CI, each into its own folder
STUDY_JOBS       ?= 2
MISMATCH_SAMPLES ?= 20
MISMATCH_CORNERS ?= ss_hot,ff_hot,ff_cold
CROSSINGS        := ss_cold_rlow,ss_hot_rlow,ff_cold_rhigh
LOCKED_CORNERS   := tt,ss_hot,ss_cold,ff_cold,ff_hot

.PHONY: crossings noise-shares mismatch touchstone standby

# Every RF bench and the whole circuit at the crossing corners
crossings: python-packages cosim layout
	signoff sim benches/crossings.toml sparams noise compression supply whole --corner $(CROSSINGS) -j $(STUDY_JOBS) --out $(BUILD)/crossings

# Supply current with EN held low from power-up, in both output modes, at the locked corners
standby: python-packages cosim layout
	signoff sim benches/crossings.toml standby --corner $(LOCKED_CORNERS) -j $(STUDY_JOBS) --out $(BUILD)/standby

# Noise shares by device group at the locked corners
# Device names do not survive extraction, so these run on the schematic.
noise-shares: python-packages cosim layout
	signoff sim benches/crossings.toml noise_shares --schematic --corner $(LOCKED_CORNERS) -j $(STUDY_JOBS) --out $(BUILD)/noise-shares

# Trim mismatch samples at the hot corners, then their spread
mismatch: python-packages cosim layout
	signoff sim signoff/arona.toml trim --corner $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) -j $(STUDY_JOBS) --out $(BUILD)/mismatch
	$(PYTHON) benches/mismatch_summary.py $(BUILD)/mismatch

# Model fitted at every corner, swept from 10 MHz to 10 GHz, and its Touchstone files
touchstone: python-packages cosim model layout
	signoff sim signoff/arona.toml model --corner $(LOCKED_CORNERS) -j $(STUDY_JOBS) --out $(BUILD)/model-fit
	$(PYTHON) model/records.py $(BUILD)/model-fit/spec/model $(BUILD) doc/model_corners.png

clean:
	rm -rf $(BUILD)
