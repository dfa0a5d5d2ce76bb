# GAPEL: set-up, the main job and the tests
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
SPEC := tests/cases/spec.toml
CI_CORNER := tt_025C_1v80
LIB := build/lib/$(CI_CORNER)/gapel_$(CI_CORNER).lib
NOTES := build/lib/$(CI_CORNER)/gapel_$(CI_CORNER).notes.csv

.PHONY: setup run test clean

$(BIN)/gapel: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e .
	touch $@

setup: $(BIN)/gapel

# main job: every built cell at every built corner
run: setup
	$(BIN)/gapel run $(SPEC) --corner $(CI_CORNER)

# the CI sample: the spec's smaller CI grids
test: setup
	@echo "== characterise the CI sample ($$(date -u +%T))"
	$(BIN)/gapel run $(SPEC) --corner $(CI_CORNER) --ci-grid
	@echo "== validate the written library ($$(date -u +%T))"
	$(BIN)/gapel validate $(SPEC) $(LIB) --corner $(CI_CORNER) --ci-grid
	@echo "== negative entries and their reasons ($$(date -u +%T))"
	$(BIN)/gapel negative-energy $(LIB) $(NOTES)
	@echo "== tests ($$(date -u +%T))"
	$(BIN)/pytest -q -p no:cacheprovider
	@echo "== sign-off ($$(date -u +%T))"
	signoff run signoff/ci.toml
	@echo "== end of tests ($$(date -u +%T))"

clean:
	rm -rf build
