# Build and test the ti library. `make` runs the main job, `make test` the tests.

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAGE := tools/stage

export PYTHONHASHSEED := 0

.PHONY: all test venv layout views check pytest signoff pending clean

all: venv
	$(STAGE) layout $(BIN)/tilesieve layout
	$(STAGE) check $(BIN)/tilesieve check

test: venv
	$(STAGE) pytest $(BIN)/pytest -q
	$(STAGE) layout $(BIN)/tilesieve layout
	$(STAGE) signoff $(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(STAGE) set-up sh -c '$(PYTHON) -m venv $(VENV) && $(BIN)/pip install --quiet --disable-pip-version-check -e ".[test]"'
	touch $@

layout: venv
	$(BIN)/tilesieve layout

views: layout
	$(BIN)/tilesieve views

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
