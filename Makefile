# fadeage: characterisation, Liberty and sign-off

PYTHON ?= .venv/bin/python
KITS ?= sky130 ihp-sg13g2
CONFIGS = signoff/fadeage-sky130.toml signoff/fadeage-ihp-sg13g2.toml

.PHONY: all venv run liberty report test unit signoff pending samples clean

all: run report signoff

venv: .venv/.installed

.venv/.installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e ".[test]"
	touch $@

# characterise the default cells of both kits and write Liberty
run: venv
	$(PYTHON) -m fadeage run --kits $(KITS)

liberty: venv
	$(PYTHON) -m fadeage liberty --kits $(KITS)

# reports/KIT.md and its figures from the last build
report: venv
	$(PYTHON) -m fadeage.report --build build --out reports

unit: venv
	$(PYTHON) -m pytest -q

signoff:
	@mkdir -p build; for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config | tee build/signoff-$$(basename $$config .toml).out || exit 1; \
	    tail -n 1 build/signoff-$$(basename $$config .toml).out | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || exit 1; \
	done

pending: venv
	$(PYTHON) -m fadeage.pending signoff/pending

# the test command: build, unit tests, both sign-off runs, and the pending list, each part timed
test: venv
	@mkdir -p build; set -e; \
	for part in run unit signoff; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$part || { $(MAKE) --no-print-directory pending; exit 1; }; \
	    echo "part $$part: $$(( $$(date +%s) - start )) s" | tee -a build/parts.txt; \
	done; \
	$(MAKE) --no-print-directory pending

# refresh the committed Liberty samples from the last build
samples:
	cp build/liberty/sky130/*.lib build/liberty/ihp-sg13g2/*.lib liberty/

clean:
	rm -rf build
