# hoop-photoamp

SHELL := /bin/bash
CONFIG := signoff/photoamp.toml

.PHONY: channel test pytest signoff pending datasheet layout clean

# whole channel at tt: gain, standing current and supply current
channel:
	signoff sim $(CONFIG) chain standing supply --corner tt --samples 0

test: layout pytest signoff pending

pytest:
	python3 -m pytest -q tests

# every configuration in signoff/, each ending in its verdict line; FAIL and ERROR stop the build
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: layout
	@mkdir -p build
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config 2>&1 | tee build/signoff-$$name.log; \
	  test $${PIPESTATUS[0]} -eq 0 || status=1; \
	  tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN) ' || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

# needs a finished 'make test'; the noise breakdown is taken on the schematic, whose
# device names survive, and the extraction table needs the schematic's own figures
datasheet:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	@mkdir -p build/breakdown
	signoff sim $(CONFIG) curves --corner tt --schematic
	cp build/signoff/photoamp.sim.curves/spec/curves/tt/noise_breakdown.txt build/breakdown/
	signoff sim $(CONFIG) curves --corner tt
	signoff sim $(CONFIG) trim bandwidth noise --schematic --samples 0
	signoff sim $(CONFIG) powerup
	python3 tools/plot_layout.py
	python3 tools/datasheet.py

# drawn core
layout:
	python3 layout/core.py

clean:
	rm -rf build
