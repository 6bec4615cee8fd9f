# ==============================================================================
# Makefile   Amants simulation, tests and sign-off
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/amants.toml
CORNER  ?= tt

.PHONY: sim test pytest signoff bench clean

# whole modulator at one corner
sim:
	$(SIGNOFF) sim $(CONFIG) whole --corner $(CORNER)

# one bench at one corner: make bench BENCH=comp CORNER=ss_cold
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

# what CI runs
test: pytest signoff

clean:
	rm -rf build .pytest_cache
