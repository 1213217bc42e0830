# Second-order FIA modulator

CONFIG := signoff/modulator.toml
CORNER ?= tt
JOBS ?= $(shell nproc)
PYTHON ?= python3
BENCHES := modulator_dc fia_gain noise stability offset clock_generator comparator

.PHONY: setup modulator test design plot dc_sweep $(BENCHES)

# Install the Python packages that the project imports
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

# Run the whole modulator at one corner
modulator: setup
	signoff sim $(CONFIG) modulator_dc --corner $(CORNER)

# Run one bench at one corner, for example make noise CORNER=ff_hot
$(filter-out modulator_dc,$(BENCHES)) modulator_dc:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Run the whole modulator at seven DC inputs across the stable range at tt, JOBS at a time, outside CI
dc_sweep: setup
	$(PYTHON) design/coefficients.py
	$(PYTHON) benches/dc_sweep.py --jobs $(JOBS)

# Run the design scripts
design: setup
	$(PYTHON) design/gmid.py
	$(PYTHON) design/coefficients.py
	$(PYTHON) design/budget.py

# Test the project's own code, sign off, then list what is open
test: setup
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	signoff run $(CONFIG) -j $(JOBS) || status=1; \
	echo "Open items in signoff/pending:"; \
	cat signoff/pending; \
	exit $$status

# Plot the last whole-modulator run at one corner
plot:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) scripts/plot_modulator.py build/signoff/modulator.sim.modulator_dc/spec/modulator_dc/$(CORNER) "modulator_dc at $(CORNER), schematic" doc/modulator_dc_$(CORNER).png
