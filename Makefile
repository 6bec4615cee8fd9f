# ==============================================================================
# Makefile   Amants simulation, tests and sign-off
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/amants.toml
CORNER  ?= tt

.PHONY: sim test pytest signoff bench crossings layout extraction picture clean model datasheet

# whole modulator at one corner
sim: extraction
	$(SIGNOFF) sim $(CONFIG) whole --corner $(CORNER)

# one bench at one corner: make bench BENCH=comp CORNER=ss_cold
bench: extraction
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's shortest bench at the corner crossings, outside CI; one
# worker a bench, since a bench's runs share an output folder
CROSSINGS        := ss_cold_nom ff_hot_low ss_rc_low ff_rc_high
CROSSING_BENCHES := clocks bootlin comp settle stab xfer gain startup noise
JOBS             ?= 4

crossings: extraction
	mkdir -p build/crossings
	printf '%s\n' $(CROSSING_BENCHES) | xargs -P $(JOBS) -I{} sh -c \
	  'for corner in $(CROSSINGS); do \
	     $(SIGNOFF) sim crossings/crossings.toml {} --corner $$corner \
	       --out build/crossings/{} > build/crossings/{}.$$corner.log 2>&1 \
	       || echo "crossings: {} failed at $$corner"; \
	   done'
	grep -h "^row\|failed\|rror" build/crossings/*.log | sort

# first integrator's layout, and its picture for the documentation
layout:
	mkdir -p build/gds
	$(PYTHON) layout/integrator.py build/gds/integrator.gds

# Magic's extraction of it with the parallel fingers joined, which the
# modulator's benches simulate
extraction: layout
	mkdir -p build/merged
	$(SIGNOFF) extract signoff/integrator.toml integrator
	$(PYTHON) layout/merge_fingers.py build/extracted/integrator.spice build/merged/integrator.spice

picture: layout
	$(PYTHON) layout/render.py build/gds/integrator.gds doc/integrator_layout.png

# the model bench at one corner: its block runs, then the model
model: extraction
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# datasheet tables and curves from the last sign-off run
DATASHEET_RUN ?= the last signoff run
datasheet:
	$(PYTHON) doc/tables.py build/signoff/amants/spec "$(DATASHEET_RUN)"
	$(PYTHON) doc/plots.py build/signoff/amants/spec/model/tt build/signoff/amants/spec/whole/tt/whole doc
	$(PYTHON) doc/plots_decimation.py doc

# back end logic: filter taps, test cases, Icarus testbench, the stock flow
# into build/flow timed at its slow and fast corners, and the filter's
# figures from its bit-true model
.PHONY: taps cases logic flow decimation

taps:
	$(PYTHON) scripts/write_taps.py

cases:
	$(PYTHON) scripts/write_cases.py

logic:
	$(PYTHON) benches/logic_bench.py

flow:
	$(PYTHON) benches/logic_flow.py

decimation:
	$(PYTHON) benches/decimation_bench.py

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations at once; the integrator's is short, so its log is
# printed after the modulator's run.
signoff: extraction
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	mkdir -p build
	$(SIGNOFF) run signoff/integrator.toml > build/integrator.signoff.log 2>&1 & drawn=$$!; \
	$(SIGNOFF) run $(CONFIG); whole=$$?; \
	wait $$drawn; integrator=$$?; \
	cat build/integrator.signoff.log; \
	test $$whole -eq 0 && test $$integrator -eq 0

# what CI runs
test: pytest signoff

clean:
	rm -rf build .pytest_cache
