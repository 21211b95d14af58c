# padbalancer

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps cycle test unit signoff tables crossings layout clean

all: cycle

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# one stimulation cycle from +200 mV at tt, figures and a plot
cycle: deps
	$(PYTHON) benches/cycle.py --corner tt --vdl0 0.2 --plot doc/cycle_tt.png

unit: deps
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Open items (signoff/pending):"; sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  $(SIGNOFF) run $$config || exit 1; \
	  echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done

test: unit signoff

# shortest bench of each block at the range crossings, outside CI
crossings: deps layout
	$(PYTHON) benches/crossings.py

tables: deps
	$(MAKE) -C sizing tables

clean:
	rm -rf build
