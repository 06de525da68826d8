import dataclasses
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from elvane import liberty
from elvane.liberty import LibertyError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "liberty"
FAULT = ROOT / "tests" / "faults" / "liberty_rise_fall_swapped.patch"

SLEWS = [10e-12, 50e-12, 250e-12]
LOADS = [1e-15, 7e-15, 50e-15]
PAIR = ("A", "A_N")
OUTPUTS = (("Y", 1), ("Y_N", -1))
SENSES = {("Y", "A"): "positive_unate", ("Y", "A_N"): "negative_unate",
          ("Y_N", "A"): "negative_unate", ("Y_N", "A_N"): "positive_unate"}
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
AREAS = {"elvane_bias": 504.4, "elvane_cmlbuf_2": 78.0192}


def made_up_table(base, scale):
    """Rows over slew, columns over load, every entry its own."""
    return [[(base + 10 * row + column) * scale for column in range(len(LOADS))] for row in range(len(SLEWS))]


def made_up_cell():
    """Every arc, kind, edge and pin holds values that no other one holds."""
    arcs = []
    for number, (pin, related) in enumerate(SENSES):
        tables = {kind: made_up_table(1000 * number + 100 * (index + 1), 1e-12) for index, kind in enumerate(KINDS)}
        arcs.append(liberty.Arc(pin, related, SENSES[(pin, related)], tables))
    energy = {(output, edge): made_up_table(-500 - 200 * number - 100 * index, 1e-17)
              for number, (output, _) in enumerate(OUTPUTS) for index, edge in enumerate(("rise", "fall"))}
    capacitance = {("A", "rise"): 17.1e-15, ("A", "fall"): 16.9e-15, ("A_N", "rise"): 17.3e-15, ("A_N", "fall"): 16.7e-15}
    return liberty.CmlData("elvane_cmlbuf_2", PAIR, OUTPUTS, list(SLEWS), list(LOADS), arcs, energy, capacitance,
                           {"low": 250e-6, "high": 262e-6}, vbn_capacitance=44e-15)


def written(cell=None, areas=AREAS):
    cells = [liberty.BiasData("elvane_bias", 8e-15, 690e-6), cell or made_up_cell()]
    return liberty.write("typ_1p20V_27C", 1.2, 27, "tt", cells, areas)


def timing(library, pin, related):
    found = [group for group in library.one("cell", "elvane_cmlbuf_2").one("pin", pin).all("timing")
             if group.attributes["related_pin"] == related]
    assert len(found) == 1
    return found[0]


def rows(group, name="values"):
    return liberty.numbers(group.complex[name][0])


def near(table, scale):
    return [pytest.approx([value * scale for value in row], rel=1e-5) for row in table]


# Writer, read back

@pytest.fixture(scope="module")
def library():
    return liberty.read(written())


@pytest.mark.parametrize("pin, related", list(SENSES))
@pytest.mark.parametrize("kind", KINDS)
def test_writer_rise_and_fall_tables(library, pin, related, kind):
    arc = next(arc for arc in made_up_cell().arcs if (arc.pin, arc.related) == (pin, related))
    table = timing(library, pin, related).one(kind)
    assert table.names == ["grid_elvane_cmlbuf_2"]
    assert rows(table) == near(arc.tables[kind], 1e9)


@pytest.mark.parametrize("pin, related", list(SENSES))
def test_writer_timing_sense(library, pin, related):
    assert timing(library, pin, related).attributes["timing_sense"] == SENSES[(pin, related)]


def test_writer_units_and_index(library):
    """A table in ps or an index in pF or aF is a factor of 1000 off these."""
    assert library.attributes["time_unit"] == "1ns"
    assert library.complex["capacitive_load_unit"] == [["1", "ff"]]
    assert library.attributes["leakage_power_unit"] == "1uW"
    for kind, name in (("lu_table_template", "grid_elvane_cmlbuf_2"), ("power_lut_template", "energy_elvane_cmlbuf_2")):
        template = library.one(kind, name)
        assert rows(template, "index_1") == [pytest.approx([0.01, 0.05, 0.25])]
        assert rows(template, "index_2") == [pytest.approx([1, 7, 50])]


