# GAPEL: set-up, the main job and the tests
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
# the package of this folder, also in a copy that the sign-off command makes for a planted fault
GAPEL := $(BIN)/python -m gapel.cli
SPEC := tests/cases/spec.toml
CI_CORNER := tt_025C_1v80
LIB := build/lib/$(CI_CORNER)/gapel_$(CI_CORNER).lib
# pytest-xdist workers: the cores this process may use, which taskset narrows. We pass the
# count because -n auto takes psutil's count of the machine's cores whenever psutil is installed.
TEST_WORKERS = $(shell $(PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))')
# Modules go to the workers whole, so a module's fixture is built once, and in the order they
# are collected. xdist would otherwise hand out the modules with the most tests first, and the
# flow modules, with few tests but most of the simulation, would start last.
TEST_DIST = --dist loadscope --no-loadscope-reorder

.PHONY: setup run test write validate qa reference histograms clean

$(BIN)/gapel: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e .
	touch $@

setup: $(BIN)/gapel

# main job: every built cell at every built corner
run: setup
	$(GAPEL) run $(SPEC) --corner $(CI_CORNER)

# the CI sample: the spec's smaller CI grids
test: setup
	@echo "== characterise the CI sample ($$(date -u +%T))"
	$(GAPEL) run $(SPEC) --corner $(CI_CORNER) --ci-grid
	@echo "== validate the written library ($$(date -u +%T))"
	$(MAKE) --no-print-directory validate
	@echo "== QA rules ($$(date -u +%T))"
	$(MAKE) --no-print-directory qa
	@echo "== power against the kit ($$(date -u +%T))"
	$(MAKE) --no-print-directory reference
	@echo "== tests ($$(date -u +%T))"
	$(BIN)/pytest -q -p no:cacheprovider -n $(TEST_WORKERS) $(TEST_DIST)
	@echo "== sign-off ($$(date -u +%T))"
	signoff run signoff/ci.toml
	@echo "== histograms ($$(date -u +%T))"
	$(MAKE) --no-print-directory histograms
	@echo "== end of tests ($$(date -u +%T))"

# steps of the CI sample on its last run, with no simulation
write:
	$(GAPEL) write $(SPEC) --corner $(CI_CORNER) --ci-grid

validate:
	$(GAPEL) validate $(SPEC) $(LIB) --corner $(CI_CORNER) --ci-grid

qa:
	$(GAPEL) qa $(SPEC) $(LIB) --corner $(CI_CORNER) --ci-grid

reference:
	$(GAPEL) reference $(SPEC) $(LIB) --corner $(CI_CORNER) --ci-grid

histograms:
	$(GAPEL) histograms $(SPEC) --corner $(CI_CORNER) --signoff build/signoff/ci

clean:
	rm -rf build
