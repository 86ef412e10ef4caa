# ubmanch: `make` sets up and builds everything; `make test` runs every check.
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PY312 ?= /root/.pyenv/versions/3.12.1/bin/python
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)

.PHONY: all setup cells views check test block report figures release clean

all: setup cells views report

$(VENV)/.done: requirements.txt
	test -x $(PY312) || { echo "setup: Python 3.12 not found at $(PY312)"; exit 1; }
	test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "setup: kit not found at $(PDK_ROOT)/ihp-sg13g2"; exit 1; }
	test -x /opt/eda/bin/python || { echo "setup: /opt/eda/bin/python (kit DRC/LVS runner python) missing"; exit 1; }
	$(PY312) -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

setup: $(VENV)/.done

cells: setup
	$(PY) -m ubmanch.build

views: cells
	$(PY) -m ubmanch.lef
	$(PY) -m ubmanch.liberty
	$(PY) -m ubmanch.charcost build/char/liberty_stats.json
	$(PY) -m ubmanch.verilog
	$(PY) -m ubmanch.datasheet

check: test

# pytest's verdict is make's; the figures list follows it, then the plain closing line
test: setup cells
	mkdir -p build
	export UBM_BLOCK_RUN=$$(date +%s%N); \
	$(PY) -m ubmanch.block --for-tests; \
	$(PY) -m pytest -n $(JOBS) -p no:cacheprovider -q tests 2>&1 | tee build/pytest.out; rc=$${PIPESTATUS[0]}; \
	echo; $(PY) -m ubmanch.figures; echo; \
	$(PY) -m ubmanch.figures --closing build/pytest.out; \
	exit $$rc

block: setup cells
	$(PY) -m ubmanch.block

report: views
	$(PY) -m ubmanch.compare --step-check
	$(PY) -m ubmanch.carrylen
	$(PY) -m ubmanch.dynreport
	$(PY) -m ubmanch.char.setupcheck

figures: setup
	$(PY) -m ubmanch.figures --write

# no release while FIGURES.md holds a row
release: test
	$(PY) -m ubmanch.figures --release
	git tag -a "v$$(date +%Y.%m.%d)" -m "ubmanch release: every figure met"

clean:
	rm -rf build
