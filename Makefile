# Ucal release and tests. `make` characterises and merges; `make test` adds pytest and signoff.
PYTHON ?= python3
VENV := .venv
UCAL := $(VENV)/bin/ucal
WORKERS ?= 2
CORNER := tt
VIEW := fresh

KIT_NLDM = $(FLOW_HOME)/platforms/asap7/lib/NLDM
KIT_LIBS = $(wildcard $(foreach vt,RVT LVT SLVT,$(foreach family,AO OA SIMPLE INVBUF,$(KIT_NLDM)/asap7sc7p5t_$(family)_$(vt)_TT_*.lib.gz) $(KIT_NLDM)/asap7sc7p5t_SEQ_$(vt)_TT_*.lib))

.PHONY: all install release merge test pytest signoff kit-round-trip report samples sweep clean

all: release

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

release: install
	$(UCAL) char --view $(VIEW) --corner $(CORNER) --workers $(WORKERS)
	$(UCAL) check --corner $(CORNER) build/lib/$(VIEW)/*.$(CORNER).lib
	$(MAKE) merge

merge: install
	$(UCAL) lib merge --name ucal_$(VIEW)_$(CORNER) -o build/lib/ucal_$(VIEW)_$(CORNER).lib build/lib/$(VIEW)/*.$(CORNER).lib

test: release pytest signoff kit-round-trip

pytest: install
	$(VENV)/bin/python -m pytest -q

signoff: release
	signoff run signoff/fresh.toml

# The kit's TT libraries of the three flavours must read back unchanged after writing.
kit-round-trip: install
	test $(words $(KIT_LIBS)) -eq 15
	printf '%s\n' $(KIT_LIBS) | xargs -P $(WORKERS) -n 1 $(UCAL) lib fmt --check

report: install
	$(UCAL) report $(VIEW) $(CORNER) -o reports/$(VIEW)_$(CORNER).md

# Truth table and leakage of every cell in the kit's three netlists, and its report.
sweep: install
	$(UCAL) sweep --corner $(CORNER) --workers $(WORKERS)
	$(UCAL) report sweep $(CORNER) -o reports/kit_sweep.md

SAMPLES := INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R

samples: release
	cp $(foreach cell,$(SAMPLES),build/lib/$(VIEW)/$(cell).$(CORNER).lib) reports/samples/

clean:
	rm -rf build
