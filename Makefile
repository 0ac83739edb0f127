# Jujra receiver

SIGNOFF ?= signoff
PYTHON ?= python3
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: typ corners core layout draw picture tester iip3 settling convergence crossings plots test unit signoff pending

# Run the whole receiver at typical
typ: layout
	$(SIGNOFF) sim signoff/jujra.toml rx --corner typ

# Repeat every bench at every corner, with the LO mismatch run
corners: layout
	$(SIGNOFF) run signoff/jujra.toml

# Draw the core, check it and extract it; the receiver benches then simulate it
core: layout
	$(SIGNOFF) run signoff/core.toml

# Merge the extracted fingers of each device, which the receiver benches simulate 2.5 times faster
layout: draw
	$(SIGNOFF) extract signoff/core.toml core
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice build/core/core_merged.spice

draw:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl

picture: draw
	$(PYTHON) layout/picture.py build/core/core.gds doc/core_layout.png

# Step the loopback from the co-simulated sequencer at typical; writes runs/tester_typ.md
tester: layout
	$(PYTHON) scripts/tester.py

# Two-tone record on the model at typical; writes runs/iip3_typ.md
iip3:
	$(PYTHON) model/iip3.py

# Receiver settling after a loopback step at every corner; writes runs/settling.md
settling: layout
	$(PYTHON) scripts/settling.py

# Worst cases at reltol 1e-3, 1e-4 and 1e-5; writes runs/convergence.md
RECORD_JOBS ?= 4
RECORD_ARGS ?=
convergence: layout
	$(PYTHON) scripts/convergence.py --jobs $(RECORD_JOBS) $(RECORD_ARGS)

# Each block's shortest bench and rx at every crossing of doc/crossed_corners.md; writes runs/crossings.md
crossings: layout
	$(PYTHON) scripts/crossings.py --jobs $(RECORD_JOBS) $(RECORD_ARGS)

# Datasheet plots from the last sign-off run (needs matplotlib)
RUN ?= sign-off run of $(shell date +%F)
plots:
	$(PYTHON) scripts/datasheet_plots.py "$(RUN)"

# Run the short tests, then sign-off on each configuration
test: unit layout signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending
