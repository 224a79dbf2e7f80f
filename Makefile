# hoop-photoamp

SHELL := /bin/bash
CONFIG := signoff/photoamp.toml

.PHONY: all channel pair test pytest signoff pending datasheet layout model rtl crossed doppler yield clean

# the main job: the single channel and the channel pair at tt, from the drawn blocks and the model
all: channel pair

# whole channel at tt: gain, standing current and supply current
channel: layout model
	signoff sim $(CONFIG) chain standing supply --corner tt --samples 0

# channel pair at tt: both trimmed gains and their match, every select change, supply current,
# a channel's wake, and the pair routed by its select register under d_cosim
pair: layout model rtl
	signoff sim $(CONFIG) pair_trim pair_settle pair_supply pair_wake pair_register --corner tt --samples 0

test: layout model rtl pytest signoff pending

pytest:
	python3 -m pytest -q tests

# every configuration in signoff/, each ending in its verdict line; FAIL and ERROR stop the build
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: layout model
	@mkdir -p build
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config 2>&1 | tee build/signoff-$$name.log; \
	  test $${PIPESTATUS[0]} -eq 0 || status=1; \
	  tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN) ' || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending || echo "none"

# needs a finished 'make test'; the noise breakdown is taken on the schematic, whose
# device names survive, and the extraction table needs the schematic's own figures
datasheet:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	@mkdir -p build/breakdown
	signoff sim $(CONFIG) curves --corner tt --schematic
	cp build/signoff/photoamp.sim.curves/spec/curves/tt/noise_breakdown.txt build/breakdown/
	signoff sim $(CONFIG) curves --corner tt
	signoff sim $(CONFIG) trim bandwidth noise standing startup pair_noise pair_bandwidth pair_park pair_wake \
	  --schematic --samples 0 --out build/schematic
	signoff sim $(CONFIG) powerup
	$(MAKE) doppler
	python3 tools/plot_layout.py
	for block in bias mirror select park replica filter sleep; do python3 tools/plot_layout.py --block $$block; done
	python3 tools/plot_layout.py --register $(REGISTER_GDS)
	python3 tools/datasheet.py

# the select register's routed GDS from the flow bench of the last 'make test'
REGISTER_GDS := build/signoff/photoamp/spec/flow/tt/flow/results/sky130hd/select_reg/base/6_final.gds

# drawn blocks
layout:
	python3 layout/bias.py
	python3 layout/core.py
	python3 layout/mirror.py
	python3 layout/select.py
	python3 layout/park.py
	python3 layout/replica.py
	python3 layout/filter.py
	python3 layout/sleep.py

# behavioural model, loaded by every sign-off run through [spice] osdi
model: build/photoamp.osdi

build/photoamp.osdi: model/photoamp.va
	@mkdir -p build
	openvaf model/photoamp.va -o $@

# select register compiled for d_cosim, from the RTL for the pair_register bench and from the
# flow's synthesis for the pair_register_gates bench
rtl: build/rtl/select_reg_cosim.vvp build/rtl/select_reg_gates.vvp

build/rtl/select_reg_cosim.vvp: rtl/select_reg.sv benches/select_reg_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s select_reg_cosim benches/select_reg_cosim.sv rtl/select_reg.sv

# the flow's synthesis step alone, which rebuilds its netlist when the RTL or the SDC changes
REGISTER_NETLIST := build/flow/results/sky130hd/select_reg/base/1_2_yosys.v
CELL_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

$(REGISTER_NETLIST): rtl/select_reg.sv flow/config.mk flow/constraint.sdc
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath build/flow) synth

# Without UNIT_DELAY the cells' outputs stay at 0 under d_cosim, although a plain Icarus
# testbench passes either way.
build/rtl/select_reg_gates.vvp: $(REGISTER_NETLIST) benches/select_reg_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s select_reg_cosim -o $@ benches/select_reg_cosim.sv \
	  $(REGISTER_NETLIST) $(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v

# crossed corners of records/crossed.toml, outside CI, on the drawn blocks already built by
# make layout. Every corner is run to its end even after a miss, and the misses are listed last.
CROSSED := records/crossed.toml
CROSSED_CORNERS := ss_cold_high_vdd ss_cold_low_rc ss_hot ff_hot_low_vdd ff_hot_high_rc \
  ff_cold sf_cold sf_hot fs_cold fs_hot
CROSSED_BENCHES := startup tia_loop fvf_loop noise bandwidth trim standing linearity \
  pair_noise pair_bandwidth pair_loop pair_park pair_crosstalk pair_wake

crossed: model
	@mkdir -p build/crossed
	@status=0; for corner in $(CROSSED_CORNERS); do \
	  signoff sim $(CROSSED) $(CROSSED_BENCHES) --corner $$corner --samples 0 -j $(or $(JOBS),2) \
	    --out build/crossed/$$corner 2>&1 | tee build/crossed/$$corner.log; \
	  test $${PIPESTATUS[0]} -eq 0 || status=1; \
	done; \
	echo "Crossed corners, rows missed or not measured:"; \
	grep -H -E '^row [^,]*, (missed|not measured)' build/crossed/*.log || echo "none"; \
	exit $$status

# standing current over 200 fixed-seed mismatch samples at ss_cold and ff_hot, each at its own
# trimmed code, into records/standing_yield.toml (outside CI; about 100 CPU-minutes)
yield: layout model
	python3 tools/standing_yield.py --samples 200 -j $(or $(JOBS),4)

# Doppler-like record and the noise first moment on the model, outside CI, from the model
# cards of the last 'make test' or of the run folders in DOPPLER_RUNS ([CORNER=]FOLDER ...)
doppler: model
	python3 tools/doppler_record.py $(DOPPLER_RUNS)

clean:
	rm -rf build
