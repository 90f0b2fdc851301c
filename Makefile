# busk build

PYTHON ?= python3.11
SIGNOFF ?= signoff

VENV := .venv
VENV_STAMP := $(VENV)/installed
BUILD_STAMP := build/built
LIBERTY_STAMP := build/lib/characterised
BLOCK_STAMP := build/block/routed
BLOCK_SOURCES := $(wildcard block/*)
SOURCES := $(wildcard busk/*.py) $(wildcard spec/*.toml) $(wildcard lib/*.lib)

.DELETE_ON_ERROR:
.PHONY: all venv block check views lvs liberty bench-generate bench-characterise kit-reference clean

all: $(LIBERTY_STAMP)

venv: $(VENV_STAMP)

# Create the venv from scratch whenever the pins change, so no package of an
# older pin set stays behind
$(VENV_STAMP): requirements.txt pyproject.toml
	@echo "venv: create $(VENV) with $(PYTHON)"
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/pip install --disable-pip-version-check --no-deps -e .
	@touch $@
	@echo "venv: ready"

# Build every cell of spec/library.toml
$(BUILD_STAMP): $(VENV_STAMP) $(SOURCES)
	$(VENV)/bin/python -m busk --out build
	@touch $@

# Characterise every cell into build/lib
$(LIBERTY_STAMP): $(BUILD_STAMP)
	$(VENV)/bin/python -m busk.characterise --build build --out build/lib
	@touch $@

# Characterise only CELLS, for example make liberty CELLS=busk_sdff_1, from
# the GDS and LEF already in build/. The libraries then hold those cells
# alone, so the stamp goes and the next make characterises every cell.
# CORNERS and TABLES narrow the run further, and then no Liberty is written.
liberty:
	@rm -f $(LIBERTY_STAMP)
	$(VENV)/bin/python -m busk.characterise --build build --out build/lib $(if $(CELLS),--cells $(CELLS)) $(if $(CORNERS),--corners $(CORNERS)) $(if $(TABLES),--tables $(TABLES))

# Place and route busk_block with OpenROAD-flow-scripts, from the slices
# of the build and the committed typical Liberty
block: $(BLOCK_STAMP)

$(BLOCK_STAMP): $(BUILD_STAMP) $(BLOCK_SOURCES) lib/busk__tt_025C_1v80.lib
	$(VENV)/bin/python -m busk.block
	@touch $@

# Run the tests, the per-slice LVS, then sign-off with every item and its
# figure printed, and fail if any failed
check: $(LIBERTY_STAMP) $(BLOCK_STAMP)
	@status=0; \
	start=$$(date +%s); echo "check: pytest"; \
	$(VENV)/bin/pytest -q || status=1; \
	echo "check: pytest took $$(($$(date +%s) - start)) s"; \
	start=$$(date +%s); echo "check: per-slice lvs"; \
	$(VENV)/bin/python -m busk.lvs --build build --out build/lvs || status=1; \
	echo "check: per-slice lvs took $$(($$(date +%s) - start)) s"; \
	start=$$(date +%s); echo "check: $(SIGNOFF) run signoff/busk.toml -v"; \
	$(SIGNOFF) run signoff/busk.toml -v || status=1; \
	echo "check: sign-off took $$(($$(date +%s) - start)) s"; \
	if [ $$status -ne 0 ]; then echo "check: failed"; fi; \
	exit $$status

# Run LVS on every slice of the build
lvs: $(BUILD_STAMP)
	$(VENV)/bin/python -m busk.lvs --build build --out build/lvs

# Copy the committed views into the repository. The Verilog models take
# their specify values from the typical Liberty, so they are written again
# once the new Liberty is in lib/.
views: $(BUILD_STAMP)
	$(VENV)/bin/python -m busk.characterise --build build --out build/lib --views lib
	$(VENV)/bin/python -m busk --out build --views
	@touch $(BUILD_STAMP) $(LIBERTY_STAMP)

# Time three builds of the whole library. It is a benchmark, so it fails
# only when a build fails, never on time.
bench-generate: $(VENV_STAMP)
	$(VENV)/bin/python -m busk.bench_generate

# Characterise every cell into build/bench-characterise and print the cost
# of each cell, corner and table: transients, CPU seconds and transients a
# constraint point. It is a benchmark, so it fails only when characterisation
# fails, never on time.
bench-characterise: $(BUILD_STAMP)
	@mkdir -p build/bench-characterise
	@status=0; \
	$(VENV)/bin/python -m busk.characterise --build build --out build/bench-characterise > build/bench-characterise/run.txt 2>&1 || status=$$?; \
	grep -E '^(cost|characterise):|busk:' build/bench-characterise/run.txt; \
	exit $$status

# Measure busk_sdff_1, alone and in its column, beside the kit's sdfxtp_1 and
# write doc/kit_reference.rst and doc/clock_report.rst. WORKERS sets the
# count of ngspice sessions at once.
kit-reference: $(BUILD_STAMP)
	$(VENV)/bin/python -m busk.kit_reference --build build $(if $(WORKERS),--workers $(WORKERS))

clean:
	rm -rf build $(VENV) busk.egg-info
