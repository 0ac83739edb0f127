# Jujra receiver

SIGNOFF ?= signoff
PYTHON ?= python3
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: typ corners core layout draw picture tester iip3 test unit signoff pending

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

# Parts that are not built yet
tester iip3:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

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
