# Second-order FIA modulator

CONFIG := signoff/modulator.toml
CORNER ?= tt
JOBS ?= $(shell nproc)
PYTHON ?= python3
BENCHES := modulator_dc fia_gain noise stability offset clock_generator comparator model_bench agreement

.PHONY: setup modulator model test design plot datasheet crossings layout dc_sweep $(BENCHES)

# Install the Python packages that the project imports
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy gdstk

# Run the whole modulator at one corner
modulator: setup
	signoff sim $(CONFIG) modulator_dc --corner $(CORNER)

# Build the real-number model with Verilator into build/model
model:
	$(MAKE) -C model

# Run one bench at one corner, for example make noise CORNER=ff_hot
$(filter-out modulator_dc model_bench agreement,$(BENCHES)) modulator_dc:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Run the model's benches at one corner
model_bench: model
	signoff sim $(CONFIG) model --corner $(CORNER)

agreement: model
	signoff sim $(CONFIG) agreement --corner $(CORNER)

# Run the whole modulator at seven DC inputs across the stable range at tt, JOBS at a time, outside CI
dc_sweep: setup layout
	$(PYTHON) design/coefficients.py
	$(PYTHON) benches/dc_sweep.py --jobs $(JOBS)

# Run the design scripts
design: setup
	$(PYTHON) design/gmid.py
	$(PYTHON) design/coefficients.py
	$(PYTHON) design/budget.py

# Draw the first integrator's layout into build/gds
layout: setup
	$(PYTHON) layout/integrator1.py

# Test the project's own code, check the drawn block's own rules, sign off both configurations side by side, then list what is open
# Give the modulator one job more than the cores and the drawn block two more, because the drawn block's run ends
# within about a minute, and the agreement benches start last and set the wall time unless all three start at once
test: setup layout model
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	echo "Checking LU.b and the wide-metal spacing rules on the drawn first integrator"; \
	$(PYTHON) scripts/rule_check.py build/gds/integrator1.gds --cell integrator1 || status=1; \
	mkdir -p build; \
	signoff run signoff/integrator1.toml -j 2 > build/integrator1_signoff.log 2>&1 & drawn=$$!; \
	signoff run $(CONFIG) -j $$(( $(JOBS) + 1 )) || status=1; \
	wait $$drawn || status=1; \
	echo "Sign-off of the drawn first integrator:"; \
	cat build/integrator1_signoff.log; \
	echo "Open items in signoff/pending:"; \
	cat signoff/pending; \
	exit $$status

# Plot the last whole-modulator run at one corner
plot:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) scripts/plot_modulator.py build/signoff/modulator.sim.modulator_dc/spec/modulator_dc/$(CORNER) "modulator_dc at $(CORNER), extracted integrator1" doc/modulator_dc_$(CORNER).png

# Draw the datasheet plots from the last sign-off run and the last DC sweep
datasheet:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) scripts/plot_datasheet.py

# Run the block benches at the crossings of the specification's ranges, outside CI
crossings: setup
	$(PYTHON) scripts/crossings.py --jobs $(JOBS)
