# Build and test the ti library. `make` runs the main job, `make test` the tests.

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAGE := tools/stage

export PYTHONHASHSEED := 0

# the kit's counterparts of the ti cells, one folder each with its datasheet, for reports/kit_compare.md
KIT_CELLS := $(patsubst kit/%/,%,$(wildcard kit/*/))

.PHONY: all test venv layout extract char views compare compare-stages check pytest signoff pending clean

all: venv
	$(STAGE) layout $(BIN)/tilesieve layout
	$(STAGE) extraction signoff extract signoff/ti.toml
	$(STAGE) characterisation $(BIN)/tilesieve char
	$(STAGE) check $(BIN)/tilesieve check

test: venv
	$(STAGE) pytest $(BIN)/pytest -q
	$(STAGE) layout $(BIN)/tilesieve layout
	$(STAGE) extraction signoff extract signoff/ti.toml
	$(STAGE) characterisation $(BIN)/tilesieve char
	$(STAGE) signoff $(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(STAGE) set-up sh -c '$(PYTHON) -m venv $(VENV) && $(BIN)/pip install --quiet --disable-pip-version-check -e ".[test]"'
	touch $@

layout: venv
	$(BIN)/tilesieve layout

extract: layout
	signoff extract signoff/ti.toml

char: extract
	$(BIN)/tilesieve char

views: char
	$(BIN)/tilesieve views

# the ti cells and their kit counterparts through the same extraction and characterisation, then the report
compare: venv
	$(STAGE) compare $(MAKE) --no-print-directory compare-stages

compare-stages:
	$(STAGE) layout $(BIN)/tilesieve layout
	$(STAGE) extraction signoff extract signoff/ti.toml
	$(STAGE) characterisation $(BIN)/tilesieve char
	$(STAGE) kit-extraction signoff extract signoff/ti.toml $(KIT_CELLS) --to build/kit/extracted
	$(STAGE) kit-characterisation $(BIN)/tilesieve char --kit
	$(STAGE) report $(BIN)/python -m tilesieve.char.compare --made-by "make compare"

check: venv
	$(BIN)/tilesieve check

pytest: venv
	$(BIN)/pytest -q

signoff:
	signoff run signoff/ti.toml

pending:
	@echo "signoff/pending (every figure not yet met, and every part of the plan not yet built):"
	@cat signoff/pending

clean:
	rm -rf build
