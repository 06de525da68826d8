import dataclasses
import re
import tomllib
from pathlib import Path

import pytest

from elvane import kit, slice, tiler
from elvane.kit import KitError
from elvane.tiler import TilerError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "tiler"
CELLS_LEF = CASES / "cells.lef"
VIAS_LEF = CASES / "vias.lef"
# two pitches of 4.8 um hold exactly 20 sites
PITCH = 4.8
TRACKS = {"Metal2": 0.48, "Metal4": 0.48}
LANE = ROOT / "blocks" / "elvane_lane" / "elvane_lane.toml"
LANE_LEFS = sorted((ROOT / "views" / "lef").glob("*.lef")) + [kit.stdcell_lef_path()]


def description(name):
    return tiler.parse_block(tomllib.loads((CASES / "blocks.toml").read_text())[name])


def macros(block, paths=(CELLS_LEF,)):
    cells = {entry.cell for row in block.rows for entry in row.entries}
    return {cell: tiler.read_macro(paths, cell) for cell in cells}


def tile(name, pitch=PITCH, spine=None):
    block = description(name)
    if spine is not None:
        block = dataclasses.replace(block, spine=tiler.nm(spine))
    return tiler.tile(block, macros(block), pitch, TRACKS)


# Pad pitch

def test_pad_pitch_of_kit():
    assert tiler.pad_pitch() == 80.0


def test_pad_pitch_of_small_lef():
    # another pad of 80 um comes first in this LEF
    assert tiler.pad_pitch(CASES / "pad_75.lef") == 75.0


@pytest.mark.parametrize("case, message", [
    ("pad_missing_macro.lef", "no MACRO sg13g2_IOPadIn"),
    ("pad_absent.lef", "is missing"),
    ("pad_garbled.lef", "does not parse"),
])
def test_bad_pad_lef(case, message):
    with pytest.raises(KitError, match=message):
        tiler.pad_pitch(CASES / case)


def test_pad_pitch_of_unknown_kit():
    with pytest.raises(KitError, match="kit nokit is missing"):
        tiler.pad_pitch(kit_name="nokit")


def test_command_stops_on_missing_pad_lef(tmp_path, capsys):
    status = tiler.main([str(LANE), str(tmp_path / "out.def"), *map(str, LANE_LEFS),
                         "--io-lef", str(CASES / "pad_absent.lef")])
    assert status == 1
    assert "pad_absent.lef" in capsys.readouterr().err
    assert not (tmp_path / "out.def").exists()


# Cell LEF

def test_read_macro():
    macro = tiler.read_macro([CELLS_LEF], "test_cml")
    assert (macro.width, macro.height) == (1920, 3780)
    assert macro.cml
    assert macro.pins["A"] == [("Metal2", (860, 2250, 1060, 3300))]
    assert not tiler.read_macro([CELLS_LEF], "test_inv").cml


def test_rect_corners_in_either_order():
    ordered = tiler.read_macro([CELLS_LEF], "test_cml").pins["A"]
    assert tiler.read_macro([CELLS_LEF], "test_reversed_rect").pins["A"] == ordered


def test_read_macro_from_second_lef():
    macro = tiler.read_macro([CASES / "pad_75.lef", CELLS_LEF], "test_inv")
    assert macro.width == 1440


@pytest.mark.parametrize("paths, message", [
    ([CELLS_LEF], "no LEF of .* has MACRO test_absent"),
    ([CASES / "cells_absent.lef"], "is missing"),
])
def test_missing_macro(paths, message):
    with pytest.raises(TilerError, match=message):
        tiler.read_macro(paths, "test_absent")


@pytest.mark.parametrize("case, message", [
    ("cells_garbled.lef", "does not parse"),
    ("cells_unended_pin.lef", "does not end pin A"),
])
def test_garbled_cell_lef(case, message):
    with pytest.raises(TilerError, match=message):
        tiler.read_macro([CASES / case], "test_cml")


# Block description

def test_read_block_of_lane():
    block = tiler.read_block(LANE)
    assert block.design == "elvane_lane"
    assert [row.flip for row in block.rows] == [False, True, False, True]


@pytest.mark.parametrize("case, message", [
    ("block_absent.toml", "is missing"),
    ("block_garbled.toml", "does not parse"),
])
def test_bad_block_file(case, message):
    with pytest.raises(TilerError, match=message):
        tiler.read_block(CASES / case)


