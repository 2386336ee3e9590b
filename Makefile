# ==============================================================================
# Makefile    simulation, tests and sign-off of the gain block
# ==============================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
MAIN     := signoff/gain_block.toml
CORNER   ?= tt

CROSSINGS        := tests/crossings.toml
CROSSING_BENCHES := sparams noise bias startup
CROSSING_CORES   ?= 3
DATASHEET_CORES  ?= 3

# The layout needs the interpreter that carries the klayout module.
PYTHON_EXE ?= python3
LAYOUT     := build/layout/gain_block.gds
LAYOUT_PNG := doc/layout.png
ANTENNA    := build/antenna/gain_block.lyrdb

.PHONY: sim test pytest signoff antenna crossings multitone touchstone plots datasheet \
        layout layout-png deps clean

# ------------------------------------------------------------------------------
# Main figures at one corner
# ------------------------------------------------------------------------------
sim: deps layout
	$(SIGNOFF) sim $(MAIN) sparams  --corner $(CORNER)
	$(SIGNOFF) sim $(MAIN) noise    --corner $(CORNER)
	$(SIGNOFF) sim $(MAIN) function --corner $(CORNER)
	$(SIGNOFF) sim $(MAIN) bias     --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: deps pytest layout antenna signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "=== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# signoff runs no antenna rules, so the kit's antenna deck is run here on one thread.
antenna: layout
	$(PYTHON) -m scripts.antenna $(LAYOUT) --report $(ANTENNA)

# ------------------------------------------------------------------------------
# Range crossings, outside CI
# ------------------------------------------------------------------------------
# signoff sim exits 1 when a row is missed or not measured, and the table shows
# both, so only other exit codes stop the run.
crossings: deps layout
	@cases="$$($(PYTHON) -m tests.crossings_table --config $(CROSSINGS) --cases)" || exit 1; \
	rm -rf build/crossings; \
	for case in $$cases; do \
		echo "=== $(SIGNOFF) sim $(CROSSINGS) --corner $$case"; \
		$(SIGNOFF) sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $$case \
			--samples 0 -j $(CROSSING_CORES) --out build/crossings/$$case; \
		status=$$?; \
		test $$status -le 1 || exit $$status; \
	done
	$(PYTHON) -m tests.crossings_table --config $(CROSSINGS)

# ------------------------------------------------------------------------------
# 32-tone dynamic range of the model, outside CI
# ------------------------------------------------------------------------------
multitone: deps layout
	$(PYTHON) -m scripts.multitone

# ------------------------------------------------------------------------------
# Touchstone files, datasheet curves and tables, outside CI
# ------------------------------------------------------------------------------
touchstone: deps layout
	$(PYTHON) -m scripts.touchstone --cores $(DATASHEET_CORES)

plots: deps layout
	$(PYTHON) -m scripts.plots --cores $(DATASHEET_CORES)

# signoff run ends with status 0 on SIGNOFF OPEN, so the tables show open rows too.
datasheet: deps layout
	$(SIGNOFF) run $(MAIN)
	$(PYTHON) -m scripts.datasheet_tables

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
layout:
	$(PYTHON_EXE) layout/gain_block.py $(LAYOUT)

layout-png: layout
	$(PYTHON_EXE) layout/snapshot.py $(LAYOUT) $(LAYOUT_PNG)

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

clean:
	rm -rf build spec
