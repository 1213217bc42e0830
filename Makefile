# Second-order FIA modulator

CONFIG := signoff/modulator.toml
CORNER ?= tt
JOBS ?= $(shell nproc)
# Run every python3, the benches that signoff starts too, from the project's own environment,
# because a system Python may refuse pip
PYTHON_HOME := $(CURDIR)/build/python
export PATH := $(PYTHON_HOME)/bin:$(PATH)
PYTHON ?= python3
LEAVES := integrator1 integrator2 comparator sr_latch clock_generator vcm_divider
DRAWN := $(LEAVES) modulator
BENCHES := modulator_dc fia_gain noise stability offset clock_generator comparator model_bench agreement

.PHONY: setup modulator model test design plot datasheet crossings layout dc_sweep reference_first layout_corners $(BENCHES) $(addprefix leaf_,$(LEAVES))

# Install the Python packages that the project imports
setup:
	test -x $(PYTHON_HOME)/bin/python3 || python3 -m venv $(PYTHON_HOME)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy gdstk

# Run the whole modulator at one corner
modulator: setup layout
	signoff sim $(CONFIG) modulator_dc --corner $(CORNER)

# Build the real-number model with Verilator into build/model
model:
	$(MAKE) -C model

# Run one bench at one corner, for example make noise CORNER=ff_hot
$(filter-out modulator_dc model_bench agreement,$(BENCHES)) modulator_dc: setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Run the model's benches at one corner
model_bench: setup layout model
	signoff sim $(CONFIG) model --corner $(CORNER)

agreement: setup layout model
	signoff sim $(CONFIG) agreement --corner $(CORNER)

# Run the whole modulator at seven DC inputs across the stable range at tt, JOBS at a time, outside CI
dc_sweep: setup layout
	$(PYTHON) design/coefficients.py
	$(PYTHON) benches/dc_sweep.py --jobs $(JOBS)

# Run the whole modulator with its references applied before the supply at ff_hot, outside CI
reference_first: setup layout
	signoff sim benches/reference_first.toml reference_first --corner ff_hot

# Run the whole modulator on the flat extraction of the drawn top at ss_cold and ff_hot, outside CI
layout_corners: setup layout
	signoff sim signoff/modulator_layout.toml modulator_dc --corner ss_cold --out build/layout_corners/ss_cold > build/layout_corners_ss_cold.log 2>&1 & slow=$$!; \
	signoff sim signoff/modulator_layout.toml modulator_dc --corner ff_hot --out build/layout_corners/ff_hot > build/layout_corners_ff_hot.log 2>&1 & fast=$$!; \
	status=0; wait $$slow || status=1; wait $$fast || status=1; \
	cat build/layout_corners_ss_cold.log build/layout_corners_ff_hot.log; exit $$status

# Run the design scripts
design: setup
	$(PYTHON) design/gmid.py
	$(PYTHON) design/coefficients.py
	$(PYTHON) design/budget.py

# Draw every drawn block's layout into build/gds, the leaves side by side and then the top
layout: setup
	$(MAKE) --no-print-directory -j $(JOBS) $(addprefix leaf_,$(LEAVES))
	$(PYTHON) layout/modulator.py

$(addprefix leaf_,$(LEAVES)):
	$(PYTHON) layout/$(patsubst leaf_%,%,$@).py

# Test the project's own code, check every drawn block's own rules, sign off the four configurations side by side,
# then list what is open
# Give the modulator one job more than the cores, because its agreement benches start last and set the wall time
# unless all three start at once, and start the drawn top first, whose one long run sets the wall time too
test: setup layout model
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	for cell in $(DRAWN); do \
	  echo "Checking LU.b and the wide-metal spacing rules on the drawn $$cell"; \
	  $(PYTHON) scripts/rule_check.py build/gds/$$cell.gds --cell $$cell || status=1; \
	done; \
	mkdir -p build; \
	signoff run signoff/modulator_layout.toml -j 1 > build/modulator_layout_signoff.log 2>&1 & whole=$$!; \
	signoff run signoff/integrator1.toml -j 2 > build/integrator1_signoff.log 2>&1 & drawn=$$!; \
	signoff run signoff/decimator.toml > build/decimator_signoff.log 2>&1 & logic=$$!; \
	signoff run $(CONFIG) -j $$(( $(JOBS) + 1 )) || status=1; \
	wait $$drawn || status=1; \
	wait $$logic || status=1; \
	wait $$whole || status=1; \
	for name in integrator1 decimator modulator_layout; do \
	  echo "Sign-off of $$name:"; \
	  cat build/$${name}_signoff.log; \
	done; \
	echo "Open items in signoff/pending:"; \
	cat signoff/pending; \
	exit $$status

# Plot the last whole-modulator run at one corner
plot:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) scripts/plot_modulator.py build/signoff/modulator.sim.modulator_dc/spec/modulator_dc/$(CORNER) "modulator_dc at $(CORNER), every block extracted" doc/modulator_dc_$(CORNER).png

# Draw the datasheet plots from the last sign-off run and the last DC sweep
datasheet:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) scripts/plot_datasheet.py

# Run the block benches at the crossings of the specification's ranges, outside CI
crossings: setup layout
	$(PYTHON) scripts/crossings.py --jobs $(JOBS)
