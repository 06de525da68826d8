from pathlib import Path

import pytest

from elvane import cdl

CASES = Path(__file__).parent / "cases" / "cdl"
SECPROT = Path(__file__).parents[1] / "cells" / "elvane_secprot" / "elvane_secprot.cdl"


def test_secprot_schematic():
    cell = cdl.read(SECPROT, "elvane_secprot")
    assert cell.ports == ["PAD", "CORE", "VDD", "VSS"]
    resistor = cell.device("XR1")
    assert resistor.model == "rsil"
    assert resistor.nodes == ["PAD", "MID", "VSS"]
    assert cell.device("XR2").nodes == ["MID", "CORE", "VSS"]
    assert resistor.size("w") == pytest.approx(2.0)
    assert resistor.size("l") == pytest.approx(13.13)
    assert cell.device("XD1").nodes == ["VSS", "CORE"]
    assert cell.device("XD2").nodes == ["CORE", "VDD"]


def test_continuation_and_units():
    cell = cdl.read(CASES / "continued.cdl", "two")
    assert cell.device("XR1").size("l") == pytest.approx(5.5)
    assert cell.device("XR2").size("w") == pytest.approx(0.5)
    assert cell.device("XR2").size("l") == pytest.approx(0.7)


@pytest.mark.parametrize("text, length", [("1u", 1.0), ("500n", 0.5), ("2e-6", 2.0), ("0.25", 250000.0)])
def test_lengths(text, length):
    assert cdl.to_microns(text) == pytest.approx(length)


@pytest.mark.parametrize("case, message", [
    ("no_ends.cdl", "no .ENDS"),
    ("bad_param.cdl", "cannot read parameter"),
    ("stray_line.cdl", "cannot read line"),
])
def test_garbled_schematic_fails(case, message):
    with pytest.raises(cdl.SchematicError, match=message):
        cdl.read(CASES / case, "elvane_secprot")


def test_garbled_length_fails():
    cell = cdl.read(CASES / "bad_length.cdl", "elvane_secprot")
    with pytest.raises(cdl.SchematicError, match="cannot read length"):
        cell.device("XR1").size("l")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(cdl.SchematicError, match="missing"):
        cdl.read(tmp_path / "none.cdl", "elvane_secprot")
    with pytest.raises(cdl.SchematicError, match="no subcircuit nokit_cell"):
        cdl.read(SECPROT, "nokit_cell")
    cell = cdl.read(SECPROT, "elvane_secprot")
    with pytest.raises(cdl.SchematicError, match="no device XR9"):
        cell.device("XR9")
    with pytest.raises(cdl.SchematicError, match="no parameter m"):
        cell.device("XR1").size("m")
