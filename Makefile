CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: sim test logic netlists pytest signoff crossings clean

# whole channel with calibration at the typical corner
sim: logic
	signoff sim signoff/nonexcess.toml cal --corner tt

# what CI runs
test: netlists logic pytest signoff

logic: build/cal_cosim.vvp

build/cal_cosim.vvp: benches/cal_cosim.sv rtl/calibration.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# block benches at the crossings that the ranges allow, outside CI
crossings:
	for bench in ota_gain core_ac comparator dac; do \
	  signoff sim signoff/nonexcess.toml $$bench --corner ss_cold --at temp=70 --samples 0; \
	  signoff sim signoff/nonexcess.toml $$bench --corner ff_hot --at temp=0 --samples 0; \
	  signoff sim signoff/nonexcess.toml $$bench --corner ff_hot --at vdd=1.08 --samples 0; \
	done

clean:
	rm -rf build spec

# regular netlists typed out by their scripts
netlists:
	$(PYTHON) circuits/dac.py
	$(PYTHON) circuits/gyrator.py