@pytest.mark.parametrize("output", ["Y", "Y_N"])
def test_writer_power_tables(library, output):
    """Energies in fJ, the unit of fF and V."""
    power = library.one("cell", "elvane_cmlbuf_2").one("pin", output).one("internal_power")
    for edge in ("rise", "fall"):
        assert rows(power.one(f"{edge}_power")) == near(made_up_cell().energy[(output, edge)], 1e15)


def test_writer_leakage(library):
    cell = library.one("cell", "elvane_cmlbuf_2")
    when = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.all("leakage_power")}
    assert when == {"!A & A_N": pytest.approx(250), "A & !A_N": pytest.approx(262)}
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(256)
    assert float(library.one("cell", "elvane_bias").attributes["cell_leakage_power"]) == pytest.approx(690)


def test_writer_pins(library):
    cell = library.one("cell", "elvane_cmlbuf_2")
    assert cell.one("pin", "Y").attributes["function"] == "A"
    assert cell.one("pin", "Y_N").attributes["function"] == "!A"
    assert float(cell.one("pin", "Y").attributes["max_capacitance"]) == pytest.approx(50)
    pin = cell.one("pin", "A_N").attributes
    assert [float(pin[name]) for name in ("rise_capacitance", "fall_capacitance", "capacitance")] == pytest.approx([17.3, 16.7, 17.0])
    assert float(cell.one("pin", "VBN").attributes["capacitance"]) == pytest.approx(44)
    assert float(cell.attributes["area"]) == pytest.approx(78.0192)
    bias = library.one("cell", "elvane_bias")
    assert float(bias.one("pin", "VREF").attributes["capacitance"]) == pytest.approx(8)
    assert bias.one("pin", "VBN").attributes["direction"] == "output"
    assert not bias.one("pin", "VBN").all("timing")


# Writer refusals

def changed(**changes):
    return dataclasses.replace(made_up_cell(), **changes)


@pytest.mark.parametrize("changes", [
    {"slews": [50e-12, 10e-12, 250e-12]},
    {"slews": [10e-12, 10e-12, 250e-12]},
    {"loads": [1e-15, 50e-15, 7e-15]},
])
def test_writer_grid_that_does_not_rise(changes):
    with pytest.raises(LibertyError, match="must rise"):
        written(changed(**changes))


def short_arc(kind, rows_of):
    cell = made_up_cell()
    cell.arcs[2].tables[kind] = rows_of(cell.arcs[2].tables[kind])
    return cell


@pytest.mark.parametrize("cell", [
    short_arc("cell_fall", lambda table: table[:-1]),
    short_arc("rise_transition", lambda table: [table[0], table[1][:-1], table[2]]),
    changed(energy={**made_up_cell().energy, ("Y_N", "fall"): made_up_table(-900, 1e-17)[1:]}),
], ids=["row", "column", "energy row"])
def test_writer_table_short(cell):
    with pytest.raises(LibertyError, match="a table of"):
        written(cell)


def test_writer_arc_without_a_table():
    cell = made_up_cell()
    del cell.arcs[1].tables["fall_transition"]
    with pytest.raises(LibertyError, match="has no fall_transition"):
        written(cell)


def test_writer_empty_grid():
    empty = {kind: [] for kind in KINDS}
    cell = changed(slews=[], loads=[], arcs=[dataclasses.replace(arc, tables=dict(empty)) for arc in made_up_cell().arcs],
                   energy={key: [] for key in made_up_cell().energy})
    with pytest.raises(LibertyError):
        written(cell)


@pytest.mark.parametrize("areas", [{"elvane_bias": 504.4}, {"elvane_cmlbuf_2": 78.0192}])
def test_writer_cell_without_area(areas):
    with pytest.raises(LibertyError, match="no area for"):
        written(areas=areas)


# Planted fault

def writer_tests(copy):
    """The writer's tests of this file, run on a copy of the package."""
    environment = os.environ | {"PYTHONPATH": str(copy)}
    where = subprocess.run([sys.executable, "-c", "import elvane.liberty; print(elvane.liberty.__file__)"],
                           cwd=copy, env=environment, capture_output=True, text=True)
    assert Path(where.stdout.strip()).is_relative_to(copy), where.stdout + where.stderr
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_liberty.py", "-k", "writer"],
                          cwd=copy, env=environment, capture_output=True, text=True)


