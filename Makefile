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
# signoff sim judges every row of a bench at the corner that it is given, the
# rows set at tt alone among them (power at ff reads 23 mW against 20), so its
# exit status is not the bench's. run_bench prints what the bench printed and
# what signoff sim judged, and fails only where the bench's command failed or
# gave no figure for a row at a corner that the row names, unless the row is an
# open item of signoff/pending, or left out a file that it writes.
#   $(call run_bench,BENCH,CORNER,OUT,FILES)
# A row that got no figure fails the target only where it names the corner
# given (a row without corners names every one) and is not an open item.
define UNMEASURED
import re, sys, tomllib
log, corner = sys.argv[1:]
rows = {}
for name in ("signoff/nitclk.limits.toml", "signoff/nitclk.toml"):
    with open(name, "rb") as file:
        rows |= {row["name"]: row for row in tomllib.load(file).get("spec", [])}
with open("signoff/pending") as file:
    open_rows = {line.split()[0].split(":")[2] for line in file if line.startswith("nitclk:spec:")}
with open(log) as file:
    missing = re.findall(r"^row (\w+), not measured: ", file.read(), re.MULTILINE)
bad = [row for row in missing if row not in open_rows and corner in rows.get(row, {}).get("corners", [corner])]
for row in bad:
    print(f"row {row} got no figure at {corner}, which it names, and is not an open item")
sys.exit(1 if bad else 0)
endef
export UNMEASURED

define run_bench
	mkdir -p build
	NITCLK_WORKERS=$(WORKERS) signoff sim $(CONFIG) $(1) --corner $(2) --out $(3) > $(3).log 2>&1 || true
	grep -E '^[A-Za-z_][A-Za-z_0-9]* = ' $(3)/spec/$(1)/$(2)/command.log || true
	grep -E '^row ' $(3).log || true
	tail -n 1 $(3).log
	$(PYTHON) -c "$$UNMEASURED" $(3).log $(2) || { echo "bench $(1): see $(3).log"; exit 1; }
	grep -q '^$(1) $(2): [A-Za-z0-9_]*=' $(3).log || { echo "bench $(1) printed no figures at $(2); see $(3).log"; exit 1; }
	for file in $(4); do \
	  test -s $(3)/spec/$(1)/$(2)/$$file || { echo "bench $(1) wrote no $$file at $(2)"; exit 1; }; \
	done
endef

loop: models
	$(call run_bench,loop,$(CORNER),build/loop-$(CORNER),loop_result.json model_fit.json)

# This runs the same bench as loop. The bench fits the behavioural oscillator,
# divider and detector to the corner's transistor runs, compares the loop with
# the transistor check and writes the fitted parameters to model_fit.json.
model: models
	$(call run_bench,loop,$(CORNER),build/model-$(CORNER),loop_result.json model_fit.json)
	$(PYTHON) -m json.tool build/model-$(CORNER)/spec/loop/$(CORNER)/model_fit.json

blocks: models
	$(call run_bench,blocks,$(CORNER),build/blocks-$(CORNER),blocks_result.json oscillator_$(CORNER).json)

# The jitter budget is an estimate at tt only, and doc/phase_noise.png is
# drawn from that run.
budget: models
	$(call run_bench,budget,tt,build/budget-tt,)
	$(PYTHON) model/budget.py --plot build/budget-tt doc

# Detector and pump over 16 fixed mismatch seeds, at tt alone.
pump: models
	$(call run_bench,pump,tt,build/pump-tt,)

# The power-up deck alone, from a vdd ramp to the start of BAND.
power_up: models
	$(call run_bench,power_up,$(CORNER),build/power_up-$(CORNER),)

# Operating points of the reference and its copies over fixed mismatch seeds,
# 64 at tt and ss and 256 at ff.
mismatch: models
	$(call run_bench,mismatch,$(CORNER),build/mismatch-$(CORNER),)

# I/Q spacing of the ring over 16 fixed mismatch seeds at 4.75 GHz, at tt alone.
iq_mismatch: models
	$(call run_bench,iq_mismatch,tt,build/iq_mismatch-tt,)