@pytest.mark.parametrize("name, message", [
    ("unknown_key", "unknown keys height"),
    ("no_rows", "no row"),
    ("flip_as_text", "row 0 flip is 'yes', not a bool"),
    ("pin_on_side_edge", "edge is 'left'"),
    ("spine_without_x", "spine has no x"),
    ("spine_x_as_text", "spine x is '5.76', not a int or float"),
    ("spine_below_zero", "spine x is -0.48, below 0"),
])
def test_bad_block_description(name, message):
    with pytest.raises(TilerError, match=message):
        description(name)


# Rows

def test_full_rows():
    plan = tile("full")
    assert (plan.width, plan.row_sites, plan.site_width) == (9600, 20, 480)
    assert plan.height == 2 * 840 + 2 * 3780
    assert plan.rows == (("ROW_0", 840, "N"), ("ROW_1", 4620, "FS"))
    places = {one.instance: (one.x, one.y, one.orient) for one in plan.placed}
    assert places["bias"] == (0, 840, "N")
    assert places["buffer"] == (4800, 840, "N")
    assert places["fill_2"] == (9120, 840, "N")
    assert places["buffer_1"] == (4800, 4620, "FS")
    assert places["inverter_1"] == (8160, 4620, "FS")


@pytest.mark.parametrize("pitch", [PITCH, 4.9])
def test_row_one_site_over_full(pitch):
    # 4.9 um pitches leave 20.4 sites, of which the row holds 20
    assert tile("full", pitch).row_sites == 20
    for name in ("over_by_one", "over_by_one_at_site"):
        with pytest.raises(TilerError, match="row 0 is over-full: .* ends at site 21, and the row holds 20"):
            tile(name, pitch)


@pytest.mark.parametrize("name, message", [
    ("overlap", "inverter at site 9 overlaps the cell before, which ends at site 10"),
    ("tall_cell", r"tall \(test_tall\) is two rows high, and row 0 is the last row"),
    ("three_row_cell", "test_three_rows is 11.34 um high, not one or two rows of 3.78 um"),
    ("row_and_half_cell", "test_row_and_half is 5.67 um high, not one or two rows"),
    ("empty_row", "row 1 holds no cell"),
    ("narrow_cell", "not a whole number"),
    ("twice", "inverter is placed twice"),
])
def test_bad_rows(name, message):
    with pytest.raises(TilerError, match=message):
        tile(name)


def test_cell_without_lef():
    block = description("full")
    known = macros(block)
    del known["test_inv"]
    with pytest.raises(TilerError, match="no LEF of cell test_inv"):
        tiler.tile(block, known, PITCH, TRACKS)


# CML runs

@pytest.mark.parametrize("name, instance", [
    ("cml_without_bias", "buffer"),
    ("cml_after_kit_cell", "buffer"),
    ("cml_one_site_apart", "buffer"),
])
def test_cml_run_without_bias(name, instance):
    with pytest.raises(TilerError, match=f"{instance} .* starts a CML run that does not start at elvane_bias"):
        tile(name)


@pytest.mark.parametrize("name", ["cml_meets_cml", "second_run_with_bias", "full"])
def test_cml_run_fed_by_bias(name):
    assert tile(name).placed


# Spine via

def test_read_via_of_kit():
    via = tiler.read_via(kit.tech_lef_path(), tiler.SPINE_VIA)
    assert via.shapes == {"Metal3": (-145, -105, 145, 105), "Via3": (-95, -95, 95, 95),
                          "Metal4": (-100, -145, 100, 145)}


@pytest.mark.parametrize("path, name, message", [
    (VIAS_LEF, "test_absent", "has no VIA test_absent"),
    (CASES / "vias_absent.lef", "Via3_XY", "is missing"),
    (CASES / "via_unended.lef", "test_unended", "does not end VIA test_unended"),
    (VIAS_LEF, "test_rect_first", "RECT before any LAYER"),
    (VIAS_LEF, "test_short_rect", "does not parse"),
    (VIAS_LEF, "test_two_cuts", "more than one RECT on Via3"),
])
def test_bad_via(path, name, message):
    with pytest.raises(TilerError, match=message):
        tiler.read_via(path, name)


def test_spine_via_without_metal4():
    block = description("spine_lane")
    via = tiler.read_via(VIAS_LEF, "test_no_metal4")
    with pytest.raises(TilerError, match="via test_no_metal4 has no Metal4"):
        tiler.tile(block, macros(block), PITCH, TRACKS, via)


# Spine

