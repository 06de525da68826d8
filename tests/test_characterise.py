import os
from pathlib import Path

import pytest

from elvane import characterise, divider, modelcard, spice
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


# Latch and its kit comparison

LATCH = ROOT / "cells" / "elvane_cmllat_2" / "elvane_cmllat_2.cdl"
LATCH_TABLE = Path(__file__).parent / "cases" / "datasheet" / "elvane_cmllat_2.csv"


def test_latch_bench():
    assert characterise.BENCHES["elvane_cmllat_2"] == (
        ("benches/cmllat_2.sp", "benches/cmllat_2_divider.sp"),
        ("swing_mv", "swing_max_mv", "itail_ua", "vtail_v", "tail_keep_pct", "clk_q_ps", "d_q_ps", "fmax_ghz", "clk_slew_ps"))
    assert characterise.DRIVERS["benches/cmllat_2_divider.sp"] is divider.measure
    assert characterise.others_of("elvane_cmllat_2", "build/extracted/elvane_cmllat_2.spice") == [
        Path("build/extracted/elvane_bias.spice"), Path("build/extracted/elvane_cmlbuf_2.spice")]
    assert len(characterise.conditions("elvane_cmllat_2")) == 12


def test_latch_other_netlist_missing_fails(tmp_path):
    netlist = tmp_path / "elvane_cmllat_2.spice"
    netlist.write_text(LATCH.read_text())
    (tmp_path / "elvane_bias.spice").write_text(BIAS.read_text())
    with pytest.raises(CharacteriseError, match="no extracted netlist .*elvane_cmlbuf_2.spice"):
        characterise.measure("elvane_cmllat_2", netlist, tmp_path / "runs")


@pytest.fixture(scope="module")
def kit_rows(tmp_path_factory):
    rows = characterise.read_table(LATCH_TABLE)
    return rows, characterise.compare("elvane_cmllat_2", rows, tmp_path_factory.mktemp("kit"), workers=2)


def test_kit_rows_follow_the_own_resistor_rows(kit_rows):
    """One kit row for each row on the corner's own resistors, with that row's CLK slew, and none for res_bcs."""
    rows, compared = kit_rows
    own = [row for row in rows if row["res"] in ("typ", "wcs")]
    assert [(row["corner"], row["temp"], row["slew_ps"]) for row in compared] == [
        (row["corner"], row["temp"], row["clk_slew_ps"]) for row in own]
    assert all(row["gate_q_ps"] == max(row["gate_q_rise_ps"], row["gate_q_fall_ps"]) for row in compared)


def test_kit_leakage_follows_temperature(kit_rows):
    """Leakage grows by orders of magnitude from -40 C to 125 C, so a row run at the wrong temperature shows."""
    _, compared = kit_rows
    power = {(row["corner"], row["temp"]): row["standing_nw"] for row in compared}
    for corner in ("typ_1p20V_27C", "slow_1p08V_125C"):
        assert power[corner, -40] < power[corner, 27] < power[corner, 125] / 3


def test_kit_table_round_trip(kit_rows, tmp_path):
    _, compared = kit_rows
    path = tmp_path / "elvane_cmllat_2_kit.csv"
    path.write_text(characterise.kit_table("elvane_cmllat_2", compared))
    assert path.read_text().startswith("# sg13g2_dlhq_1 beside elvane_cmllat_2")
    back = characterise.read_table(path)
    assert [row["gate_q_ps"] for row in back] == pytest.approx([row["gate_q_ps"] for row in compared], rel=1e-4)


def test_kit_table_missing_a_column_fails(kit_rows):
    _, compared = kit_rows
    broken = [dict(row) for row in compared]
    del broken[2]["standing_nw"]
    with pytest.raises(CharacteriseError, match="lacks standing_nw"):
        characterise.kit_table("elvane_cmllat_2", broken)


def test_kit_comparison_needs_the_clock_slew(tmp_path):
    rows = [dict(row) for row in characterise.read_table(LATCH_TABLE)]
    del rows[0]["clk_slew_ps"]
    with pytest.raises(CharacteriseError, match="lacks clk_slew_ps"):
        characterise.compare("elvane_cmllat_2", rows, tmp_path)


