from pathlib import Path

import pytest

from elvane import datasheet, kit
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
