SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot sf_cold fs_hot
RUN ?= /tmp/farms-runs
# A whole core with mismatch models takes about 2.9 GB and the self-test runs three, so five jobs
# keep at most seven whole cores in 24 GB.
JOBS ?= 5

.PHONY: check test signoff selftest charge charge_split plots

# main job: whole-macro self-test at typical
selftest:
	FARMS_RUN=$(RUN)/selftest $(PYTHON) -m farms.core_bench selftest

# the project's tests, then sign-off on every configuration
check: test signoff
	@echo "---- signoff/pending"
	@cat signoff/pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || exit 1; done

# column write charge against pull-up shift at every corner
charge:
	@mkdir -p $(RUN)/charge
	@for corner in $(CORNERS); do \
	  echo "corner = $$corner"; \
	  FARMS_CORNER=$$corner FARMS_RUN=$(RUN)/charge/$$corner $(PYTHON) -m farms.core_bench charge | tee $(RUN)/charge/$$corner.txt; \
	  test $${PIPESTATUS[0]} -eq 0 || exit 1; \
	done

# split of the monitored rail's window charge at every corner, then the flips from its curves
charge_split:
	@mkdir -p $(RUN)/charge_split
	@for corner in $(CORNERS); do \
	  echo "corner = $$corner"; \
	  FARMS_CORNER=$$corner FARMS_RUN=$(RUN)/charge_split/$$corner $(PYTHON) -m farms.charge_split | tee $(RUN)/charge_split/$$corner.txt; \
	  test $${PIPESTATUS[0]} -eq 0 || exit 1; \
	done
	$(PYTHON) -m farms.charge_split --flips $(RUN)/charge_split
	$(PYTHON) -m farms.charge_split --flips $(RUN)/charge_split --balance ss_cold,fs_hot

# datasheet plots from the runs of make charge and make selftest
plots:
	$(PYTHON) -m farms.plots charge $(RUN)/charge doc/sensor_charge.png
	$(PYTHON) -m farms.plots selftest $(RUN)/selftest doc/selftest.png
