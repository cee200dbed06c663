# ottprim build and sign-off

PYTHON ?= python3
BUILD ?= build
CELLS := nfet_pair mirror res_array cap_array pnp_array ptap_ring nwell_ring
BLOCKS := qaf drive quadrupler_core quadrupler
RINGS := ptap_ring nwell_ring=n
LAYOUTS := nfet_pair=pair mirror=mirror res_array=res_array pnp_array=pnp_array

.PHONY: all layouts netlists blocks signoff checks layout-check wiring analysis report floorplan crossings leak test clean

all: layouts signoff analysis

# Render every schematic twin and draw every layout
layouts:
	$(PYTHON) -m ottprim.build --build $(BUILD) $(CELLS) $(BLOCKS)

netlists:
	$(PYTHON) -m ottprim.build --build $(BUILD) --netlists-only $(CELLS) $(BLOCKS)

# Render the quadrupler's schematic twins and draw its layouts
blocks:
	$(PYTHON) -m ottprim.build --build $(BUILD) $(BLOCKS)

# Sign off, then run the project's own checks
signoff: layouts
	signoff run signoff/primitives.toml
	signoff run signoff/quadrupler.toml
	$(MAKE) checks

checks: layout-check
	$(PYTHON) -m ottprim.checks.rings --gds $(BUILD)/gds $(RINGS)
	$(PYTHON) -m ottprim.analysis.pelgrom --values $(BUILD)/signoff/primitives/spec/values.csv
	$(PYTHON) -m ottprim.analysis.second_run --build $(BUILD) --values $(BUILD)/signoff/primitives/spec/values.csv
	$(PYTHON) -m ottprim.analysis.vbe --runs $(BUILD)/signoff/primitives/spec/pnp
	$(PYTHON) -m ottprim.analysis.mim --run $(BUILD)/signoff/primitives
	$(PYTHON) -m ottprim.analysis.fourier --runs $(BUILD)/signoff/quadrupler/spec/hrr
	$(PYTHON) -m ottprim.analysis.sink_match --values $(BUILD)/signoff/quadrupler/spec/values.csv --netlist $(BUILD)/spice/quadrupler_core.spice
	signoff extract signoff/quadrupler.toml quadrupler
	$(PYTHON) -m ottprim.checks.wiring --netlist build/extracted/quadrupler.spice
	$(PYTHON) -m ottprim.checks.junctions --schematic $(BUILD)/spice/quadrupler.spice --extracted build/extracted/quadrupler.spice quadrupler

# Check the rings and dummies of every pair, mirror and resistor array, alone and placed in each block
layout-check:
	$(PYTHON) -m ottprim.checks.layout --gds $(BUILD)/gds $(LAYOUTS) $(addprefix --block ,$(BLOCKS))

# Extract the quadrupler and write its gates' and buffer outputs' wiring into doc/wiring.md
# make checks judges the same budgets without writing the page. Run make layouts first.
wiring:
	signoff extract signoff/quadrupler.toml quadrupler
	$(PYTHON) -m ottprim.checks.wiring --netlist build/extracted/quadrupler.spice --table doc/wiring.md \
		--commit $$(git describe --always --dirty)

# Compare the hand model with transients and sweep the injection phase
analysis:
	$(PYTHON) -m ottprim.analysis.hand_model

# Draw the quadrupler's floorplan from its GDS into doc/
floorplan: layouts
	$(PYTHON) -m ottprim.blocks.floorplan_image --gds $(BUILD)/gds/quadrupler.gds --image doc/quadrupler_floorplan.png

# Run the hrr bench on the extracted block at the specification's corners and the crossings,
# outside CI; the table lands in $(BUILD)/signoff/crossings.sim.hrr/spec
crossings: layouts
	signoff sim signoff/crossings.toml hrr --samples 0

# Rerun a sign-off's worst hrr samples with one device group's mismatch at a time, outside CI, and
# write the tables of the section Leak by device group. Give the sign-off's commit as SIGNOFF_COMMIT.
LEAK_RUN ?= $(BUILD)/signoff/quadrupler
LEAK_JOBS ?= 3
leak:
	@test -n "$(SIGNOFF_COMMIT)" || { echo "make leak: give SIGNOFF_COMMIT, the commit of the sign-off in $(LEAK_RUN)" >&2; exit 1; }
	$(PYTHON) -m ottprim.analysis.leak run --runs $(LEAK_RUN)/spec/hrr --values $(LEAK_RUN)/spec/values.csv \
		--out $(BUILD)/leak -j $(LEAK_JOBS)
	$(PYTHON) -m ottprim.analysis.leak table $(BUILD)/leak --signoff-commit $(SIGNOFF_COMMIT) --doc doc/quadrupler.md

# Regenerate the committed analysis report and its plot
report:
	$(PYTHON) -m ottprim.analysis.hand_model --report doc/analysis.md --plot doc/analysis_phase.png

test:
	$(PYTHON) -m pytest -v tests

clean:
	rm -rf $(BUILD)
