# Ucal release and tests. `make` characterises and merges; `make test` adds pytest and signoff.
PYTHON ?= python3
VENV := .venv
UCAL := $(VENV)/bin/ucal
WORKERS ?= 2
CORNER := tt
VIEW := fresh

.PHONY: all install release merge test pytest signoff clean

all: release

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

release: install
	$(UCAL) char --view $(VIEW) --corner $(CORNER) --workers $(WORKERS)
	$(MAKE) merge

merge: install
	$(UCAL) lib merge --name ucal_$(VIEW)_$(CORNER) -o build/lib/ucal_$(VIEW)_$(CORNER).lib build/lib/$(VIEW)/*.$(CORNER).lib

test: release pytest signoff

pytest: install
	$(VENV)/bin/python -m pytest -q

signoff: release
	signoff run signoff/fresh.toml

clean:
	rm -rf build