def test_planted_swap_is_caught(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "elvane", copy / "elvane", ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "tests").mkdir()
    shutil.copy(Path(__file__), copy / "tests" / "test_liberty.py")
    clean = writer_tests(copy)
    assert clean.returncode == 0, clean.stdout[-3000:]

    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    swapped = writer_tests(copy)
    assert swapped.returncode == 1, swapped.stdout[-3000:]
    assert "FAILED tests/test_liberty.py::test_writer_rise_and_fall_tables" in swapped.stdout


# Reader refusals

@pytest.mark.parametrize("case, message", [
    ("unclosed.lib", "is not closed"),
    ("stray_token.lib", "input is followed by '}'"),
    ("after_end.lib", "after the library's end"),
    ("not_library.lib", "not a Liberty library"),
    ("no_semicolon.lib", "expected ';'"),
    ("open_quote.lib", "unreadable Liberty"),
])
def test_garbled_liberty(case, message):
    with pytest.raises(LibertyError, match=message):
        liberty.read((CASES / case).read_text())


def test_empty_table_values_on_reading():
    """values ("") and values () in the case file: the reader refuses the table."""
    with pytest.raises(LibertyError, match="an empty table"):
        liberty.read((CASES / "empty_values.lib").read_text())


# Areas from LEF

def test_lef_area():
    assert liberty.lef_area(CASES / "cells.lef", "elvane_cmlbuf_2") == pytest.approx(20.64 * 3.78)


@pytest.mark.parametrize("path, name, message", [
    ("missing.lef", "elvane_cmlbuf_2", "no LEF"),
    ("cells.lef", "nokit_cell", "has no macro nokit_cell"),
    ("cells.lef", "elvane_cmlbuf", "has no macro elvane_cmlbuf"),
    ("cells.lef", "elvane_bias", "macro elvane_bias has no SIZE"),
    ("cells.lef", "nokit_half", "macro nokit_half has no SIZE"),
])
def test_lef_area_refuses(path, name, message):
    with pytest.raises(LibertyError, match=message):
        liberty.lef_area(CASES / path, name)


def test_lef_area_garbled_size():
    with pytest.raises(LibertyError):
        liberty.lef_area(CASES / "cells.lef", "nokit_odd")


# The latch

LATCH_OUTPUTS = (("Q", 1), ("Q_N", -1))
CONSTRAINT_SLEWS = [10e-12, 50e-12, 250e-12]
STATES = [(1, 0, 0), (1, 1, 1), (0, 0, 0), (0, 1, 0), (0, 0, 1), (0, 1, 1)]


def made_up_latch():
    """Every arc, table, constraint, pin and state holds values that no other one holds."""
    arcs = []
    for number, (pin, related, sense, kind) in enumerate([("Q", "CLK", "non_unate", "rising_edge"), ("Q", "D", "positive_unate", "combinational"),
                                                           ("Q_N", "CLK", "non_unate", "rising_edge"), ("Q_N", "D", "negative_unate", "combinational")]):
        tables = {name: made_up_table(5000 + 1000 * number + 100 * (index + 1), 1e-12) for index, name in enumerate(KINDS)}
        arcs.append(liberty.Arc(pin, related, sense, tables, kind))
    energy = {(output, related, edge): made_up_table(-700 - 200 * number - 50 * index, 1e-17)
              for number, (output, related) in enumerate([("Q", "CLK"), ("Q", "D"), ("Q_N", "CLK"), ("Q_N", "D")])
              for index, edge in enumerate(("rise", "fall"))}
    capacitance = {(pin, edge): (4.1 + index / 10 + (edge == "fall") / 100) * 1e-15 for index, pin in enumerate(("D", "D_N", "CLK", "CLK_N"))
                   for edge in ("rise", "fall")}
    leakage = {state: (249 + index / 10) * 1e-6 for index, state in enumerate(STATES)}
    constraints = [
        liberty.Constraint("D", "CLK", "setup_falling", {f"{edge}_constraint": [[(shift + 10 * row + column) * 1e-12 for column in range(3)]
                                                                               for row in range(3)] for edge, shift in (("rise", 40), ("fall", 45))}),
        liberty.Constraint("D", "CLK", "hold_falling", {f"{edge}_constraint": [[(shift + 10 * row + column) * 1e-12 for column in range(3)]
                                                                              for row in range(3)] for edge, shift in (("rise", -20), ("fall", -25))}),
        liberty.Constraint("CLK", "CLK", "min_pulse_width", {"rise_constraint": [[55e-12, 69e-12, 202e-12]]}),
    ]
    return liberty.LatchData("elvane_cmllat_2", ("D", "D_N"), ("CLK", "CLK_N"), LATCH_OUTPUTS, list(SLEWS), list(LOADS), arcs, energy,
                             capacitance, leakage, list(CONSTRAINT_SLEWS), constraints, vbn_capacitance=52e-15)


