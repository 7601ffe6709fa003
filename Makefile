# Ucal release and tests. `make` characterises and merges; `make test` adds pytest and signoff.
PYTHON ?= python3
VENV := .venv
# Run as a module from the project's root, so that a copy of the project (signoff's faults) runs its own code.
UCAL := $(VENV)/bin/python -m ucal.cli
WORKERS ?= 2
CORNER := tt
VIEW := fresh
STRESS := eol
STRESS_FILE := stress/$(STRESS).toml
LABEL := $(CORNER)_$(STRESS)

KIT_NLDM = $(FLOW_HOME)/platforms/asap7/lib/NLDM
KIT_LIBS = $(wildcard $(foreach vt,RVT LVT SLVT,$(foreach family,AO OA SIMPLE INVBUF,$(KIT_NLDM)/asap7sc7p5t_$(family)_$(vt)_TT_*.lib.gz) $(KIT_NLDM)/asap7sc7p5t_SEQ_$(vt)_TT_*.lib))

.PHONY: all install release fresh stressed scaled scaled-libs derate merge merge-stressed netlists test pytest signoff kit-round-trip downstream report report-aged report-scaled samples sweep clean

all: release

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

release: fresh stressed scaled derate

fresh: install
	$(UCAL) char --view fresh --corner $(CORNER) --workers $(WORKERS)
	$(UCAL) check --corner $(CORNER) build/lib/fresh/*.$(CORNER).lib
	$(MAKE) merge

merge: install
	$(UCAL) merge --view $(VIEW) --corner $(CORNER)

# The aged and state views under the committed stress file, which must be what its derivation writes now. Their
# files are checked against fresh, and the ageing misses must stand on signoff/pending exactly as the check prints them.
stressed: fresh
	$(UCAL) stress derive --check --corner $(CORNER) --workers $(WORKERS) -o $(STRESS_FILE)
	$(UCAL) char --view aged --stress $(STRESS_FILE) --corner $(CORNER) --workers $(WORKERS)
	$(UCAL) char --view state --stress $(STRESS_FILE) --corner $(CORNER) --workers $(WORKERS)
	$(UCAL) check --corner $(CORNER) --fresh build/lib/fresh --pending signoff/pending build/lib/aged/*.$(LABEL).lib build/lib/state/*.$(LABEL).lib
	$(MAKE) merge-stressed

# The scaled view: ratios fitted on the training sub-grid and judged at every unseen point, then the fresh files
# scaled for the cells that pass. Its files are checked against the gate and, like the aged ones, against fresh.
scaled: stressed
	$(UCAL) fit --stress $(STRESS_FILE) --corner $(CORNER) --workers $(WORKERS)
	$(MAKE) scaled-libs
	$(UCAL) check --corner $(CORNER) --unseen build/ratios --stress $(STRESS_FILE) --fresh build/lib/fresh --pending signoff/pending build/lib/scaled/*.$(LABEL).lib
	$(MAKE) netlists

# No install step, so that a fault's copy of the project and its build scales again with the copy's own code.
scaled-libs:
	$(UCAL) scaled --stress $(STRESS_FILE) --corner $(CORNER)

derate: scaled
	$(UCAL) derate --stress $(STRESS_FILE) --corner $(CORNER)

# No install step, so that a fault's copy of the project and its build merges again with the copy's own code.
merge-stressed:
	$(UCAL) merge --view aged --stress $(STRESS_FILE) --corner $(CORNER)
	$(UCAL) merge --view state --stress $(STRESS_FILE) --corner $(CORNER)

# Every corner of signoff/aged.toml must have every cell's netlist before signoff runs.
netlists: install
	$(UCAL) netlists signoff/aged.toml

test: release pytest signoff kit-round-trip
	$(MAKE) report-scaled SCALED_REPORT=build/reports/scaled_$(CORNER).md
	$(MAKE) downstream DOWNSTREAM_REPORT=build/reports/downstream_$(CORNER).md

pytest: install
	$(VENV)/bin/python -m pytest -q

signoff: release
	signoff run -j $(WORKERS) signoff/fresh.toml
	signoff run -j $(WORKERS) signoff/aged.toml

# The kit's TT libraries of the three flavours must read back unchanged after writing.
kit-round-trip: install
	test $(words $(KIT_LIBS)) -eq 15
	printf '%s\n' $(KIT_LIBS) | xargs -P $(WORKERS) -n 1 $(UCAL) lib fmt --check

# The designs of tests/cases/downstream mapped by Yosys and ABC and timed by OpenSTA on every view of the release
# that `make` built. Their misses must stand on signoff/pending exactly as printed; `ucal downstream --renew` writes them there.
DESIGNS = $(wildcard tests/cases/downstream/*.toml)
DOWNSTREAM_REPORT ?= reports/downstream_$(CORNER).md

downstream: install
	$(UCAL) downstream --stress $(STRESS_FILE) --corner $(CORNER) $(DESIGNS)
	$(UCAL) report downstream $(CORNER) --stress $(STRESS_FILE) -o $(DOWNSTREAM_REPORT)

report: install
	$(UCAL) report $(VIEW) $(CORNER) -o reports/$(VIEW)_$(CORNER).md

# The aged and state views against fresh, with one delay simulated again by a deck written apart from the templates. It reads signoff's
# report of signoff/aged.toml, so it runs after `signoff run signoff/aged.toml` and fails when that report is older.
report-aged: install
	$(UCAL) report aged $(CORNER) --stress $(STRESS_FILE) -o reports/aged_$(CORNER).md

# Error histograms against the kit and at the unseen points, the derates and every miss. It reads signoff's
# reference.tt.csv, so it runs after `signoff run signoff/fresh.toml` and fails when that file is older than the library.
SCALED_REPORT ?= reports/scaled_$(CORNER).md

report-scaled: install
	$(UCAL) report scaled $(CORNER) --stress $(STRESS_FILE) -o $(SCALED_REPORT)

# Truth table and leakage of every cell in the kit's three netlists, and its report.
sweep: install
	$(UCAL) sweep --corner $(CORNER) --workers $(WORKERS)
	$(UCAL) report sweep $(CORNER) -o reports/kit_sweep.md

SAMPLES := INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R BUFx8_ASAP7_75t_SL

samples: release
	cp $(foreach cell,$(SAMPLES),build/lib/$(VIEW)/$(cell).$(CORNER).lib) reports/samples/

clean:
	rm -rf build
