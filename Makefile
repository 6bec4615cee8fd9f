# ==============================================================================
# Makefile   Amants simulation, tests and sign-off
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/amants.toml
CORNER  ?= tt

.PHONY: sim test pytest signoff bench crossings clean

# whole modulator at one corner
sim:
	$(SIGNOFF) sim $(CONFIG) whole --corner $(CORNER)

# one bench at one corner: make bench BENCH=comp CORNER=ss_cold
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's shortest bench at the corner crossings, outside CI; one
# worker a bench, since a bench's runs share an output folder
CROSSINGS        := ss_cold_nom ff_hot_low ss_rc_low ff_rc_high
CROSSING_BENCHES := clocks bootlin comp settle stab xfer gain startup noise
JOBS             ?= 4

crossings:
	mkdir -p build/crossings
	printf '%s\n' $(CROSSING_BENCHES) | xargs -P $(JOBS) -I{} sh -c \
	  'for corner in $(CROSSINGS); do \
	     $(SIGNOFF) sim crossings/crossings.toml {} --corner $$corner \
	       --out build/crossings/{} > build/crossings/{}.$$corner.log 2>&1 \
	       || echo "crossings: {} failed at $$corner"; \
	   done'
	grep -h "^row\|failed\|rror" build/crossings/*.log | sort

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
