CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
PYTHON := $(VENV)/bin/python3

# benches and their post scripts call python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: sim test venv logic netlists layout layout_rules layout_png pytest signoff crossings clean

# whole channel with calibration at the typical corner
sim: venv logic layout
	signoff sim signoff/nonexcess.toml cal --corner tt

# what CI runs
test: venv netlists logic layout layout_rules pytest signoff

# PYTHON WITH NUMPY, SCIPY AND PYTEST
# The venv lives in the work tree, so it needs no HOME.
venv: $(VENV)/.done

$(VENV)/.done:
	/usr/bin/python3 -m venv --system-site-packages $(VENV)
	PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 $(VENV)/bin/pip install -q numpy scipy pytest
	touch $@

# DRAWN CORE
# The GDS is built, never committed.
PYTHON_EXE ?= /opt/eda/bin/python3
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/gds/gyrator.gds

build/gds/gyrator.gds: layout/gyrator.py circuits/gyrator.py circuits/ota.sp circuits/ota_damp.sp
	mkdir -p build/gds
	$(PYTHON_EXE) layout/gyrator.py $@

layout_rules: build/gds/gyrator.gds
	$(PYTHON_EXE) layout/rules.py build/gds/gyrator.gds

layout_png: build/gds/gyrator.gds
	$(PYTHON_EXE) layout/plot.py build/gds/gyrator.gds doc/gyrator_layout.png

logic: build/cal_cosim.vvp

build/cal_cosim.vvp: benches/cal_cosim.sv rtl/calibration.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# CROSSINGS, OUTSIDE CI
# Each bench at the points that the ranges allow beyond the three corners
# (benches/crossings.toml adds the passives against the devices and the
# process mixes). A bench's points run in turn because they share its run
# folder, so use make -j to run benches side by side. Logs go to build/crossings.
CROSSING_POINTS := ss_cold,temp=70 ff_hot,temp=0 ff_hot,vdd=1.08 ss_bcs ff_wcs sf_hot_low fs_hot_low
CROSSING_BENCHES := ota_gain core_ac comparator dac ac cal

crossings: $(addprefix crossings-,$(CROSSING_BENCHES))

crossings-%: venv logic
	mkdir -p build/crossings
	for point in $(CROSSING_POINTS); do \
	  corner=$${point%%,*}; at=$${point#$$corner}; at=$${at#,}; \
	  signoff sim benches/crossings.toml $* --corner $$corner $${at:+--at $$at} --samples 0 \
	    > build/crossings/$*_$$corner$${at:+_$$at}.log 2>&1; \
	  tail -n 20 build/crossings/$*_$$corner$${at:+_$$at}.log; \
	done

clean:
	rm -rf build spec

# regular netlists typed out by their scripts
netlists: venv
	$(PYTHON) circuits/dac.py
	$(PYTHON) circuits/gyrator.py