def test_kit_comparison_without_a_kit_netlist_fails(tmp_path, monkeypatch):
    rows = characterise.read_table(LATCH_TABLE)
    with pytest.raises(CharacteriseError, match="no kit netlist"):
        characterise.compare("elvane_cmllat_2", rows, tmp_path, netlist=tmp_path / "sg13g2_stdcell.spice")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharacteriseError, match="no kit netlist"):
        characterise.compare("elvane_cmllat_2", rows, tmp_path)
    with pytest.raises(CharacteriseError, match="no kit comparison for elvane_secprot"):
        characterise.compare("elvane_secprot", rows, tmp_path)


def test_latch_table_missing_a_column_fails(tmp_path):
    lines = LATCH_TABLE.read_text().splitlines()
    header = lines[1].split(",")
    cut = header.index("clk_slew_ps")
    path = tmp_path / "elvane_cmllat_2.csv"
    path.write_text("\n".join([",".join(field for k, field in enumerate(line.split(",")) if k != cut) for line in lines[1:]]) + "\n")
    with pytest.raises(CharacteriseError, match="lacks clk_slew_ps"):
        characterise.compare("elvane_cmllat_2", characterise.read_table(path), tmp_path)


def test_latch_netlists_reach_the_bench(tmp_path, monkeypatch):
    """A short deck in place of the latch's bench, one operating point a condition, with D and CLK high."""
    deck = (STANDINS / "latch_cells.sp").relative_to(ROOT).as_posix()
    monkeypatch.setitem(characterise.BENCHES, "elvane_cmllat_2", (deck, ("itail_ua", "swing_mv")))
    rows = characterise.measure("elvane_cmllat_2", LATCH, tmp_path, workers=2, others=[BIAS, BUFFER])
    assert [(row["corner"], row["temp"], row["res"]) for row in rows] == [
        (name, temp, res or spice.CORNERS[name].res) for name, temp, res in characterise.conditions("elvane_cmllat_2")]
    assert all(150 < row["itail_ua"] < 250 and 250 < row["swing_mv"] < 350 for row in rows)


# A bench of two decks

def test_two_decks_give_one_row(tmp_path, monkeypatch):
    """Each deck prints its own figure, and the row holds both."""
    decks = tuple((STANDINS / name).relative_to(ROOT).as_posix() for name in ("latch_cells.sp", "latch_tail.sp"))
    monkeypatch.setitem(characterise.BENCHES, "elvane_cmllat_2", (decks, ("itail_ua", "vtail_v")))
    monkeypatch.setattr(characterise, "conditions", lambda cell: [("typ_1p20V_27C", 27, None)])
    row, = characterise.measure("elvane_cmllat_2", LATCH, tmp_path, workers=1, others=[BIAS, BUFFER])
    assert 150 < row["itail_ua"] < 250 and 0.2 < row["vtail_v"] < 0.6
    assert (tmp_path / "typ_1p20V_27C_27C" / "latch_tail" / "run.sp").is_file()


@pytest.fixture
def standin_ngspice(tmp_path, monkeypatch):
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text((STANDINS / "ngspice").read_text())
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}:{os.environ['PATH']}")
    monkeypatch.setenv("OUTPUT", "plain")
    monkeypatch.setattr(characterise, "conditions", lambda cell: [("typ_1p20V_27C", 27, None)])


def test_figure_of_two_decks_fails(tmp_path, monkeypatch, standin_ngspice):
    monkeypatch.setitem(characterise.BENCHES, "elvane_bias", (("benches/bias.sp", "benches/secprot.sp"), ("itail_ua",)))
    monkeypatch.setenv("FIGURES", "itail_ua")
    with pytest.raises(CharacteriseError, match="itail_ua printed by more than one deck"):
        characterise.measure("elvane_bias", BIAS, tmp_path / "runs", workers=1, others=[BUFFER])


def test_figure_of_no_deck_fails(tmp_path, monkeypatch, standin_ngspice):
    monkeypatch.setitem(characterise.BENCHES, "elvane_bias", (("benches/bias.sp",), ("itail_ua", "start_us")))
    monkeypatch.setenv("FIGURES", "itail_ua")
    with pytest.raises(CharacteriseError, match="no figure start_us"):
        characterise.measure("elvane_bias", BIAS, tmp_path / "runs", workers=1, others=[BUFFER])
