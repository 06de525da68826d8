# Elvane flow: cells, extraction, views and sign-off, each in its own folder under build/

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/elvane.toml

# blocks get LEF CLASS BLOCK, every other cell CLASS CORE
BLOCKS := elvane_secprot
CELLS := $(BLOCKS) elvane_cmlbuf_2 elvane_cmllat_2 elvane_bias
# cells with a measured table and a datasheet
MEASURED := elvane_secprot elvane_cmlbuf_2 elvane_cmllat_2 elvane_bias

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
TABLES := $(MEASURED:%=build/tables/%.csv)
DATASHEETS := $(MEASURED:%=build/datasheets/%.rst)
PICTURES := $(MEASURED:%=build/pictures/%.png)
# the CML library at the two CI corners, and the specify blocks of its timed cells
LIB_CORNERS := typ_1p20V_27C slow_1p08V_125C
LIBS := $(LIB_CORNERS:%=build/lib/elvane_cml_%.lib)
TIMED := elvane_cmlbuf_2 elvane_cmllat_2
SPECIFY := $(TIMED:%=build/specify/%_specify.vh)
# what the cell recipes import; the views' and the tiler's modules do not touch the layouts
SOURCES := $(wildcard elvane/cells/*.py) $(addprefix elvane/,__init__.py build.py cdl.py kit.py layout.py row.py slice.py)

export OMP_NUM_THREADS := 1

# Independent steps run side by side, a make job for each core this process may use. Each ngspice
# run first takes one of the build's core slots in build/.cores (elvane/cores.py), so the tables,
# Liberty and the tests together never run more of them than there are cores.
CORES := $(shell $(PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))')
MAKEFLAGS += -j$(CORES)

.PHONY: all cells extract views lef tables liberty specify datasheets pictures commit-views test pytest signoff clean
.SECONDEXPANSION:

all: cells views block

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
views: lef tables liberty specify datasheets pictures

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds elvane/lef.tcl
	mkdir -p build/lef/$*
	cd build/lef/$* && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../../elvane/lef.tcl ../../gds/$*.gds $* $(if $(filter $*,$(BLOCKS)),BLOCK,CORE) . > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	test -s build/lef/$*/$*.lef
	cp build/lef/$*/$*.lef $@

# the latch beside the kit's sg13g2_dlhq_1, measured on the kit's own netlist
KIT_TABLES := build/tables/elvane_cmllat_2_kit.csv

tables: $(TABLES) $(KIT_TABLES)

build/tables/%.csv: build/extracted/%.spice benches/*.sp elvane/characterise.py elvane/spice.py $(VENV)/.done
	$(PY) -m elvane.characterise build/extracted build/tables $*

# benches that hold the other CML cell as well
build/tables/elvane_cmlbuf_2.csv: build/extracted/elvane_bias.spice
build/tables/elvane_bias.csv: build/extracted/elvane_cmlbuf_2.spice
build/tables/elvane_cmllat_2.csv: build/extracted/elvane_bias.spice build/extracted/elvane_cmlbuf_2.spice

# the latch's divider is searched in Python, in one ngspice process of libchar.Session
build/tables/elvane_cmllat_2.csv: elvane/divider.py elvane/libchar.py

build/tables/elvane_cmllat_2_kit.csv: build/tables/elvane_cmllat_2.csv benches/kit_dlhq_1.sp elvane/characterise.py elvane/spice.py $(VENV)/.done
	$(PY) -m elvane.characterise build/extracted build/tables elvane_cmllat_2 --kit

liberty: $(LIBS)

build/lib/elvane_cml_%.lib: $(EXTRACTED) $(LEF) elvane/libchar.py elvane/liberty.py elvane/spice.py $(VENV)/.done
	$(PY) -m elvane.libchar build/extracted build/lib --lef build/lef --corner $*

specify: $(SPECIFY)

# specify blocks are written from the committed Liberty, which signoff holds equal to the rebuilt one
$(SPECIFY) &: $(LIB_CORNERS:%=views/lib/elvane_cml_%.lib) elvane/specify.py elvane/liberty.py $(VENV)/.done
	$(PY) -m elvane.specify build/specify $(LIB_CORNERS:%=views/lib/elvane_cml_%.lib)

datasheets: $(DATASHEETS)

# datasheets are written from the committed table, LEF and Liberty, which signoff holds equal to the rebuilt ones
build/datasheets/%.rst: views/tables/%.csv views/lef/%.lef cells/$$*/$$*.cdl $(LIB_CORNERS:%=views/lib/elvane_cml_%.lib) \
		elvane/datasheet.py elvane/liberty.py elvane/specify.py signoff/elvane.limits.toml $(VENV)/.done
	$(PY) -m elvane.datasheet build/datasheets $*

build/datasheets/elvane_cmllat_2.rst: views/tables/elvane_cmllat_2_kit.csv

pictures: $(PICTURES)

build/pictures/%.png: build/gds/%.gds elvane/picture.py $(VENV)/.done
	mkdir -p build/pictures
	$(PY) -m elvane.picture $< $@

# copies the rebuilt views over the committed ones, after a deliberate change
commit-views: lef tables liberty
	cp $(LEF) views/lef/
	cp $(TABLES) $(KIT_TABLES) views/tables/
	mkdir -p views/lib
	cp $(LIBS) views/lib/
	$(MAKE) specify
	for cell in $(TIMED); do cp build/specify/$${cell}_specify.vh cells/$$cell/; done
	$(MAKE) datasheets
	mkdir -p doc/datasheets
	cp $(DATASHEETS) doc/datasheets/

# routed block: the tiler's floorplan, then OpenROAD and the GDS
.PHONY: floorplan block
KIT_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LANE := blocks/elvane_lane

floorplan: build/block/elvane_lane_floorplan.def

build/block/elvane_lane_floorplan.def: $(LANE)/elvane_lane.toml $(LEF) elvane/tiler.py elvane/kit.py elvane/slice.py $(VENV)/.done
	$(PY) -m elvane.tiler $< $@ $(LEF) $(KIT_STDCELL)/lef/sg13g2_stdcell.lef

block: build/block/elvane_lane.gds

build/block/elvane_lane.odb: build/block/elvane_lane_floorplan.def $(LANE)/elvane_lane.v $(LANE)/route.tcl $(LEF)
	openroad -exit -no_init -log build/block/openroad.log $(LANE)/route.tcl > /dev/null \
	    || { tail -20 build/block/openroad.log; exit 1; }

build/block/elvane_lane.gds: build/block/elvane_lane.odb $(LANE)/write_gds.py $(GDS) $(VENV)/.done
	$(PY) $(LANE)/write_gds.py build/block/elvane_lane.def $@ \
	    --lef $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef $(KIT_STDCELL)/lef/sg13g2_stdcell.lef $(LEF) \
	    --gds $(GDS) $(KIT_STDCELL)/gds/sg13g2_stdcell.gds

# tests
pytest: $(VENV)/.done
	$(PY) -m pytest -q

signoff: cells views block
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