def test_spine_joins_rows():
    spine = tile("spine_lane").spine
    assert (spine.net, spine.x, spine.width, spine.via) == ("VBN", 5760, 200, "Via3_XY")
    # the track lies on the middle line of the flipped row too
    assert spine.landings == (1890, 3780 + 1890)
    assert spine.instances == ("bias", "buffer", "buffer_1")


# The run of row 0 spans 0 to 6.72 um and that of row 1 4.8 to 6.72 um, and the Via3's
# Metal3 reaches 0.145 um either side of the spine: 4.945 and 6.575 um are the limits.
@pytest.mark.parametrize("x", [4.945, 6.48, 6.575])
def test_spine_within_runs(x):
    assert tile("spine_lane", spine=x).spine.x == tiler.nm(x)


@pytest.mark.parametrize("x, row", [(4.94, 1), (6.58, 0), (6.96, 0)])
def test_spine_past_runs(x, row):
    with pytest.raises(TilerError, match=re.escape(f"row {row}: no CML run lies under the spine at x = {x} um")):
        tile("spine_lane", spine=x)


def test_spine_over_abutment():
    assert tile("spine_over_abutment").spine.instances == ("bias", "buffer", "long")


def test_spine_on_thin_track():
    with pytest.raises(TilerError, match="row 1: no CML run lies under the spine"):
        tile("spine_on_thin_track")


def test_spine_off_grid():
    with pytest.raises(TilerError, match="5.762 um is off the 5 nm manufacturing grid"):
        tile("spine_lane", spine=5.762)


def test_spine_on_one_row():
    with pytest.raises(TilerError, match="needs at least two rows to join, and the block has 1"):
        tile("spine_on_one_row")


@pytest.mark.parametrize("name, message", [
    ("spine_with_two_biases", r"fed by 2 elvane_bias \(bias, bias_1\), not exactly one"),
    ("spine_without_bias", r"fed by 0 elvane_bias \(none\), not exactly one"),
])
def test_spine_fed_by_one_bias(name, message):
    with pytest.raises(TilerError, match=message):
        tile(name)


def test_run_off_spine_without_bias():
    with pytest.raises(TilerError, match=r"row 0: buffer_2 \(test_cml\) at site 17 starts a CML run that does not "
                                         r"start at elvane_bias, and no spine lands on it"):
        tile("run_off_spine")


@pytest.mark.parametrize("name, x, fed", [
    ("runs_long_first", 5.76, ("long_bias", "long_0", "long_1")),
    ("runs_long_first", 12.0, ("short_bias", "short_0")),
    ("runs_short_first", 5.76, ("short_bias", "short_0")),
    ("runs_short_first", 12.0, ("long_bias", "long_0", "long_1")),
])
def test_spine_picks_run_under_it(name, x, fed):
    assert tile(name, spine=x).spine.instances == fed + ("row1_0", "row1_1")


# Two-row cells

def moved(block, row, instance, **changes):
    """BLOCK with the entry INSTANCE of ROW changed."""
    entries = tuple(dataclasses.replace(entry, **changes) if entry.instance == instance else entry
                    for entry in block.rows[row].entries)
    rows = list(block.rows)
    rows[row] = dataclasses.replace(rows[row], entries=entries)
    return dataclasses.replace(block, rows=tuple(rows))


def flipped(block, row, flip):
    rows = list(block.rows)
    rows[row] = dataclasses.replace(rows[row], flip=flip)
    return dataclasses.replace(block, rows=tuple(rows))


def tile_block(block, spine=None):
    if spine is not None:
        block = dataclasses.replace(block, spine=tiler.nm(spine))
    return tiler.tile(block, macros(block), PITCH, TRACKS)


def test_two_row_cell_placed():
    plan = tile("two_rows")
    assert plan.rows == (("ROW_0", 840, "N"), ("ROW_1", 4620, "FS"))
    places = {one.instance: (one.x, one.y, one.orient) for one in plan.placed}
    assert places["tall"] == (4800, 840, "N")
    assert places["buffer_1"] == (2880, 4620, "FS")
    # buffer_1 and buffer_2 abut the two-row cell exactly in row 1
    assert plan.sites == (((0, 10, "bias"), (10, 16, "tall"), (16, 20, "buffer")),
                          ((6, 10, "buffer_1"), (10, 16, "tall"), (16, 20, "buffer_2")))
    assert plan.height == 2 * 840 + 2 * 3780
    # A at 1.34 to 1.54 um in the cell
    assert {pin.name: pin.x for pin in plan.pins} == {"A": 6240}


