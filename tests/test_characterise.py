from pathlib import Path

import pytest

from elvane import characterise, modelcard
from elvane.characterise import CharacteriseError

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "elvane_secprot" / "elvane_secprot.cdl"
COMMITTED = ROOT / "views" / "tables" / "elvane_secprot.csv"
CASES = Path(__file__).parent / "cases" / "tables"


def hand_ohm(res, temp):
    return modelcard.secprot_hand(SCHEMATIC, res, temp)[0]


def hand_cpad():
    return modelcard.secprot_hand(SCHEMATIC)[1]


@pytest.fixture(scope="module")
def schematic_rows(tmp_path_factory):
    return characterise.measure("elvane_secprot", SCHEMATIC, tmp_path_factory.mktemp("runs"), workers=2)


def test_rows_follow_the_conditions(schematic_rows):
    assert [(row["corner"], row["temp"]) for row in schematic_rows] == characterise.conditions()
    assert len(schematic_rows) == 6


@pytest.mark.parametrize("index", range(6))
def test_each_row_ran_at_its_own_temperature(schematic_rows, index):
    """The resistor's 3100 ppm/K makes a row run at the wrong temperature or corner show at once."""
    row = schematic_rows[index]
    res = {"tt": "typ", "ss": "wcs"}[row["process"]]
    assert row["rser_ohm"] == pytest.approx(hand_ohm(res, row["temp"]), rel=0.01)


def test_committed_table_against_hand_calculation():
    """The extracted wiring adds a few fF at PAD (about 6 of 50), so the capacitance is held to 20%,
    which still shows a factor of 2 or a lost diode. The wiring has no resistance, so rser is held to 1%."""
    rows = {(row["corner"], row["temp"]): row for row in characterise.read_table(COMMITTED)}
    typical = rows["typ_1p20V_27C", 27]
    assert typical["rser_ohm"] == pytest.approx(hand_ohm("typ", 27), rel=0.01)
    assert typical["cpad_ff"] == pytest.approx(hand_cpad(), rel=0.20)
    assert typical["cpad_ff"] > hand_cpad()


def test_round_trip(schematic_rows, tmp_path):
    text = characterise.table("elvane_secprot", schematic_rows)
    assert text.startswith("# elvane_secprot measured table, written by elvane/characterise.py")
    path = tmp_path / "round_trip.csv"
    path.write_text(text)
    back = characterise.read_table(path)
    for written, read in zip(schematic_rows, back):
        assert read["rser_ohm"] == pytest.approx(written["rser_ohm"], rel=1e-4)
        assert read["corner"] == written["corner"]


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no bench for nokit_cell"):
        characterise.measure("nokit_cell", SCHEMATIC, tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        characterise.measure("elvane_secprot", tmp_path / "none.spice", tmp_path)


def test_row_without_a_figure_fails(schematic_rows):
    broken = [dict(row) for row in schematic_rows]
    del broken[3]["leak_na"]
    with pytest.raises(CharacteriseError, match="lacks leak_na"):
        characterise.table("elvane_secprot", broken)
    with pytest.raises(CharacteriseError, match="no rows"):
        characterise.table("elvane_secprot", [])


@pytest.mark.parametrize("case, message", [
    ("not_a_number.csv", "not a number"),
    ("short_row.csv", "fewer columns"),
    ("long_row.csv", "more columns"),
    ("header_only.csv", "no rows"),
    ("missing.csv", "no table"),
])
def test_garbled_table_fails(case, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_table(CASES / case)
