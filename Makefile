# Jujra receiver

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: typ corners core tester iip3 test unit signoff pending

# Run the whole receiver at typical
typ:
	$(SIGNOFF) sim signoff/jujra.toml rx --corner typ

# Repeat every bench at every corner, with the LO mismatch run
corners:
	$(SIGNOFF) run signoff/jujra.toml

# Parts that are not built yet
core tester iip3:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

# Run the short tests, then sign-off on each configuration
test: unit signoff pending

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
