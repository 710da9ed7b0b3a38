# ==============================================================================
# Makefile  Build, test and sign-off targets of the KALSA column
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export TMPDIR := /tmp

.PHONY: all decks typical unit signoff test clean

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

all: decks

# The committed decks in bench/column are compared with these by sign-off.
decks:
	$(PYTHON) -m kalsa.decks build/decks

# Rewrites the committed decks after a change to the sequence or harness.
bench/column: decks
	cp build/decks/* bench/column/

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

typical: all
	$(SIGNOFF) sim signoff/kalsa.toml function --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

test: unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
