import os
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from elvane import kit
from elvane.kit import KitError

CASES = Path(__file__).parent / "cases" / "kit"


# Finding the kit

@pytest.mark.parametrize("value", [None, ""])
def test_unset_pdk_root(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.kit_root()
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.layer("Metal1")


def test_pdk_root_not_a_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(KitError, match="not a folder"):
        kit.kit_root()


def test_unknown_kit():
    with pytest.raises(KitError, match="kit nokit is missing"):
        kit.kit_root("nokit")
    with pytest.raises(KitError, match="nokit"):
        kit.layer("Metal1", kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        kit.pad_pitch(kit="nokit")


def test_missing_kit_files(monkeypatch, tmp_path):
    (tmp_path / kit.KIT).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="sg13g2.map"):
        kit.layer("Metal1")
    with pytest.raises(KitError, match="sg13g2_tech_default.json"):
        kit.rule("M1_b")
    with pytest.raises(KitError, match="sg13g2_io.lef"):
        kit.pad_pitch()
    with pytest.raises(KitError, match="sg13g2_stdcell.gds"):
        kit.label_layer("Metal1")
    with pytest.raises(KitError, match="libs.tech/klayout/python"):
        kit.load_pcell_library()
    with pytest.raises(KitError, match=r"\.spiceinit"):
        kit.spiceinit_path()


def test_kit_paths():
    assert (kit.ngspice_models_path() / "cornerMOSlv.lib").is_file()
    assert "osdi" in kit.spiceinit_path().read_text()
    assert (kit.magic_tech_path() / "ihp-sg13g2.tech").is_file()
    assert kit.stdcell_lef_path().name == "sg13g2_stdcell.lef"
    assert kit.tech_lef_path().name == "sg13g2_tech.lef"
    python, api = kit.klayout_python_paths()
    assert (python / "sg13g2_pycell_lib").is_dir()
    assert (api / "cni").is_dir()


def test_pcell_library():
    library = kit.load_pcell_library()
    assert library.name() == "SG13_dev"
    assert {"rsil", "rppd", "dantenna", "dpantenna", "nmos"} <= set(library.layout().pcell_names())


# Layers

@pytest.mark.parametrize("name, purpose, numbers", [
    ("Metal1", "drawing", (8, 0)),
    ("Metal1", "pin", (8, 2)),
    ("Metal1", "text", (8, 25)),
    ("Metal2", "pin", (10, 2)),
    ("Metal3", "drawing", (30, 0)),
    ("Via1", "drawing", (19, 0)),
    ("TopMetal2", "drawing", (134, 0)),
])
def test_layer_from_map(name, purpose, numbers):
    assert kit.layer(name, purpose) == numbers


@pytest.mark.parametrize("name, numbers", [
    ("Activ", (1, 0)), ("GatPoly", (5, 0)), ("Cont", (6, 0)), ("pSD", (14, 0)),
    ("nSD", (7, 0)), ("NWell", (31, 0)), ("EXTBlock", (111, 0)), ("RES", (24, 0)),
    ("SalBlock", (28, 0)), ("Recog", (99, 0)), ("TEXT", (63, 0)), ("PolyRes", (128, 0)),
])
def test_layer_from_properties(name, numbers):
    assert kit.layer(name) == numbers


def test_map_and_properties_agree():
    mapped = kit.read_layer_map(kit.layer_map_path())
    named = kit.read_layer_properties(kit.layer_properties_path())
    shared = set(mapped) & set(named)
    assert ("Metal1", "pin") in shared
    assert {key: mapped[key] for key in shared} == {key: named[key] for key in shared}


@pytest.mark.parametrize("name, purpose", [("Metal9", "drawing"), ("Metal1", "nonsense"), ("metal1", "drawing")])
def test_unknown_layer(name, purpose):
    with pytest.raises(KitError, match=f"no layer {name}.{purpose}"):
        kit.layer(name, purpose)


@pytest.mark.parametrize("case, message", [
    ("map_bad_line.map", "line 3 does not parse"),
    ("map_unknown_kind.map", "unknown kind WIRE"),
    ("map_twice.map", "gives Metal1.pin twice"),
])
def test_garbled_map(case, message):
    with pytest.raises(KitError, match=message):
        kit.read_layer_map(CASES / case)


def test_label_layer():
    assert kit.label_purpose() == "text"
    assert kit.label_layer("Metal1") == (8, 25)
    assert kit.label_layer("Metal2") == (10, 25)


# Rule values

@pytest.mark.parametrize("name, value", [("M1_b", 0.18), ("M1.b", 0.18), ("NW.d", 0.31), ("EXTB.c", 0.31)])
def test_rule(name, value):
    assert kit.rule(name) == value


def test_unknown_rule():
    with pytest.raises(KitError, match="no DRC rule M1.zz"):
        kit.rule("M1.zz")


def test_rule_without_number():
    # the kit's own table gives LBE.h as text
    with pytest.raises(KitError, match="no number"):
        kit.rule("LBE.h")


@pytest.mark.parametrize("case, message", [
    ("rules_garbled.json", "do not parse"),
    ("rules_no_table.json", "no drc_rules table"),
    ("rules_absent.json", "is missing"),
])
def test_garbled_rules(case, message):
    with pytest.raises(KitError, match=message):
        kit.rule("M1_b", path=CASES / case)


# Pad pitch

def test_pad_pitch_of_kit():
    assert kit.pad_pitch() == 80.0


def test_pad_pitch_of_other_lef():
    # an sg13g2_IOPadInOut4mA of 80 um comes first in this LEF
    assert kit.pad_pitch(CASES / "pad_90.lef") == 90.0


@pytest.mark.parametrize("case, message", [
    ("pad_absent.lef", "is missing"),
    ("pad_other_macro.lef", "no MACRO sg13g2_IOPadIn"),
    ("pad_bad_size.lef", "does not parse"),
    ("pad_bad_number.lef", "does not parse"),
    ("pad_no_size.lef", "0 SIZE statements"),
    ("pad_unended.lef", "does not end MACRO sg13g2_IOPadIn"),
])
def test_bad_pad_lef(case, message):
    with pytest.raises(KitError, match=message):
        kit.pad_pitch(CASES / case)


def test_pcell_library_loads_in_parallel(tmp_path):
    """The kit's library writes its modules under fixed names in the temporary folder, so
    loads that share that folder race for them. Four loads at once, in a shared TMPDIR."""
    environment = os.environ | {"TMPDIR": str(tmp_path)}
    command = [sys.executable, "-c", "from elvane import kit; kit.load_pcell_library()"]
    runs = [subprocess.Popen(command, env=environment, stderr=subprocess.PIPE, text=True) for _ in range(4)]
    failures = [run.communicate()[1] for run in runs if run.wait() != 0]
    assert not failures, failures[0]
    assert list(tmp_path.iterdir()) == []


def test_pcell_library_keeps_the_temporary_folder():
    before = tempfile.gettempdir()
    kit.load_pcell_library()
    assert tempfile.gettempdir() == before
