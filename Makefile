# ============================================================================
# Makefile        builds, benches and sign-off of the LC clock PLL
# ============================================================================

SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
CORNER   ?= tt

.PHONY: all loop loop-behavioural test unit logic signoff pending bench-% clean

all: test

# ---------------------------------------------------------------- closed loop

loop:
	$(SIGNOFF) sim signoff/pll.toml loop --corner $(CORNER)

loop-behavioural:
	$(PYTHON) bench/loop_behavioural.py

# ---------------------------------------------------------------- block benches

bench-%:
	$(SIGNOFF) sim signoff/pll.toml $* --corner $(CORNER)

varactor-map:
	$(SIGNOFF) sim signoff/pll.toml varactor_map --corner $(CORNER)

# ---------------------------------------------------------------- tests

unit:
	$(PYTHON) -m pytest -q tests

logic:
	$(MAKE) -C tb

test: unit logic signoff pending

signoff:
	@set -e; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
