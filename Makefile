# padbalancer

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps cycle test unit signoff tables crossings layout layout-plot model mc longrun twin twinrun datasheet clean

all: cycle

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# one stimulation cycle from +200 mV at tt on the drawn blocks as extracted, figures and a plot;
# TWIN=N adds N twin-track cycles with OCEN high
TWIN ?=
cycle: layout
	$(PYTHON) benches/cycle.py --corner tt --vdl0 0.2 --plot doc/cycle_tt.png
	$(if $(TWIN),$(PYTHON) benches/cycle.py --corner tt --twin $(TWIN))

unit: deps
	$(PYTHON) -m pytest -q tests

# the drawn blocks, read by the sign-off configurations
layout: deps
	$(PYTHON) layout/pb_core.py build/gds/pb_core.gds
	$(PYTHON) layout/pb_pi.py build/gds/pb_pi.gds

# the layout pictures in the docs
layout-plot: layout
	$(PYTHON) layout/plot.py build/gds/pb_core.gds doc/pb_core_layout.png
	$(PYTHON) layout/plot.py build/gds/pb_pi.gds doc/pb_pi_layout.png

signoff: layout
	@echo "Open items (signoff/pending):"; sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  $(SIGNOFF) run $$config || exit 1; \
	  echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done

test: layout unit signoff

# shortest bench of each block at the range crossings, outside CI
crossings: deps layout
	$(PYTHON) benches/crossings.py

# the behavioural model, for use outside the benches (they compile their own copy)
model: build/model/padbalancer.osdi

build/model/padbalancer.osdi: model/padbalancer.va
	mkdir -p build/model
	openvaf model/padbalancer.va -o $@

# records too long for CI, written to doc/records
mc: deps layout
	$(PYTHON) records/window_mc.py

longrun: deps layout
	$(PYTHON) records/longrun.py

twin: deps layout
	$(PYTHON) records/twin.py

twinrun: deps layout
	$(PYTHON) records/twinrun.py

# datasheet and README table from the last `make signoff`
datasheet: deps
	$(PYTHON) doc/datasheet.py build/signoff

tables: deps
	$(MAKE) -C sizing tables

clean:
	rm -rf build
