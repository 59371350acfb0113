PYTHON ?= python3
CONFIG := signoff/mekta.toml
CORNER ?= tt
SAMPLES ?= 50
JOBS ?= 4

.PHONY: check test generated signoff sim budget decks montecarlo

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# generated netlists and decks must match their generators
generated: decks
	git diff --exit-code -- spice/array.spice benches/read.sp benches/read_mc.sp benches/pattern.sp benches/standby.sp

signoff: generated
	@echo "open items (signoff/pending):"
	@sed -e '/^\s*$$/d' -e 's/^/  /' signoff/pending
	signoff run $(CONFIG)

sim: decks
	signoff sim $(CONFIG) pattern read --corner $(CORNER)

decks:
	$(PYTHON) spice/array.py
	$(PYTHON) benches/decks.py

budget:
	$(PYTHON) -m mekta.budget

# the whole-macro mismatch rows with many samples, outside CI
montecarlo: decks
	signoff sim $(CONFIG) read_mc --samples $(SAMPLES) -j $(JOBS) --out build/signoff/montecarlo
