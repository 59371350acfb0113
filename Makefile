PYTHON ?= python3
CONFIG := signoff/mekta.toml
CORNER ?= tt

.PHONY: check test generated signoff sim budget decks crossings

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# generated netlists and decks must match their generators
generated: decks
	git diff --exit-code -- spice/array.spice benches/read.sp benches/pattern.sp benches/standby.sp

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

# block benches and the whole macro at the crossings of the supply and temperature ranges, outside ci
crossings: decks
	$(PYTHON) crossings/run.py
