SHELL := /bin/bash
PYTHON ?= python3
# the Python that carries the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot sf_cold fs_hot
RUN ?= /tmp/farms-runs
# A whole core with mismatch models takes about 2.9 GB and the self-test runs three, so four jobs keep
# at most six whole cores in 24 GB, with room for the block configurations that run beside them.
JOBS ?= 4
BLOCK_JOBS ?= 1

.PHONY: check test signoff selftest charge_split plots layout extract sensor_seeds sensor_floor sensor_sweep bist flow crossings

# main job: whole-macro self-test at typical
selftest:
	FARMS_RUN=$(RUN)/selftest $(PYTHON) -m farms.core_bench selftest

# sequencer bench and reset test in Icarus, then the sequencer through the OpenROAD flow
bist:
	FARMS_RUN=$(RUN)/bist bash benches/logic.sh

flow:
	FARMS_FLOW_DIR=$(RUN)/flow bash flow/run_flow.sh

# column layout, built from its Magic script into build/layout
layout:
	@rm -rf build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/farms_column.tcl < /dev/null > /dev/null
	@test -s build/layout/farms_column.gds

# the extracted column, which the shift tests read
extract: layout
	signoff extract signoff/farms_column.toml farms_column

# the project's tests, then sign-off on every configuration
check: test signoff
	@echo "---- signoff/pending"
	@cat signoff/pending

test: extract
	$(PYTHON) -m pytest -q tests

# The block configurations run beside the macro's on one core each, and each log is printed whole
# once all have ended.
signoff: layout
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  jobs=$(BLOCK_JOBS); [ $$config = signoff/farms.toml ] && jobs=$(JOBS); \
	  signoff run -j $$jobs $$config > build/logs/$$(basename $$config .toml).log 2>&1 & \
	done; \
	status=0; for config in $(CONFIGS); do wait -n || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# monitored rail's window charge against shift at every corner, its split, then the flips from its curves
charge_split:
	@mkdir -p $(RUN)/charge_split
	@for corner in $(CORNERS); do \
	  echo "corner = $$corner"; \
	  FARMS_CORNER=$$corner FARMS_RUN=$(RUN)/charge_split/$$corner $(PYTHON) -m farms.charge_split | tee $(RUN)/charge_split/$$corner.txt; \
	  test $${PIPESTATUS[0]} -eq 0 || exit 1; \
	done
	$(PYTHON) -m farms.charge_split --flips $(RUN)/charge_split
	$(PYTHON) -m farms.charge_split --flips $(RUN)/charge_split --balance ss_cold,fs_hot

# datasheet plots from the runs of make charge_split and make selftest, and the layout
plots: layout
	$(LAYOUT_PYTHON) layout/png.py build/layout/farms_column.gds doc/column_layout.png
	$(PYTHON) -m farms.plots charge $(RUN)/charge_split doc/sensor_charge.png
	$(PYTHON) -m farms.plots selftest $(RUN)/selftest doc/selftest.png

# SENSOR RECORDS
# Each run is a process of its own with one ngspice thread, and JOBS of them run at once.
SEEDS ?= 40
SHIFTS ?= 0,25,50,75,100,125,150

# sensor slice and held-rail cell floor over mismatch seeds at tt, 20 and 100 mV
sensor_seeds: JOBS = 6
sensor_seeds:
	$(PYTHON) -m farms.records seeds --seeds $(SEEDS) --jobs $(JOBS) --run $(RUN)/sensor_seeds --out doc/sensor_seeds.rst

# held-rail cell floor alone over mismatch seeds at tt, 20 and 100 mV
sensor_floor: JOBS = 6
sensor_floor:
	$(PYTHON) -m farms.records floor --seeds $(SEEDS) --jobs $(JOBS) --run $(RUN)/sensor_floor --out doc/sensor_floor.rst

# flip point against shift at every corner with both sign-off seeds, margins in sigma from sensor_seeds
sensor_sweep: JOBS = 6
sensor_sweep:
	$(PYTHON) -m farms.records sweep --corners $(CORNERS) --shifts $(SHIFTS) --jobs $(JOBS) --run $(RUN)/sensor_sweep \
	  --sigma $(RUN)/sensor_seeds/summary.txt --out doc/sensor_sweep.rst --plot doc/sensor_sweep.png

# CROSSINGS
# shortest bench of each block once at every crossing, three runs at once, then doc/crossings.rst;
# it ends non-zero while any entry is missed or failed
crossings:
	$(PYTHON) -m farms.crossings run --jobs 3 --run $(RUN)/crossings --out doc/crossings.rst