LATCH_AREAS = {**AREAS, "elvane_cmllat_2": 157.853}


def written_with_latch(latch=None):
    cells = [liberty.BiasData("elvane_bias", 8e-15, 690e-6), made_up_cell(), latch or made_up_latch()]
    return liberty.write("typ_1p20V_27C", 1.2, 27, "tt", cells, LATCH_AREAS)


@pytest.fixture(scope="module")
def latch_library():
    return liberty.read(written_with_latch())


def latch_timing(library, pin, related, kind):
    found = [group for group in library.one("cell", "elvane_cmllat_2").one("pin", pin).all("timing")
             if group.attributes["related_pin"] == related and group.attributes["timing_type"] == kind]
    assert len(found) == 1
    return found[0]


def test_latch_group(latch_library):
    cell = latch_library.one("cell", "elvane_cmllat_2")
    latch = cell.one("latch")
    assert latch.names == ["IQ", "IQN"]
    assert latch.attributes == {"data_in": "D", "enable": "CLK"}
    assert cell.one("pin", "Q").attributes["function"] == "IQ"
    assert cell.one("pin", "Q_N").attributes["function"] == "IQN"
    assert cell.one("pin", "CLK").attributes["clock"] == "true"
    assert "clock" not in cell.one("pin", "CLK_N").attributes
    assert "clock" not in cell.one("pin", "D").attributes


@pytest.mark.parametrize("pin, related, kind, sense", [
    ("Q", "CLK", "rising_edge", "non_unate"), ("Q_N", "CLK", "rising_edge", "non_unate"),
    ("Q", "D", "combinational", "positive_unate"), ("Q_N", "D", "combinational", "negative_unate"),
])
def test_latch_delay_arcs(latch_library, pin, related, kind, sense):
    arc = next(arc for arc in made_up_latch().arcs if (arc.pin, arc.related) == (pin, related))
    timing = latch_timing(latch_library, pin, related, kind)
    assert timing.attributes["timing_sense"] == sense
    for name in KINDS:
        assert timing.one(name).names == ["grid_elvane_cmllat_2"]
        assert rows(timing.one(name)) == near(arc.tables[name], 1e9)


@pytest.mark.parametrize("kind", ["setup_falling", "hold_falling"])
def test_latch_setup_and_hold(latch_library, kind):
    check = next(check for check in made_up_latch().constraints if check.kind == kind)
    timing = latch_timing(latch_library, "D", "CLK", kind)
    assert "timing_sense" not in timing.attributes
    for edge in ("rise", "fall"):
        table = timing.one(f"{edge}_constraint")
        assert table.names == ["constraint_elvane_cmllat_2"]
        assert rows(table) == near(check.tables[f"{edge}_constraint"], 1e9)


def test_latch_pulse_width(latch_library):
    timing = latch_timing(latch_library, "CLK", "CLK", "min_pulse_width")
    table = timing.one("rise_constraint")
    assert table.names == ["pulse_elvane_cmllat_2"]
    assert rows(table) == [pytest.approx([0.055, 0.069, 0.202])]
    assert not timing.all("fall_constraint")


