# Elvane flow: cells, extraction, views and sign-off, each in its own folder under build/

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/elvane.toml

# blocks get LEF CLASS BLOCK, every other cell CLASS CORE
BLOCKS := elvane_secprot
CELLS := $(BLOCKS) elvane_cmlbuf_2 elvane_bias
# cells with a measured table and a datasheet
MEASURED := elvane_secprot elvane_cmlbuf_2 elvane_bias

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
TABLES := $(MEASURED:%=build/tables/%.csv)
DATASHEETS := $(MEASURED:%=build/datasheets/%.rst)
PICTURES := $(MEASURED:%=build/pictures/%.png)
SOURCES := $(wildcard elvane/*.py elvane/cells/*.py)

export OMP_NUM_THREADS := 1

.PHONY: all cells extract views lef tables datasheets pictures commit-views test pytest signoff clean
.SECONDEXPANSION:

all: cells views

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# layouts
cells: $(GDS)

build/gds/%.gds: cells/$$*/$$*.cdl $(SOURCES) $(VENV)/.done
	$(PY) -m elvane.build build/gds $*

# extracted netlists, written by signoff
extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl $(CONFIG)
	signoff extract $(CONFIG) $*
	test -s $@

# views
views: lef tables datasheets pictures

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds elvane/lef.tcl
	mkdir -p build/lef/$*
	cd build/lef/$* && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../../elvane/lef.tcl ../../gds/$*.gds $* $(if $(filter $*,$(BLOCKS)),BLOCK,CORE) . > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	test -s build/lef/$*/$*.lef
	cp build/lef/$*/$*.lef $@

tables: $(TABLES)

build/tables/%.csv: build/extracted/%.spice benches/*.sp elvane/characterise.py elvane/spice.py $(VENV)/.done
	$(PY) -m elvane.characterise build/extracted build/tables $*

# benches that hold the other CML cell as well
build/tables/elvane_cmlbuf_2.csv: build/extracted/elvane_bias.spice
build/tables/elvane_bias.csv: build/extracted/elvane_cmlbuf_2.spice

datasheets: $(DATASHEETS)

# datasheets are written from the committed table and LEF, which signoff holds equal to the rebuilt ones
build/datasheets/%.rst: views/tables/%.csv views/lef/%.lef cells/$$*/$$*.cdl elvane/datasheet.py signoff/elvane.limits.toml $(VENV)/.done
	$(PY) -m elvane.datasheet build/datasheets $*

pictures: $(PICTURES)

build/pictures/%.png: build/gds/%.gds elvane/picture.py $(VENV)/.done
	mkdir -p build/pictures
	$(PY) -m elvane.picture $< $@

# copies the rebuilt views over the committed ones, after a deliberate change
commit-views: lef tables
	cp $(LEF) views/lef/
	cp $(TABLES) views/tables/
	$(MAKE) datasheets
	mkdir -p doc/datasheets
	cp $(DATASHEETS) doc/datasheets/

# tests
pytest: $(VENV)/.done
	$(PY) -m pytest -q

signoff: cells views
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
