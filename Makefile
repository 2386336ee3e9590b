# ==============================================================================
# Makefile    simulation, tests and sign-off of the gain block
# ==============================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
MAIN     := signoff/gain_block.toml
CORNER   ?= tt

.PHONY: sim test pytest signoff deps clean

# ------------------------------------------------------------------------------
# Main figures at one corner
# ------------------------------------------------------------------------------
sim: deps
	$(SIGNOFF) sim $(MAIN) sparams  --corner $(CORNER)
	$(SIGNOFF) sim $(MAIN) noise    --corner $(CORNER)
	$(SIGNOFF) sim $(MAIN) function --corner $(CORNER)
	$(SIGNOFF) sim $(MAIN) bias     --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: deps pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "=== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

clean:
	rm -rf build spec
