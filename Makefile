# ------------------------------------------------------------------------------
# Makefile  set-up, library build, tests and benchmark
# ------------------------------------------------------------------------------

PYTHON ?= python3
CORNER ?= tt
VENV   := .venv
BIN    := $(VENV)/bin

.PHONY: lib test bench

$(BIN)/udspine: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e .
	touch $@

lib: $(BIN)/udspine
	$(BIN)/udspine lib --corner $(CORNER)

test: lib
	$(BIN)/python -m pytest -q tests
	$(BIN)/udspine check offgrid --corner $(CORNER)
	signoff run signoff/udspine.toml

bench: $(BIN)/udspine
	$(BIN)/udspine bench --corner $(CORNER)
