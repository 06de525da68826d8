from pathlib import Path

import pytest

from elvane import characterise, datasheet, kit
from elvane.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "datasheet"
LEF = ROOT / "views" / "lef" / "elvane_secprot.lef"


def render():
    return datasheet.render("elvane_secprot", ROOT / "views/tables/elvane_secprot.csv", LEF,
                            ROOT / "cells/elvane_secprot/elvane_secprot.cdl", "picture.png")


def test_page_holds_pins_devices_and_limits():
    page = render()
    for pin in ("PAD", "CORE", "VDD", "VSS"):
        assert f"\n{pin} " in page
    for device in ("XR1", "XR2", "XD1", "XD2"):
        assert f"\n{device} " in page
    assert "50 to 200 ohm" in page
    assert "at most 100 fF" in page
    assert "at most 10 nA" in page
    width, height = kit.lef_size(LEF, "MACRO", "elvane_secprot")
    assert f"{width:g} um by {height:g} um" in page


def test_pins_in_lef_order():
    assert [pin[0] for pin in datasheet.pins(LEF, "elvane_secprot")] == ["VSS", "VDD", "PAD", "CORE"]


@pytest.mark.parametrize("low, high, text", [
    (50, 200, "50 to 200 ohm"), (None, 100, "at most 100 ohm"), (50, None, "at least 50 ohm"), (None, None, ""),
])
def test_bounds(low, high, text):
    assert datasheet.bound(low, high, "ohm") == text


def test_limits_skip_stretch_rows_and_other_benches():
    assert datasheet.limits("secprot", CASES / "limits.toml") == {
        "rser_ohm": (50, None, "ohm"), "cpad_ff": (None, 100, "fF")}


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(DatasheetError, match="no specification limits"):
        datasheet.limits("secprot", tmp_path / "none.toml")
    with pytest.raises(DatasheetError, match="no pins"):
        datasheet.pins(CASES / "no_pins.lef", "elvane_secprot")
    with pytest.raises(DatasheetError, match="no summary for nokit_cell"):
        datasheet.render("nokit_cell", LEF, LEF, LEF, "picture.png")


# Committed pages

@pytest.mark.parametrize("cell", ["elvane_secprot", "elvane_bias", "elvane_cmlbuf_2"])
def test_committed_pages_come_out_unchanged(cell, monkeypatch):
    """The committed datasheets from the committed table, LEF and Liberty, as make datasheets writes them."""
    monkeypatch.chdir(ROOT)
    page = datasheet.render(cell, Path("views/tables") / f"{cell}.csv", Path("views/lef") / f"{cell}.lef",
                            Path("cells") / cell / f"{cell}.cdl", f"../../build/pictures/{cell}.png")
    assert page == (ROOT / "doc" / "datasheets" / f"{cell}.rst").read_text()


# The latch, from test cases

LATCH_LIBRARIES = [CASES / "latch_typ_1p20V_27C.lib", CASES / "latch_slow_1p08V_125C.lib"]
LATCH_SCHEMATIC = ROOT / "cells" / "elvane_cmllat_2" / "elvane_cmllat_2.cdl"


def render_latch(table="elvane_cmllat_2.csv", kit_table="elvane_cmllat_2_kit.csv", libraries=LATCH_LIBRARIES):
    return datasheet.render("elvane_cmllat_2", CASES / table, CASES / "elvane_cmllat_2.lef", LATCH_SCHEMATIC,
                            "picture.png", libraries=libraries, kit_table=None if kit_table is None else CASES / kit_table)


def test_latch_page():
    page = render_latch()
    for device in ("XM1", "XM2", "XM3", "XM4", "XMC1", "XMC2", "XMT"):
        assert f"\n{device} " in page
    assert "270 to 330 mV" in page
    for heading in ("CLK to Q (ps)", "D to Q (ps)", "Divider (GHz)", "CLK slew (ps)", "Tail at crossing (%)"):
        assert heading in page


