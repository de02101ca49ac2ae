# =============================================================================
# Makefile    build, benches and tests of nitclk
# =============================================================================

CORNER  ?= tt
PYTHON  ?= python3
CONFIG  := signoff/nitclk.toml
# A bench run alone takes every core; signoff run keeps each bench's share.
WORKERS ?= $(shell nproc)

# -----------------------------------------------------------------------------
# Set-up and models compiled from source
# -----------------------------------------------------------------------------

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

setup: build/.setup

build/model/vco.osdi: model/vco.va
	mkdir -p build/model
	openvaf $< -o $@

build/model/step_window.osdi: benches/step_window.va
	mkdir -p build/model
	openvaf $< -o $@

models: setup build/model/vco.osdi build/model/step_window.osdi

# -----------------------------------------------------------------------------
# Benches at one corner
# -----------------------------------------------------------------------------

loop: models
	NITCLK_WORKERS=$(WORKERS) signoff sim $(CONFIG) loop --corner $(CORNER) --out build/loop-$(CORNER)

# The loop bench fits the behavioural oscillator and divider to the corner's
# transistor runs and compares the behavioural loop with them.
model: models
	NITCLK_WORKERS=$(WORKERS) signoff sim $(CONFIG) loop --corner $(CORNER) --out build/model-$(CORNER)

blocks: models
	NITCLK_WORKERS=$(WORKERS) signoff sim $(CONFIG) blocks --corner $(CORNER) --out build/blocks-$(CORNER)

# The logic bench also runs on the oscillator tables of the transistor
# benches. They are generated here and committed in tests/cases/.
tables: models
	for corner in tt ss ff; do \
	  NITCLK_WORKERS=$(WORKERS) signoff sim $(CONFIG) blocks --corner $$corner --out build/blocks-$$corner || exit 1; \
	  cp build/blocks-$$corner/spec/blocks/$$corner/oscillator_$$corner.json tests/cases/; \
	done

logic: setup
	$(PYTHON) tb/run_logic.py
	yosys -c flow/synth.tcl

plots:
	$(PYTHON) model/plots.py build/blocks-tt build/loop-tt doc

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: models
	$(PYTHON) -m pytest -q tests
	signoff run signoff/nitclk.toml

clean:
	rm -rf build

.PHONY: setup models loop model blocks tables logic plots test clean