def test_latch_constraint_templates(latch_library):
    """Rows over the clock's slew and columns over the data's, both in ns."""
    template = latch_library.one("lu_table_template", "constraint_elvane_cmllat_2")
    assert template.attributes["variable_1"] == "related_pin_transition"
    assert template.attributes["variable_2"] == "constrained_pin_transition"
    for index in ("index_1", "index_2"):
        assert rows(template, index) == [pytest.approx([0.01, 0.05, 0.25])]
    pulse = latch_library.one("lu_table_template", "pulse_elvane_cmllat_2")
    assert pulse.attributes["variable_1"] == "constrained_pin_transition"
    assert "variable_2" not in pulse.attributes
    assert rows(pulse, "index_1") == [pytest.approx([0.01, 0.05, 0.25])]
    grid = latch_library.one("lu_table_template", "grid_elvane_cmllat_2")
    assert rows(grid, "index_2") == [pytest.approx([1, 7, 50])]


@pytest.mark.parametrize("output", ["Q", "Q_N"])
@pytest.mark.parametrize("related", ["CLK", "D"])
def test_latch_power(latch_library, output, related):
    groups = [group for group in latch_library.one("cell", "elvane_cmllat_2").one("pin", output).all("internal_power")
              if group.attributes["related_pin"] == related]
    assert len(groups) == 1
    for edge in ("rise", "fall"):
        assert groups[0].one(f"{edge}_power").names == ["energy_elvane_cmllat_2"]
        assert rows(groups[0].one(f"{edge}_power")) == near(made_up_latch().energy[(output, related, edge)], 1e15)


def test_latch_pins_and_leakage(latch_library):
    cell = latch_library.one("cell", "elvane_cmllat_2")
    for pin, rise in (("D", 4.1), ("D_N", 4.2), ("CLK", 4.3), ("CLK_N", 4.4)):
        attributes = cell.one("pin", pin).attributes
        assert attributes["direction"] == "input"
        assert [float(attributes[name]) for name in ("rise_capacitance", "fall_capacitance")] == pytest.approx([rise, rise + 0.01])
    assert float(cell.one("pin", "VBN").attributes["capacitance"]) == pytest.approx(52)
    when = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.all("leakage_power")}
    assert when["CLK & !CLK_N & !D & D_N & !Q & Q_N"] == pytest.approx(249.0)
    assert when["!CLK & CLK_N & D & !D_N & Q & !Q_N"] == pytest.approx(249.5)
    assert len(when) == 6
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(249.25)


def without_group(lines, opening):
    """The lines less the library-level group that starts with opening, up to its closing brace."""
    start = lines.index(opening)
    return lines[:start] + lines[lines.index("  }", start) + 1:]


def test_latch_leaves_the_buffer_as_it_was():
    """The file with the latch, less the latch's four templates and its cell, is the file without it."""
    lines = written_with_latch().split("\n")
    for opening in ("  lu_table_template (grid_elvane_cmllat_2) {", "  power_lut_template (energy_elvane_cmllat_2) {",
                    "  lu_table_template (constraint_elvane_cmllat_2) {", "  lu_table_template (pulse_elvane_cmllat_2) {",
                    "  cell (elvane_cmllat_2) {"):
        lines = without_group(lines, opening)
    assert lines == written().split("\n")


def changed_latch(**changes):
    return dataclasses.replace(made_up_latch(), **changes)


def short_constraint(kind, rows_of):
    latch = made_up_latch()
    check = next(check for check in latch.constraints if check.kind == kind)
    check.tables["rise_constraint"] = rows_of(check.tables["rise_constraint"])
    return latch


@pytest.mark.parametrize("latch, message", [
    (changed_latch(constraint_slews=[10e-12, 250e-12]), "three or more"),
    (changed_latch(constraint_slews=[50e-12, 10e-12, 250e-12]), "must rise"),
    (short_constraint("setup_falling", lambda table: table[:-1]), "not a table over the constraint slews"),
    (short_constraint("hold_falling", lambda table: [table[0], table[1][:-1], table[2]]), "not a table over the constraint slews"),
    (short_constraint("min_pulse_width", lambda table: [table[0][:-1]]), "not a table over the constraint slews"),
    (changed_latch(constraints=[liberty.Constraint("Q", "CLK", "setup_falling", made_up_latch().constraints[0].tables)]), "no input pin"),
    (changed_latch(constraints=[liberty.Constraint("D", "CLK", "setup_rising", made_up_latch().constraints[0].tables)]), "cannot write"),
    (changed_latch(leakage={}), "no standing power"),
])
def test_latch_writer_refuses(latch, message):
    with pytest.raises(LibertyError, match=message):
        written_with_latch(latch)