def test_write_def_with_two_row_cell(tmp_path):
    text = tiler.write_def(tile("two_rows"), tmp_path / "two_rows.def").read_text()
    assert "ROW ROW_0 CoreSite 0 840 N DO 20 BY 1 STEP 480 0 ;" in text
    assert "ROW ROW_1 CoreSite 0 4620 FS DO 20 BY 1 STEP 480 0 ;" in text
    assert "COMPONENTS 5 ;" in text
    assert "- tall test_cml_two_rows + FIXED ( 4800 840 ) N ;" in text


def test_command_counts_both_rows(tmp_path, capsys):
    # 10 sites of bias and 6 of the two-row cell in row 0, and its 6 again in row 1
    assert tiler.main([str(CASES / "block_two_rows.toml"), str(tmp_path / "out.def"), str(CELLS_LEF),
                       "--io-lef", str(CASES / "pad_75.lef")]) == 0
    assert "2 instances on 22 sites" in capsys.readouterr().out


@pytest.mark.parametrize("instance, site", [("buffer_1", 7), ("buffer_2", 15)])
def test_upper_row_overlaps_two_row_cell_by_one_site(instance, site):
    block = moved(description("two_rows"), 1, instance, site=site)
    with pytest.raises(TilerError, match=rf"row 1: {instance} at site {site} ends at site {site + 4} and overlaps "
                                         r"tall \(test_cml_two_rows\) from row 0, which is two rows high and "
                                         r"takes sites 10 to 16 of row 1"):
        tile_block(block)


def test_upper_row_cell_abuts_the_cell_listed_before():
    """buffer_2 names no site, so it abuts buffer_1 at site 10, where the two-row cell stands."""
    block = moved(description("two_rows"), 1, "buffer_2", site=None)
    with pytest.raises(TilerError, match="buffer_2 at site 10 ends at site 14 and overlaps tall"):
        tile_block(block)


def test_two_row_cell_under_unflipped_row():
    with pytest.raises(TilerError, match=r"row 1 must be flipped to take the upper half of tall \(test_cml_two_rows\) "
                                         r"from row 0"):
        tile_block(flipped(description("two_rows"), 1, False))


def test_two_row_cell_in_flipped_row():
    block = flipped(flipped(description("two_rows"), 0, True), 1, False)
    with pytest.raises(TilerError, match=r"row 0: tall \(test_cml_two_rows\) is two rows high, so it stands in a row "
                                         r"that is not flipped, and row 0 is flipped"):
        tile_block(block)


def test_two_row_cell_in_last_row():
    with pytest.raises(TilerError, match=r"row 2: tall \(test_cml_two_rows\) is two rows high, and row 2 is the last "
                                         r"row, so no row above takes its upper half"):
        tile("two_rows_in_last_row")


def test_spine_lands_on_upper_track():
    spine = tile("two_rows_spine").spine
    assert spine.landings == (1890, 3780 + 1890)
    assert spine.instances == ("bias", "tall", "buffer")


# The two-row cell spans 4.8 to 7.68 um, and row 0 is one run from 0 to 9.6 um, so the
# upper track alone sets the limits 4.945 and 7.535 um.
@pytest.mark.parametrize("x", [4.945, 7.535])
def test_spine_within_upper_track(x):
    assert tile("two_rows_spine", spine=x).spine.landings == (1890, 5670)


@pytest.mark.parametrize("x", [4.94, 7.54])
def test_spine_past_upper_track(x):
    with pytest.raises(TilerError, match=re.escape(f"row 1: no CML run lies under the spine at x = {x} um")):
        tile("two_rows_spine", spine=x)


def test_spine_on_two_row_cell_without_upper_track():
    block = moved(description("two_rows_spine"), 0, "tall", cell="test_cml_two_rows_low")
    with pytest.raises(TilerError, match="row 1: no CML run lies under the spine at x = 6.24 um"):
        tile_block(block)


# In row 1 the spine lands on buffer_2 at 8.64 um or on buffer_1 at 3.84 um, and the run
# reaches the other buffer through the two-row cell.
@pytest.mark.parametrize("x", [8.64, 3.84])
def test_run_continues_across_two_row_cell(x):
    assert tile("two_rows", spine=x).spine.instances == ("bias", "tall", "buffer", "buffer_1", "buffer_2")


