import os
from pathlib import Path

import pytest

from elvane import characterise, modelcard, spice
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
    assert [(row["corner"], row["temp"], None) for row in schematic_rows] == characterise.conditions("elvane_secprot")
    assert len(schematic_rows) == 6
    assert "res" not in schematic_rows[0]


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


# Buffer and bias

BUFFER = ROOT / "cells" / "elvane_cmlbuf_2" / "elvane_cmlbuf_2.cdl"
BIAS = ROOT / "cells" / "elvane_bias" / "elvane_bias.cdl"
STANDINS = Path(__file__).parent / "cases" / "characterise"


def test_buffer_and_bias_benches():
    assert characterise.BENCHES["elvane_cmlbuf_2"] == ("benches/cmlbuf_2.sp", ("swing_mv", "itail_ua", "vtail_v", "delay_ps", "fmax_ghz"))
    assert characterise.BENCHES["elvane_bias"] == ("benches/bias.sp", ("itail_ua", "start_us", "vbn_v", "overshoot_pct"))
    assert characterise.others_of("elvane_cmlbuf_2", "build/extracted/elvane_cmlbuf_2.spice") == [Path("build/extracted/elvane_bias.spice")]
    assert characterise.others_of("elvane_secprot", "build/extracted/elvane_secprot.spice") == []


def test_other_netlist_missing_fails(tmp_path):
    netlist = tmp_path / "elvane_cmlbuf_2.spice"
    netlist.write_text(BUFFER.read_text())
    with pytest.raises(CharacteriseError, match="no extracted netlist .*elvane_bias.spice"):
        characterise.measure("elvane_cmlbuf_2", netlist, tmp_path / "runs")


def test_both_netlists_reach_the_bench(tmp_path, monkeypatch):
    """A short deck in place of the buffer's bench, so that each condition is one operating point."""
    deck = (STANDINS / "both_cells.sp").relative_to(ROOT).as_posix()
    monkeypatch.setitem(characterise.BENCHES, "elvane_cmlbuf_2", (deck, ("vbn_v", "itail_ua")))
    rows = characterise.measure("elvane_cmlbuf_2", BUFFER, tmp_path, workers=2, others=[BIAS])
    conditions = characterise.conditions("elvane_cmlbuf_2")
    assert [(row["corner"], row["temp"]) for row in rows] == [(name, temp) for name, temp, _ in conditions]
    assert [row["res"] for row in rows] == ["typ"] * 3 + ["bcs"] * 3 + ["wcs"] * 3 + ["bcs"] * 3
    assert all(150 < row["itail_ua"] < 250 for row in rows)


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="Mismatch of .subckt"):
        characterise.measure("elvane_cmlbuf_2", STANDINS / "cut.spice", tmp_path, workers=2, others=[BIAS])


@pytest.mark.parametrize("output, message", [
    ("twice", "printed twice"),
    ("failed", "not a number"),
    ("complex", "not a number"),
])
def test_garbled_output_fails(tmp_path, monkeypatch, output, message):
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text((STANDINS / "ngspice").read_text())
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}:{os.environ['PATH']}")
    monkeypatch.setenv("FIGURES", " ".join(characterise.BENCHES["elvane_bias"][1]))
    monkeypatch.setenv("OUTPUT", "plain")
    rows = characterise.measure("elvane_bias", BIAS, tmp_path / "plain", workers=2, others=[BUFFER])
    assert all(row["start_us"] == 1.0 for row in rows)
    monkeypatch.setenv("OUTPUT", output)
    with pytest.raises(spice.SpiceError, match=message):
        characterise.measure("elvane_bias", BIAS, tmp_path / output, workers=2, others=[BUFFER])
