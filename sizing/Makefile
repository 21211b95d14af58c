# gm/ID tables from ngspice sweeps
PYTHON ?= python3
NGSPICE ?= ngspice
RUN ?= run
CORNERS := tt ss ff

.PHONY: tables sweeps clean

# at most two ngspice runs at once, one thread each
tables:
	$(MAKE) -j2 sweeps
	$(PYTHON) gmid.py build --run $(RUN)

sweeps: $(CORNERS:%=$(RUN)/%/done)

$(RUN)/%/done: gmid.py sweep.spice.in
	rm -f $@
	$(PYTHON) gmid.py deck $* --run $(RUN)
	cd $(RUN)/$* && $(NGSPICE) -b sweep.spice > sweep.log 2>&1
	@! grep -n "^Fatal\|aborted\|failed" $(RUN)/$*/sweep.log
	touch $@

clean:
	rm -rf $(RUN)
