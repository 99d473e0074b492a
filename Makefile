# fadeage: characterisation, Liberty and sign-off

SHELL := /bin/bash
PYTHON ?= .venv/bin/python
KITS ?= sky130 ihp-sg13g2
CI_CONFIGS = signoff/fadeage-sky130.toml signoff/fadeage-ihp-sg13g2.toml
FULL_CONFIGS = signoff/fadeage-sky130-full.toml signoff/fadeage-ihp-sg13g2-full.toml
CONFIGS ?= $(CI_CONFIGS)
SCHEDULER ?=
SCHEDULER_OPTION = $(if $(SCHEDULER),--scheduler $(SCHEDULER))

.PHONY: all venv run full fit tables tables-full liberty report test unit signoff signoff-full mapping mapping-full paths paths-full solver solver-full charge-fault pending samples clean

# the main job: the full scope, the subthreshold fit, the full scope's tables, mapping, timed paths and solver gate, its
# reports and both full sign-off runs, each part timed.
# Every part after the characterisation runs even when an earlier one failed, and make fails at the end.
all: venv
	@mkdir -p build/full; rm -f build/full/parts.txt; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory full || exit 1; \
	echo "part full: $$(( $$(date +%s) - start )) s" | tee -a build/full/parts.txt; \
	failed=""; \
	for part in fit tables-full mapping-full paths-full solver-full report signoff-full; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$part || failed="$$failed $$part"; \
	    echo "part $$part: $$(( $$(date +%s) - start )) s" | tee -a build/full/parts.txt; \
	done; \
	$(MAKE) --no-print-directory pending; \
	if [ -n "$$failed" ]; then echo "make all: failed parts:$$failed"; exit 1; fi

venv: .venv/.installed

.venv/.installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e ".[test]"
	touch $@

# the ci sample of both kits, into build/liberty
run: venv
	$(PYTHON) -m fadeage run --scope ci --kits $(KITS) $(SCHEDULER_OPTION)

# every cell of both kits, into build/full/liberty
full: venv
	$(PYTHON) -m fadeage run --scope full --kits $(KITS) $(SCHEDULER_OPTION)

# the subthreshold fit into build/fit, with kits/KIT.supplies.toml held to it within 1 mV;
# `python -m fadeage.fit` without --check writes those files afresh
fit: venv
	$(PYTHON) -m fadeage.fit --check --kits $(KITS)

# node extremes at the near-threshold supply, the device tables of the ci sample and their held-out check
tables: venv
	$(PYTHON) -m fadeage tables --scope ci --kits $(KITS) $(SCHEDULER_OPTION)
	$(PYTHON) -m fadeage.device.heldout --scope ci

tables-full: venv
	$(PYTHON) -m fadeage tables --scope full --kits $(KITS) $(SCHEDULER_OPTION)
	$(PYTHON) -m fadeage.device.heldout --scope full

liberty: venv
	$(PYTHON) -m fadeage liberty --scope ci --kits $(KITS)

# reports/KIT.md and its figures from the full scope's last build
report: venv
	$(PYTHON) -m fadeage.report --build build/full --out reports

unit: venv
	$(PYTHON) -m pytest -q

# every configuration is run, and a failure is reported once all have run
signoff:
	@mkdir -p build; failed=""; \
	for config in $(CONFIGS); do \
	    out=build/signoff-$$(basename $$config .toml).out; \
	    echo "signoff run $$config"; \
	    signoff run $$config 2>&1 | tee $$out; code=$${PIPESTATUS[0]}; \
	    if [ $$code -ne 0 ] || ! tail -n 1 $$out | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'; then \
	        failed="$$failed $$config"; \
	    fi; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed for:$$failed"; exit 1; fi

signoff-full:
	@$(MAKE) --no-print-directory signoff CONFIGS="$(FULL_CONFIGS)"

mapping: venv
	$(PYTHON) -m fadeage.liberty.mapping build/liberty/*/*.lib --out build/mapping

mapping-full: venv
	$(PYTHON) -m fadeage.liberty.mapping build/full/liberty/*/*.lib --out build/full/mapping

# the timed-path gate: OpenSTA against ngspice on the path designs, and the SDF read back
paths: venv
	$(PYTHON) -m fadeage.paths --scope ci

paths-full: venv
	$(PYTHON) -m fadeage.paths --scope full

# the solver gate: our solver against ngspice on the unseen points, with the tables of the scope's build
solver: venv
	$(PYTHON) -m fadeage.solver --scope ci

solver-full: venv
	$(PYTHON) -m fadeage.solver --scope full

# the own test of the planted charge-table fault, on the kit of one configuration
KIT ?= ihp-sg13g2
charge-fault:
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q -p no:cacheprovider "tests/test_charge_fault.py::test_inv_4_delay_at_the_slowest_slew_and_largest_load[$(KIT)]"

pending: venv
	$(PYTHON) -m fadeage.pending signoff/pending

# the test command: the ci sample, the subthreshold fit, its device tables, unit tests, mapping, timed
# paths, both ci sign-off runs and the solver gate, each part timed
test: venv
	@mkdir -p build; set -e; \
	for part in run fit tables unit mapping paths signoff solver; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$part || { $(MAKE) --no-print-directory pending; exit 1; }; \
	    echo "part $$part: $$(( $$(date +%s) - start )) s" | tee -a build/parts.txt; \
	done; \
	$(MAKE) --no-print-directory pending

# refresh the committed Liberty samples from the last ci build
samples:
	cp build/liberty/sky130/*.lib build/liberty/ihp-sg13g2/*.lib liberty/

clean:
	rm -rf build
