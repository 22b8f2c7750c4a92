# Build and test the ti library. `make` runs the main job, `make test` the tests.

# the Python of .venv, and the number of lclayout and ngspice processes at once (empty: one a core)
PYTHON ?= python3.11
JOBS ?=
VENV := .venv
BIN := $(VENV)/bin
STAGE := tools/stage

export PYTHONHASHSEED := 0

# the kit's counterparts of the ti cells, one folder each with its datasheet, for reports/kit_compare.md
KIT_CELLS := $(patsubst kit/%/,%,$(wildcard kit/*/))

# a whole number up to the bound that tilesieve --jobs takes, refused before any stage
JOBS_LIMIT := 256
ifneq ($(strip $(JOBS)),)
ifneq ($(words $(JOBS)) $(filter $(JOBS),$(shell seq $(JOBS_LIMIT))),1 $(strip $(JOBS)))
$(error JOBS must be a whole number from 1 to $(JOBS_LIMIT), not "$(JOBS)")
endif
endif
JOBS_OPTION := $(if $(strip $(JOBS)),--jobs $(strip $(JOBS)))

.PHONY: all test environment block-environment venv venv-install layout extract char views block block-stages compare compare-stages check check-kit pytest signoff pending clean

all: environment venv
	$(STAGE) layout $(BIN)/tilesieve layout $(JOBS_OPTION)
	$(STAGE) extraction signoff extract signoff/ti.toml
	$(STAGE) characterisation $(BIN)/tilesieve char $(JOBS_OPTION)
	$(STAGE) check $(BIN)/tilesieve check

# Every long command is started by make itself, never by a shell that would die on SIGTERM without passing it
# on. -k prints the pending list after a failed sign-off too.
test: environment block-environment venv
	$(STAGE) pytest $(BIN)/pytest -q $(if $(strip $(JOBS)),-n $(strip $(JOBS)))
	$(STAGE) layout $(BIN)/tilesieve layout $(JOBS_OPTION)
	$(STAGE) extraction signoff extract signoff/ti.toml
	$(STAGE) characterisation $(BIN)/tilesieve char $(JOBS_OPTION)
	$(STAGE) block $(MAKE) --no-print-directory block-stages
	$(STAGE) decks $(BIN)/tilesieve check
	$(STAGE) signoff $(MAKE) --no-print-directory -k signoff pending

# the kit, before the minute that setting up .venv takes
environment:
	@test -n "$$PDK_ROOT" || { echo "make: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "make: PDK_ROOT ($$PDK_ROOT) does not hold ihp-sg13g2"; exit 1; }

# the block's flow, the Python that it and the kit's decks run, and its tools, before the first stage
block-environment:
	@test -n "$$FLOW_HOME" || { echo "make: FLOW_HOME is not set; it must name the flow folder of OpenROAD-flow-scripts"; exit 1; }
	@test -f "$$FLOW_HOME/Makefile" || { echo "make: FLOW_HOME ($$FLOW_HOME) holds no Makefile of the flow"; exit 1; }
	@test -d "$$FLOW_HOME/platforms/ihp-sg13g2" || { echo "make: FLOW_HOME ($$FLOW_HOME) has no platforms/ihp-sg13g2"; exit 1; }
	@test -n "$$PYTHON_EXE" || { echo "make: PYTHON_EXE is not set; it must name the Python with the klayout module that runs the kit's DRC and LVS decks and the flow's scripts"; exit 1; }
	@test "$$("$$PYTHON_EXE" -c 'print("python")' 2>/dev/null)" = python || { echo "make: PYTHON_EXE ($$PYTHON_EXE) does not run as a Python"; exit 1; }
	@"$$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null || { echo "make: PYTHON_EXE ($$PYTHON_EXE) cannot import klayout, which the kit's DRC and LVS decks need"; exit 1; }
	@"$$PYTHON_EXE" -c 'import yaml' 2>/dev/null || { echo "make: PYTHON_EXE ($$PYTHON_EXE) cannot import yaml, with which the flow reads its defaults"; exit 1; }
	@for tool in openroad yosys klayout iverilog vvp; do command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH; the block needs it"; exit 1; }; done
	@env time true >/dev/null 2>&1 || { echo "make: time is not on PATH; the block's flow times every step with it"; exit 1; }

venv: $(VENV)/.installed
	@$(BIN)/python -c '' 2>/dev/null || { echo "make: $(VENV) is broken (its Python does not start); remove $(VENV) and run make again"; exit 1; }

# lclayout 0.0.18 and klayout 0.28.17.post1 install on Python 3.11 only
$(VENV)/.installed: pyproject.toml
	@command -v $(PYTHON) >/dev/null 2>&1 || { echo "make: $(PYTHON) is not on PATH; the project needs Python 3.11 (python3.11 on PATH, or PYTHON=/path/to/python3.11)"; exit 1; }
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' || { echo "make: $(PYTHON) is not Python 3.11, which the project needs"; exit 1; }
	rm -rf $(VENV)
	$(STAGE) set-up $(MAKE) --no-print-directory venv-install
	touch $@

venv-install:
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e ".[test]"

layout: environment venv
	$(BIN)/tilesieve layout $(JOBS_OPTION)

extract: layout
	signoff extract signoff/ti.toml

char: extract
	$(BIN)/tilesieve char $(JOBS_OPTION)

views: char
	$(BIN)/tilesieve views

# the test block: every row cell placed and routed by ORFS on the platform of the row template, after the
# layout and the Liberty it reads (doc/block.rst)
BLOCK_RESULTS := build/block/flow/results/ihp-sg13g2/ti_block/base
FLOW_CORES := $(or $(strip $(JOBS)),$(shell nproc))

block: environment block-environment venv
	$(STAGE) layout $(BIN)/tilesieve layout $(JOBS_OPTION)
	$(STAGE) extraction signoff extract signoff/ti.toml
	$(STAGE) characterisation $(BIN)/tilesieve char $(JOBS_OPTION)
	$(STAGE) block $(MAKE) --no-print-directory block-stages

# The block of an earlier run is removed only once the inputs are found good, and the new one is copied only
# once it passes. tilesieve.block.flow runs ORFS's make in a session of its own and stops all of it on SIGTERM
# or SIGINT.
block-stages: block-environment
	$(BIN)/python -m tilesieve.block.platform
	mkdir -p build/block
	$(BIN)/python block/gen_netlist.py
	rm -rf build/block/flow build/block/6_final.odb build/block/6_final.gds build/block/6_final.v
	$(BIN)/python -m tilesieve.block.flow --cores $(FLOW_CORES) $(CURDIR)/block/config.mk build/block/flow
	$(BIN)/python -m tilesieve.block.used $(BLOCK_RESULTS)/6_final.odb
	$(BIN)/python -m tilesieve.block.simulate --routed $(BLOCK_RESULTS)/6_final.v
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.v build/block/

# the ti cells and their kit counterparts through the same extraction and characterisation, then the report
compare: environment venv
	$(STAGE) compare $(MAKE) --no-print-directory compare-stages

compare-stages:
	$(STAGE) layout $(BIN)/tilesieve layout $(JOBS_OPTION)
	$(STAGE) extraction signoff extract signoff/ti.toml
	$(STAGE) characterisation $(BIN)/tilesieve char $(JOBS_OPTION)
	$(STAGE) kit-extraction signoff extract signoff/ti.toml $(KIT_CELLS) --to build/kit/extracted
	$(STAGE) kit-characterisation $(BIN)/tilesieve char --kit $(JOBS_OPTION)
	$(STAGE) report $(BIN)/python -m tilesieve.char.compare --made-by "make compare"

check: environment venv
	$(BIN)/tilesieve check

# the template deck on the kit's own library, which must give no marker but the misses listed in signoff/pending
check-kit: environment venv
	$(BIN)/tilesieve check --template template/sg13g2_stdcell.toml \
		--gds $$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds \
		--cells $$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/doc/sg13g2_stdcell.celllist --out build/tilesieve/kit

pytest: venv
	$(BIN)/pytest -q $(if $(strip $(JOBS)),-n $(strip $(JOBS)))

signoff:
	signoff run signoff/ti.toml

pending:
	@echo "signoff/pending (every figure not yet met, and every part of the plan not yet built):"
	@cat signoff/pending

clean:
	rm -rf build
