# Elvane

Elvane is a Python generator of current-mode logic (CML) and ESD protection cells for the IHP SG13G2 process, and of the receiver lane that sits between a pair of sg13g2_io pads and the first CML stage. Every cell is generated from a CDL schematic written as source, signed off with the `signoff` command, characterised on its extracted netlist with our own ngspice runs, and shipped with LEF, Verilog and Liberty views, a measured table and a one-page datasheet.

The library is being built in the order of the architecture. Today it contains the secondary-protection block `elvane_secprot` and three row cells: the bias cell `elvane_bias`, the CML buffer `elvane_cmlbuf_2` and the CML D-latch `elvane_cmllat_2`. Row cells are drawn on the kit's CoreSite with its rails and well plan, and carry the VBN bias track on Metal3, which joins a CML row by abutment (see `doc/slice.rst`). The latch is two rows high, a flipped pair of rows around a shared VDD rail with a bias track in each, and the tiler places it across a row and the flipped row above. The CML row cells have a Liberty file at each CI corner (`views/lib/`, see `doc/liberty.rst`), and their Verilog models take their delays from it. OpenROAD routes the first block that uses every row cell, `blocks/elvane_lane`, the seed of the lane macro, whose cells the tiler places. Everything the architecture names and that is not built yet stands in `signoff/pending`, which CI prints on every run.

## Getting started

On a fresh clone, with the tools below installed, `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2` and `FLOW_HOME` at the `flow` folder of OpenROAD-flow-scripts:

```
make          # builds every cell's layout, its views and the routed block under build/
make test     # the project's tests, then the whole flow and signoff run, as CI runs them
```

Both commands create a virtual environment in `.venv` with the project's Python packages on first use, so no other set-up is needed. `make test` fails when `signoff run` ends in SIGNOFF FAIL or SIGNOFF ERROR.

Independent steps run side by side, one make job for each core that make may use, and `make test` runs the tests beside the flow. Every ngspice run of the project first takes one of the build's core slots, lock files in `build/.cores` (the variable `ELVANE_CORES` names another folder), so the tables, Liberty and the tests together never run more simulations than there are cores. `taskset -c 0,1 make` keeps a build to two cores.

## Sign-off

Sign-off is the command `signoff`, configured in `signoff/elvane.toml`, which includes the specification's limits in `signoff/elvane.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on items listed in `signoff/pending`, and is not signed off.

## Tools

| Tool | Used for |
|---|---|
| signoff | sign-off: DRC, LVS, extraction, LEF, originality, the routed block, logic, Liberty and its arcs, and the specification's rows |
| OpenROAD | the routed block's power grid, global and detailed routing (`blocks/elvane_lane/route.tcl`), with the technology and cell LEF of OpenROAD-flow-scripts' ihp-sg13g2 platform |
| OpenSTA, Yosys, Icarus Verilog | read the Liberty files and run the Verilog models, for signoff |
| KLayout (Python module `klayout`) | drawing cells with the kit's SG13_dev PCells |
| Magic | LEF abstracts (`elvane/lef.tcl`) |
| ngspice | benches and the project's own measurements |
| Netgen | LVS, run by signoff |
| GNU make, patch | the flow |
| Python 3.11 or newer | the generator and its tests |

The IHP SG13G2 kit is read where it is installed, under `$PDK_ROOT/ihp-sg13g2`. No kit file is copied into this repository.

## Python packages

`make` installs these into `.venv` from PyPI, as listed in `pyproject.toml`:

| Package | Why |
|---|---|
| klayout | layout generation with the kit's PCells |
| numpy | numerical work in the measurements |
| psutil | read by the kit's PCell library |
| pytest | the project's tests |

The request also names lclayout, for the MOS-only cells, and the architecture names scikit-rf, for the ESD study. Both are served on PyPI, and each will be added when the first cell or study that imports it is built.

## Secondary protection and ESD

The secondary protection's diodes are simulated with the kit's diode models, which are written for the reverse direction and do not model forward conduction. Its bench therefore judges series resistance, pad capacitance and reverse leakage, and nothing in the project claims that the cell clamps CORE during an ESD event. See `doc/cells/elvane_secprot.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| elvane/ | the generator: kit access, slice constants, the row frame, cell recipes, LEF script, ngspice runner, model-card readers, characteriser and datasheets |
| cells/NAME/ | each cell's CDL schematic and Verilog model, with the specify block that `elvane/specify.py` writes from the Liberty files |
| benches/ | ngspice benches that signoff runs on the extracted netlists |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| views/lef/, views/lib/, views/tables/ | committed LEF abstracts, Liberty files and measured tables, compared by signoff with the rebuilt ones |
| blocks/ | routed blocks: the block description that the tiler reads, the netlist and the OpenROAD and GDS scripts |
| tests/ | pytest tests, with inputs we wrote in tests/cases/, files from elsewhere in tests/fixtures/ and the planted faults in tests/faults/ |
| doc/ | the slice, the cells, the generated datasheets, the design review and the changes to the plan |
