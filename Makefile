# Elvane flow: cells, extraction, views and sign-off, each in its own folder under build/

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/elvane.toml

# cell: LEF class
BLOCKS := elvane_secprot
CELLS := $(BLOCKS)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

export OMP_NUM_THREADS := 1

.PHONY: all cells extract views lef commit-views test pytest signoff clean

all: cells views

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

cells: $(GDS)

build/gds/%.gds: cells/%/%.cdl elvane/*.py elvane/cells/*.py $(VENV)/.done
	$(PY) -m elvane.build build/gds $*

extract: cells
	signoff extract $(CONFIG)

views: lef

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds elvane/lef.tcl
	mkdir -p build/lef/$*
	cd build/lef/$* && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../../elvane/lef.tcl ../../gds/$*.gds $* $(if $(filter $*,$(BLOCKS)),BLOCK,CORE) . > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	test -s build/lef/$*/$*.lef
	cp build/lef/$*/$*.lef $@

# copies the rebuilt views over the committed ones, after a deliberate change
commit-views: views
	cp $(LEF) views/lef/

pytest: $(VENV)/.done
	$(PY) -m pytest -q

signoff: cells views
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