# -----------------------------------------------------------------------------
# Layout step and crossings
# -----------------------------------------------------------------------------
# On ASAP7 nothing analog is drawn, so the layout step reruns the benches of
# every analog row with every local net's wire load doubled. The sweep runs
# each bench at its rows' corners with cwire at 0.15 and 0.3 fF; a missed row
# does not stop the sweep, and model/wireload.py fails where a figure is
# missing without a bench that stopped. It writes doc/wireload.md. A bench
# that stopped for a fault of the bench can be rerun alone into another
# folder, which model/wireload.py then takes after the sweep's.
wireload: models
	-signoff sim $(CONFIG) blocks loop budget pump power_up iq_mismatch --at cwire=0.15e-15,0.3e-15 --out build/wireload
	$(PYTHON) model/wireload.py build/wireload --doc doc/wireload.md \
	  --name "signoff sim of blocks, loop, budget, pump, power_up and iq_mismatch on $$(git rev-parse --short HEAD), $$(date -u +%F)"

# The block and power-up benches once at the crossings of the specification's
# ranges, outside CI: slow and cold, fast and hot at the low supply, and
# passives against transistors, among them fast and hot with R and C +20% at
# both ends of the supply, where the band currents are lowest against the
# ring's need at the top of the range. model/crossings.py writes
# doc/crossings.md.
CROSSINGS = ss_cold:ss:temp=-40 ff_hot_low:ff:vdd=0.665,temp=125 \
            ss_rc_low:ss:rscale=0.8,cscale=0.8 ff_rc_high:ff:rscale=1.2,cscale=1.2 \
            ff_hot_rc_high:ff:vdd=0.735,temp=125,rscale=1.2,cscale=1.2 \
            ff_hot_rc_high_low:ff:vdd=0.665,temp=125,rscale=1.2,cscale=1.2
crossings: models
	for case in $(CROSSINGS); do \
	  name=$${case%%:*}; rest=$${case#*:}; corner=$${rest%%:*}; settings=$${rest#*:}; \
	  at=$$(echo $$settings | tr ',' ' ' | sed 's/[^ ]*/--at &/g'); \
	  signoff sim $(CONFIG) blocks power_up --corner $$corner $$at --out build/crossings/$$name > build/crossings-$$name.log 2>&1 & \
	done; wait
	$(PYTHON) model/crossings.py build/crossings --doc doc/crossings.md \
	  --name "signoff sim of blocks and power_up on $$(git rev-parse --short HEAD), $$(date -u +%F)"

# The logic bench also runs on the oscillator tables of the transistor
# benches. They are generated here and committed in tests/cases/.
tables: models
	for corner in tt ss ff; do \
	  NITCLK_WORKERS=$(WORKERS) signoff sim $(CONFIG) blocks --corner $$corner --out build/blocks-$$corner || exit 1; \
	  cp build/blocks-$$corner/spec/blocks/$$corner/oscillator_$$corner.json tests/cases/; \
	done

# The logic bench ends with the logic in ngspice through Verilator d_cosim;
# cosim runs that deck alone.
logic: setup
	$(PYTHON) tb/run_logic.py
	yosys -c flow/synth.tcl
	$(MAKE) flow

cosim: setup
	$(PYTHON) tb/run_cosim.py

# The stock OpenROAD flow of the logic to a routed layout in build/flow,
# timed at the kit's slow and fast corners.
flow:
	NITCLK_WORKERS=$(WORKERS) tclsh flow/run.tcl

# The datasheet's generated tables come from the --out folder of a whole
# signoff run, named by NAME (for example "signoff run --release on 54845ca,
# 2026-12-21").
RUN ?= build/signoff/nitclk
datasheet: setup
	$(PYTHON) model/datasheet.py $(RUN) --name "$(NAME)" --tuning

plots:
	$(PYTHON) model/plots.py build/loop-tt doc

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: models
	$(PYTHON) -m pytest -q tests
	signoff run signoff/nitclk.toml

clean:
	rm -rf build

.PHONY: setup models loop model blocks budget pump power_up mismatch iq_mismatch wireload crossings tables logic cosim flow datasheet plots test clean