@pytest.mark.parametrize("spine", [None, 8.64])
def test_run_one_site_short_of_two_row_cell(spine):
    block = moved(description("two_rows"), 1, "buffer_1", site=5)
    with pytest.raises(TilerError, match=r"row 1: buffer_1 \(test_cml\) at site 5 starts a CML run that does not "
                                         r"start at elvane_bias"):
        tile_block(block, spine)


def test_run_fed_through_two_row_cell():
    """Without a spine, the run of row 1 takes its bias from row 0 through the two-row cell."""
    plan = tile("two_rows")
    assert plan.spine is None and len(plan.placed) == 5


def test_runs_joined_to_two_biases():
    with pytest.raises(TilerError, match=r"the CML runs that two-row cells join to the run of bias are fed by 2 "
                                         r"elvane_bias \(bias, bias_1\), not exactly one"):
        tile("two_rows_two_biases")


def test_spine_meets_second_bias_through_two_row_cell():
    with pytest.raises(TilerError, match=r"fed by 2 elvane_bias \(bias, bias_1\), not exactly one"):
        tile("two_rows_two_biases", spine=6.24)


def test_two_row_cell_fed_from_above():
    plan = tile("two_rows_fed_from_above")
    assert plan.spine.instances == ("bias", "buffer", "buffer_1")
    assert plan.sites[1] == ((0, 4, "buffer_1"), (7, 17, "bias_1"), (17, 23, "tall"))


# Block pins

def test_pins_line_up_with_cell_pins():
    plan = tile("full")
    pins = {pin.name: pin for pin in plan.pins}
    assert (pins["A"].x, pins["A"].y, pins["A"].box) == (5760, 0, (-100, 0, 100, 720))
    assert (pins["A_1"].x, pins["A_1"].y, pins["A_1"].box) == (5760, plan.height, (-100, -720, 100, 0))
    assert pins["A"].direction == "INPUT"


def test_pin_of_two_rects_in_both_orders():
    # Y spans 0.0 to 1.5 um, so its middle at 0.75 um falls on the track at 0.96;
    # either rect alone would give 0 or 1.44
    pins = {pin.name: pin.x for pin in tile("two_rects").pins}
    assert pins == {"LOW_FIRST": 960, "HIGH_FIRST": 1920 + 960}


@pytest.mark.parametrize("name, message", [
    ("pins_on_one_track", "VREF_AGAIN falls on the Metal2 track"),
    ("pin_at_unknown_instance", "lines up with buffer, which is not placed"),
    ("pin_at_unknown_pin", "bias .* has no pin A"),
])
def test_bad_pins(name, message):
    with pytest.raises(TilerError, match=message):
        tile(name)


def test_pin_track_from_tech_lef():
    block = description("full")
    plan = tiler.tile(block, macros(block), PITCH)
    assert kit.lef_pitch(kit.tech_lef_path(), "Metal2") == 0.48
    assert {pin.name: pin.x for pin in plan.pins}["A"] == 5760


# DEF

def test_write_def(tmp_path):
    path = tiler.write_def(tile("full"), tmp_path / "block" / "full.def")
    text = path.read_text()
    assert "DESIGN test_full ;" in text
    assert "DIEAREA ( 0 0 ) ( 9600 9240 ) ;" in text
    assert "ROW ROW_1 CoreSite 0 4620 FS DO 20 BY 1 STEP 480 0 ;" in text
    assert "- inverter_1 test_inv + FIXED ( 8160 4620 ) FS ;" in text
    assert "COMPONENTS 9 ;" in text
    assert "+ PORT + LAYER Metal2 ( -100 -720 ) ( 100 0 )\n  + FIXED ( 5760 9240 ) N ;" in text
    assert "SPECIALNETS" not in text
    assert text.rstrip().endswith("END DESIGN")


def test_write_def_with_spine(tmp_path):
    text = tiler.write_def(tile("spine_lane"), tmp_path / "spine.def").read_text()
    assert ("END PINS\n"
            "SPECIALNETS 1 ;\n"
            "- VBN ( bias VBN ) ( buffer VBN ) ( buffer_1 VBN ) + USE SIGNAL\n"
            "  + ROUTED Metal4 200 ( 5760 1890 ) ( * 5670 )\n"
            "  NEW Metal3 0 ( 5760 1890 ) Via3_XY\n"
            "  NEW Metal3 0 ( 5760 5670 ) Via3_XY ;\n"
            "END SPECIALNETS\n"
            "END DESIGN\n") in text


# The lane

