# ------------------------------------------------------------------------------
# Makefile  set-up, library build, checks and benchmark
# ------------------------------------------------------------------------------

PYTHON ?= python3
CORNER ?= tt
VENV   := .venv
BIN    := $(VENV)/bin

# run from the working tree, so that a patched copy of the project runs its own sources
UDSPINE := $(BIN)/python -m udspine.cli

.PHONY: lib lib-full signoff-full test bench calibration extraction crosstalk playback macro study study-settings lecture

$(BIN)/udspine: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e .
	touch $@

lib: $(BIN)/udspine
	$(UDSPINE) lib --corner $(CORNER)

# every cell and arc, off the grid, against the kit and signed off; run on a clean tree and commit
# lib/udspine_full_tt.lib with the reports it writes
FULL := lib/udspine_full_$(CORNER).lib

lib-full: $(BIN)/udspine
	$(UDSPINE) lib --corner $(CORNER) --full $(if $(JOBS),--jobs $(JOBS))
	cp build/lib/$(CORNER)/full/report.md reports/cells_full_$(CORNER).md
	$(UDSPINE) check offgrid --corner $(CORNER) --full
	cp build/$(CORNER)/offgrid_full.md reports/offgrid_full_$(CORNER).md
	$(UDSPINE) histograms --corner $(CORNER) --library $(FULL) --to reports
	$(MAKE) --no-print-directory signoff-full

# the sign-off of the committed full library, written with the library's SHA-256 to the report that
# udspine check full ties the library to
signoff-full: $(BIN)/udspine
	mkdir -p build
	signoff run signoff/udspine_full.toml > build/signoff_full_$(CORNER).txt 2>&1; \
	  $(UDSPINE) verdict --corner $(CORNER) --output build/signoff_full_$(CORNER).txt \
	    --command "signoff run signoff/udspine_full.toml" --to reports/signoff_full_$(CORNER).md

# each step's wall time goes to build/steps.txt, printed as a table at the end
STEP := sh .ci/step

test:
	rm -f build/steps.txt
	$(STEP) install $(MAKE) --no-print-directory $(BIN)/udspine
	$(STEP) lib $(UDSPINE) lib --corner $(CORNER)
	$(STEP) pytest $(BIN)/python -m pytest -q tests
	$(STEP) offgrid $(UDSPINE) check offgrid --corner $(CORNER)
	$(STEP) calibration $(UDSPINE) check calibration --corner $(CORNER)
	$(STEP) extraction $(UDSPINE) check extraction --corner $(CORNER)
	$(STEP) crosstalk $(UDSPINE) check crosstalk --corner $(CORNER)
	$(STEP) playback $(UDSPINE) check playback --corner $(CORNER)
	$(STEP) macro $(UDSPINE) check macro --corner $(CORNER)
	$(STEP) lecture $(UDSPINE) lecture
	$(STEP) full $(UDSPINE) check full --corner $(CORNER)
	$(STEP) signoff-full sh -c 'signoff run signoff/udspine_full.toml || \
	  { echo "the committed $(FULL) fails its sign-off; rebuild it with make lib-full"; exit 1; }'
	$(STEP) signoff signoff run signoff/udspine.toml
	@echo
	@echo "step times on $$(nproc) cores:"
	@echo "| step        | s      | result |"
	@echo "|---|---|---|"
	@cat build/steps.txt

calibration: $(BIN)/udspine
	$(UDSPINE) check calibration --corner $(CORNER)

extraction: $(BIN)/udspine
	$(UDSPINE) check extraction --corner $(CORNER)

# SPINES picks LAYER:TAPS spines, for example SPINES=met2:8; the CI set when empty
crosstalk: $(BIN)/udspine
	$(UDSPINE) check crosstalk --corner $(CORNER) $(addprefix --spine ,$(SPINES))

playback: $(BIN)/udspine
	$(UDSPINE) check playback --corner $(CORNER)

macro: $(BIN)/udspine
	$(UDSPINE) check macro --corner $(CORNER)

# JOBS caps the ngspice workers of the macro study, for example JOBS=6; one per core when empty
study: $(BIN)/udspine
	$(UDSPINE) study crosstalk --corner $(CORNER)
	$(UDSPINE) study macro --corner $(CORNER) $(if $(JOBS),--jobs $(JOBS))

# JOBS caps the ngspice workers, for example JOBS=5; one per core when empty
study-settings: $(BIN)/udspine
	$(UDSPINE) study settings --corner $(CORNER) $(if $(JOBS),--jobs $(JOBS))

lecture: $(BIN)/udspine
	$(UDSPINE) lecture

bench: $(BIN)/udspine
	$(UDSPINE) bench --corner $(CORNER)
