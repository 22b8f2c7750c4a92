# Build and test the ti library. `make` runs the main job, `make test` the tests.

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAGE := tools/stage

export PYTHONHASHSEED := 0

.PHONY: all test venv layout extract char views compare check pytest signoff pending clean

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

compare: char
	$(BIN)/python -m tilesieve.char.compare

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
