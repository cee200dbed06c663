# ottprim build and sign-off

PYTHON ?= python3
BUILD ?= build
CELLS := nfet_pair ptap_ring
RINGS := ptap_ring nfet_pair

.PHONY: all layouts netlists signoff checks test clean

all: layouts signoff

# Render every schematic twin and draw every layout
layouts:
	$(PYTHON) -m ottprim.build --build $(BUILD) $(CELLS)

netlists:
	$(PYTHON) -m ottprim.build --build $(BUILD) --netlists-only $(CELLS)

# Sign off, then run the project's own checks
signoff: layouts
	signoff run signoff/primitives.toml
	$(MAKE) checks

checks:
	$(PYTHON) -m ottprim.checks.rings --gds $(BUILD)/gds $(RINGS)
	$(PYTHON) -m ottprim.analysis.pelgrom --values $(BUILD)/signoff/primitives/spec/values.csv

test:
	$(PYTHON) -m pytest -v tests

clean:
	rm -rf $(BUILD)