def test_latch_liberty_entries():
    """Edge arcs carry their clock edge, and the checks are the worse of the data pin's two edges at the
    nominal slew (24 ps set up, -9 ps hold in the typical case; the slow case is 1.5 times as long)."""
    page = render_latch()
    assert "typ_1p20V_27C    CLK rising to Q  74.04             76.04" in page
    assert "typ_1p20V_27C    D to Q           52.65             54.65" in page
    assert "typ_1p20V_27C    Setup of D against CLK falling  24" in page
    assert "typ_1p20V_27C    Hold of D against CLK falling   -9" in page
    assert "slow_1p08V_125C  CLK high pulse width            67.5" in page
    assert "C at CLK_N (fF)" in page


def test_latch_beside_the_kit_cell():
    """Areas from both LEF SIZEs and the goal's own figure; standing power is VDD times the tail."""
    page = render_latch()
    width, height = kit.lef_size(kit.stdcell_lef_path(), "MACRO", "sg13g2_dlhq_1")
    assert f"sg13g2_dlhq_1 {width:g} um by {height:g} um ({width * height:.2f} um2)" in page
    assert "elvane_cmllat_2 is 41.76 um by 3.78 um (157.85 um2)" in page
    assert f"{157.8528 / (width * height):.2f} times" in page
    assert "divides by 32.7 um2" in page
    assert "typ_1p20V_27C    27        43.56          66.65          162.5                         249.7          0.405" in page
    assert f"{1.08 * 180.45:.4g}" in page


def test_latch_without_a_kit_table_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no kit table"):
        render_latch(kit_table=None)
    with pytest.raises(characterise.CharacteriseError, match="no table"):
        render_latch(kit_table="missing_kit.csv")


@pytest.mark.parametrize("drop, message", [(None, "has no row of elvane_cmllat_2"), ("gate_q_ps", "lacks gate_q_ps")])
def test_latch_with_a_broken_kit_table_fails(tmp_path, drop, message):
    lines = (CASES / "elvane_cmllat_2_kit.csv").read_text().splitlines()
    if drop is None:
        lines = [line.replace(",27,", ",26,") for line in lines]
    else:
        cut = lines[1].split(",").index(drop)
        lines = [lines[0], *(",".join(field for k, field in enumerate(line.split(",")) if k != cut) for line in lines[1:])]
    (tmp_path / "broken_kit.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match=message):
        datasheet.render("elvane_cmllat_2", CASES / "elvane_cmllat_2.csv", CASES / "elvane_cmllat_2.lef", LATCH_SCHEMATIC,
                         "picture.png", libraries=LATCH_LIBRARIES, kit_table=tmp_path / "broken_kit.csv")


def test_latch_table_missing_a_column_fails(tmp_path):
    lines = (CASES / "elvane_cmllat_2.csv").read_text().splitlines()
    cut = lines[1].split(",").index("d_q_ps")
    (tmp_path / "table.csv").write_text("\n".join(",".join(field for k, field in enumerate(line.split(",")) if k != cut)
                                                  for line in lines[1:]) + "\n")
    with pytest.raises(DatasheetError, match="lacks d_q_ps"):
        datasheet.render("elvane_cmllat_2", tmp_path / "table.csv", CASES / "elvane_cmllat_2.lef", LATCH_SCHEMATIC,
                         "picture.png", libraries=LATCH_LIBRARIES, kit_table=CASES / "elvane_cmllat_2_kit.csv")


def test_latch_kit_lef_missing_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(DatasheetError, match="ihp-sg13g2"):
        render_latch()


@pytest.mark.parametrize("goals, message", [("", "0 area goals"), ("two_goals", "2 area goals")])
def test_area_goal_must_be_one(tmp_path, goals, message):
    text = 'kind = "cells"\n'
    if goals:
        text += '[[goal]]\nfigure = "a"\nvalue = "elvane_cmllat_2.area_um2 / 32.7"\n' * 2
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.area_goal("elvane_cmllat_2", tmp_path / "limits.toml")
    assert datasheet.area_goal("elvane_cmllat_2") == 32.7
