# the project's python, a virtual environment that setup.sh makes; first on PATH, so that signoff's
# post scripts and command benches (python3 -m ...) run in it too
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON ?= $(VENV)/bin/python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
# written by setup.sh: the python with the klayout module
-include build/setup.mk
CONFIG := signoff/mekta.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
SAMPLES ?= 50
JOBS ?= 4
TIMING_JOBS ?= 3

.PHONY: setup check test generated signoff sim sim-corner budget decks layout extract crossings montecarlo bist flow gates model timing yield

# setup first, then a fresh make that reads what it found
check: setup
	$(MAKE) test signoff

setup:
	./setup.sh

test:
	$(PYTHON) -m pytest -q tests

# generated netlists and decks must match their generators
generated: decks
	git diff --exit-code -- spice/array.spice benches/read.sp benches/read_mc.sp benches/model_read.sp benches/pattern.sp benches/standby.sp benches/restore_split.sp

# every configuration in signoff/, each to its own verdict. The drawn blocks' configurations run side by
# side, in about three minutes, and then the macro's. Beside the macro's eight whole-macro simulations the
# array's bitline decks ran out of memory on a 23 GB machine, which killed them.
BLOCK_CONFIGS := $(filter-out signoff/mekta.toml,$(CONFIGS))
signoff: generated layout
	@echo "open items (signoff/pending):"
	@sed -e '/^\s*$$/d' -e 's/^/  /' signoff/pending
	@rm -rf build/logs; mkdir -p build/logs
	@for config in $(BLOCK_CONFIGS); do name=$$(basename $$config .toml); \
	  (signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status) & done; wait
	@signoff run signoff/mekta.toml > build/logs/mekta.log 2>&1; echo $$? > build/logs/mekta.status
	@status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); echo "signoff run $$config"; \
	  cat build/logs/$$name.log; [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; done; exit $$status

sim: setup
	$(MAKE) sim-corner

sim-corner: decks
	signoff sim $(CONFIG) pattern read --corner $(CORNER)

decks:
	$(PYTHON) spice/array.py
	$(PYTHON) benches/decks.py

# the model beside its transistor read at one corner
model: decks extract
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/signoff/model

budget: extract
	$(PYTHON) -m mekta.budget

# every drawing script in layout/, then the floorplan that places their blocks; they need a python with
# the klayout module
LAYOUT_SCRIPTS := $(filter-out layout/drawing.py layout/floorplan.py,$(wildcard layout/*.py)) layout/floorplan.py
layout:
	@for script in $(LAYOUT_SCRIPTS); do echo "$(KLAYOUT_PYTHON) $$script"; $(KLAYOUT_PYTHON) $$script || exit 1; done

# the drawn blocks' netlists as signoff extracts them, which the project's own decks include
extract: layout
	signoff extract signoff/array.toml array decoder
	signoff extract signoff/column_bitline.toml precharge write_driver detector_dummy
	signoff extract signoff/column_sense.toml sense_latch sense_output sense_output_dummy output_latch

# block benches and the whole macro at the crossings of the supply and temperature ranges, outside ci
crossings: decks
	$(PYTHON) crossings/run.py

# the whole-macro mismatch rows with many samples, outside CI: SAMPLES at sf, 1.5 V, 0 C, the worst point
# of the CI rows, and OTHER_SAMPLES at the other three
OTHER_SAMPLES ?= 20
montecarlo: decks extract
	signoff sim $(CONFIG) read_mc --corner sf --at temp=0 --samples $(SAMPLES) -j $(JOBS) --out build/signoff/montecarlo/sf_0c
	signoff sim $(CONFIG) read_mc --corner sf --at temp=85 --samples $(OTHER_SAMPLES) -j $(JOBS) --out build/signoff/montecarlo/sf_85c
	signoff sim $(CONFIG) read_mc --corner ss --samples $(OTHER_SAMPLES) -j $(JOBS) --out build/signoff/montecarlo/ss

# self-test controller against the model, and its reset test, in Icarus
bist:
	tb/run.sh

# the controller through the stock OpenROAD flow, constrained by timing/macro.toml
flow:
	$(PYTHON) flow/run.py

# both benches again on the routed netlist, with the kit's cell models, outside CI
NETLIST := build/flow/results/sky130hd/mbist/base/6_final.v
$(NETLIST):
	$(PYTHON) flow/run.py

gates: $(NETLIST)
	SIGNOFF_DIR=build/gates tb/run.sh $(NETLIST)

# setup, hold, clock high and low and pin capacitance at tt, ss and ff, outside CI; writes timing/macro.toml
timing: decks extract
	$(PYTHON) timing/search.py -j $(TIMING_JOBS)

# per-bit read margin at low supply from mismatched block decks, outside CI; writes build/yield
yield: decks extract
	$(PYTHON) -m mekta.yieldest
