PYTHON ?= python3.11
VENV := build/venv
BIN := $(VENV)/bin
CELLS := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/layout.py))))

.PHONY: setup lib check test signoff clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

lib: setup
	$(BIN)/besize draw $(CELLS)
	$(BIN)/besize lef $(CELLS)

test: setup
	$(BIN)/python -m pytest -q

signoff:
	signoff run signoff/cbspal.toml; status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build/gds build/lef build/run build/extracted build/signoff
