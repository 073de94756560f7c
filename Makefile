# Gusla build and tests

PYTHON := .venv/bin/python

.PHONY: all test crossings mc offset-budget current-budget supply-paths wiring-budget spacing pictures sweep decks gmid clean

# Delete a target whose recipe fails, so that a failed pip install is run again next time.
.DELETE_ON_ERROR:

# Build every view from source, and size the op-amp again beside the committed sizes
all: $(PYTHON)
	$(PYTHON) -m gusla.cli build
	$(PYTHON) -m gusla.cli size --out build/sizes/opamp_sizes.toml

# Run the tests and the sign-off
# Keep going after a pytest failure, so that every run shows the sign-off and the pending list.
test: all
	@status=0; \
	echo "=== Running pytest"; \
	$(PYTHON) -m pytest -v || status=1; \
	echo "=== Running signoff run signoff/primitives.toml"; \
	signoff run signoff/primitives.toml || status=1; \
	echo "=== Running signoff run signoff/opamp.toml"; \
	signoff run signoff/opamp.toml || status=1; \
	echo "=== Running signoff run signoff/opamp_crossings.toml"; \
	signoff run signoff/opamp_crossings.toml || status=1; \
	echo "=== Pending list (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

# Run the op-amp at the crossings of the specification's ranges
crossings: all
	signoff run signoff/opamp_crossings.toml

# Run the offset bench on 300 mismatch samples outside CI, and write its report
mc: all
	signoff sim signoff/opamp.toml offset --corner tt --samples 300 --schematic
	$(PYTHON) -m gusla.cli report --mc build/signoff/opamp.sim.offset/spec/values.csv --out doc/offset_mc.md \
		--run "commit $$(git rev-parse --short HEAD), make mc"

# Measure each transistor's offset sensitivity and share at tt, outside CI
offset-budget: all
	$(PYTHON) -m gusla.cli offset-budget

# Measure each transistor's share of the supply current's sigma at ff_hot and the rising slew's at ss_cold, outside CI
current-budget: all
	$(PYTHON) -m gusla.cli current-budget

# Split the rejection of a VDD and a VSS ripple by path at every corner, outside CI
supply-paths: all
	$(PYTHON) -m gusla.cli supply-paths

# Find how much wiring each node of the op-amp takes before a loop or step row fails, outside CI
wiring-budget: all
	$(PYTHON) -m gusla.cli wiring-budget

# Find the least clean gap between pairs of the op-amp's cells with signoff's DRC, outside CI
spacing: $(PYTHON)
	$(PYTHON) -m gusla.cli spacing

# Draw a picture of every cell
pictures: all
	$(PYTHON) -m gusla.cli pictures

# Write every cell of the op-amp into the sweep from the committed sizes
sweep: $(PYTHON)
	$(PYTHON) -m gusla.cli sweep-cells

# Write the bench decks from the sweep, with the op-amp's cells
decks: sweep
	$(PYTHON) benches/make_decks.py

# Write the gm/ID tables of the g5v0d10v5 devices
gmid: $(PYTHON)
	$(PYTHON) data/gmid/make_tables.py

# Remove the generated views
clean:
	rm -rf build

# Create the virtual environment
# Copy the interpreter instead of linking it, because make would otherwise read the base interpreter's time stamp, which is older than pyproject.toml.
$(PYTHON): pyproject.toml
	python3 -m venv --clear --copies .venv
	.venv/bin/pip install -e .