def test_lane_floorplan(tmp_path):
    plan = tiler.floorplan(LANE, tmp_path / "lane.def", LANE_LEFS)
    assert plan.width == 2 * 80000
    assert plan.row_sites == 333
    assert slice.SITE_WIDTH == 0.48
    sites = {one.instance: one.macro.width // plan.site_width for one in plan.placed}
    # elvane_bias and one elvane_cmlbuf_2 fill 321 of the 333 sites, and two buffers 86
    assert sites["bias"] + sites["row0_buffer"] == 321
    assert sites["row1_buffer0"] + sites["row1_buffer1"] == 86
    # the latch is two rows high and takes sites 238 to 299 of rows 2 and 3, under the spine at 128.16 um
    latch = next(one for one in plan.placed if one.instance == "row2_latch")
    assert (latch.x, latch.y, latch.orient, latch.macro.height) == (238 * 480, 840 + 2 * 3780, "N", 2 * 3780)
    assert plan.rows[2:] == (("ROW_2", 840 + 2 * 3780, "N"), ("ROW_3", 840 + 3 * 3780, "FS"))
    assert plan.sites[2] == ((195, 238, "row2_clock_buffer"), (238, 299, "row2_latch"))
    assert plan.sites[3] == ((238, 299, "row2_latch"),)
    assert [one.instance for one in plan.placed if one.macro.name == tiler.BIAS_CELL] == ["bias"]
    assert plan.spine.instances == ("bias", "row0_buffer", "row1_buffer0", "row1_buffer1", "row2_clock_buffer",
                                    "row2_latch")
    assert plan.spine.landings == tuple(840 + row * 3780 + 1890 for row in range(4))
    assert {pin.name for pin in plan.pins} == {"A", "A_N", "CLK", "CLK_N", "Y", "Y_N", "VREF", "LPBK", "LPBK_N"}


# Block pins hold the least Metal2 area by themselves

def test_pin_length_at_the_least_area():
    """0.144 um2 over 0.2 um is exactly 0.72 um; a hair more area takes the next 10 nm step."""
    assert kit.rule("Mn.d") == 0.144
    assert tiler._pin_length(100, 840) == 720
    assert tiler._pin_length(100, 840, 0.1441) == 730


def test_pin_length_just_fits_the_margin():
    assert tiler._pin_length(100, 720) == 720
    with pytest.raises(TilerError, match="margin is 0.71 um"):
        tiler._pin_length(100, 710)


def test_lane_pins_meet_the_least_area(tmp_path):
    plan = tiler.floorplan(LANE, tmp_path / "lane.def", LANE_LEFS)
    for pin in plan.pins:
        left, bottom, right, top = pin.box
        assert (right - left) * (top - bottom) >= kit.rule("Mn.d") * tiler.DEF_UNITS ** 2


# The block's script refuses a two-row cell in the wrong pair of rows

def route_floorplan(tmp_path, flip):
    """route.tcl on the lane's floorplan, in a folder of its own, with rows 2 and 3 as the tiler
    writes them or flipped the other way; gives OpenROAD's exit code and output."""
    import os
    import shutil
    import subprocess
    (tmp_path / "build" / "block").mkdir(parents=True)
    shutil.copytree(ROOT / "blocks", tmp_path / "blocks")
    (tmp_path / "build" / "lef").mkdir()
    for path in (ROOT / "views" / "lef").glob("*.lef"):
        shutil.copy(path, tmp_path / "build" / "lef")
    floorplan = tmp_path / "build" / "block" / "elvane_lane_floorplan.def"
    tiler.floorplan(LANE, floorplan, LANE_LEFS)
    text = floorplan.read_text()
    if flip:
        text = re.sub(r"^(ROW ROW_2 CoreSite 0 \d+) N ", r"\1 FS ", text, flags=re.M)
        text = re.sub(r"^(ROW ROW_3 CoreSite 0 \d+) FS ", r"\1 N ", text, flags=re.M)
    floorplan.write_text(text)
    done = subprocess.run(["openroad", "-exit", "-no_init", "blocks/elvane_lane/route.tcl"], cwd=tmp_path,
                          capture_output=True, text=True, env=os.environ | {"FLOW_HOME": os.environ.get("FLOW_HOME", "")})
    return done.returncode, done.stdout + done.stderr


def test_route_refuses_a_two_row_cell_on_a_flipped_row(tmp_path):
    code, output = route_floorplan(tmp_path, flip=True)
    assert code != 0
    assert "row2_latch (elvane_cmllat_2) is two rows high and must stand unflipped" in output
