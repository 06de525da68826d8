import klayout.db as db
import pytest

from elvane import kit, slice
from elvane.kit import KitError

DBU = 0.001
WIDTH = 4.8


@pytest.fixture(scope="module")
def inverter():
    return slice.kit_cell_plan("sg13g2_inv_1")


@pytest.fixture(scope="module")
def latch():
    return slice.kit_cell_plan("sg13g2_dlhq_1")


def box(left, bottom, right, top):
    return db.Region(db.DBox(left, bottom, right, top).to_itype(DBU))


# Site and rails

def test_site():
    assert (slice.SITE_WIDTH, slice.SITE_HEIGHT) == slice.kit_site()
    assert slice.ROW_HEIGHT == slice.SITE_HEIGHT
    assert slice.WIDTH_STEP == slice.SITE_WIDTH


def test_rails(inverter, latch):
    half = slice.RAIL_WIDTH / 2
    for plan in (inverter, latch):
        assert plan.height == slice.ROW_HEIGHT
        assert plan.rail_width == pytest.approx(slice.RAIL_WIDTH)
        assert plan.rail_bottom == pytest.approx((slice.RAILS["VSS"] - half, slice.RAILS["VSS"] + half))
        assert plan.rail_top == pytest.approx((slice.RAILS["VDD"] - half, slice.RAILS["VDD"] + half))
    assert kit.layer(slice.RAIL_LAYER) == (8, 0)


def test_rail_band_found():
    metal = box(0, -0.22, 1.44, 0.22) + box(0.3, 0.22, 0.6, 1.2) + box(0, 3.56, 1.44, 4.0)
    outline = db.DBox(0, 0, 1.44, 3.78).to_itype(DBU)
    bands = slice._full_width_bands(metal.merged(), outline)
    assert bands == [(-220, 220), (3560, 4000)]


def test_rail_band_missing():
    # top metal stops short of the right edge
    metal = box(0, -0.22, 1.44, 0.22) + box(0, 3.56, 1.40, 4.0)
    outline = db.DBox(0, 0, 1.44, 3.78).to_itype(DBU)
    bands = slice._full_width_bands(metal.merged(), outline)
    assert slice._band_at(bands, 0, "case", "bottom") == (-220, 220)
    with pytest.raises(KitError, match="no full-width Metal1 rail on its top edge"):
        slice._band_at(bands, 3780, "case", "top")


def test_missing_kit_cell():
    with pytest.raises(KitError, match="no cell sg13g2_inv_0"):
        slice.kit_cell_plan("sg13g2_inv_0")


# NWell

def test_nwell(inverter):
    assert inverter.nwell_bottom == slice.NWELL_BOTTOM
    assert inverter.nwell_overhang == (slice.NWELL_SIDE_OVERHANG, slice.NWELL_SIDE_OVERHANG)
    assert inverter.nwell_top - inverter.height == pytest.approx(slice.NWELL_TOP_OVERHANG)


def test_lowest_nwell(latch):
    assert latch.nwell_bottom == 1.595
    assert slice.kit_lowest_nwell() == 1.595


# Side keep-out, as the slice table derives it

def test_nplus_activ_top():
    assert slice.NPLUS_ACTIV_TOP <= slice.kit_lowest_nwell() - kit.rule("NW.d")


def test_side_keepout(inverter):
    assert slice.SIDE_KEEPOUT >= max(inverter.nwell_overhang) + kit.rule("NW.d")


def test_extblock_side_space():
    largest = slice.kit_largest_overhang("psd_overhang")
    assert largest == 0.07
    assert slice.EXTBLOCK_SIDE_SPACE >= largest + kit.rule("EXTB.c")


def test_largest_overhang_either_side(inverter, latch):
    # sg13g2_dlhq_1 reaches 0.25 on its left and 0.30 on its right
    assert latch.nwell_overhang == (0.25, 0.30)
    assert slice.kit_largest_overhang("nwell_overhang") == 0.30
    assert slice.kit_largest_overhang("nwell_overhang", names=("sg13g2_inv_1",)) == 0.24


# Side keep-out against the neighbours' own shapes

def test_clearance_corner():
    # corner to corner, 0.3 um across and 1.0 um up
    area = box(0.5, 0, 4.3, 1.0)
    shapes = box(-0.2, 2.0, 1.0, 3.0)
    assert slice.clearance(area, shapes, 800, 4800, DBU) == pytest.approx((0.3**2 + 1.0**2) ** 0.5, abs=0.001)


@pytest.mark.parametrize("left, right", [(0.1, 0.3), (0.3, 0.1)])
def test_clearance_takes_wider_side(left, right):
    # either side of the neighbour may face the cell, because it may be flipped
    area = box(0.5, 0, 4.3, 3.0)
    shapes = box(-left, 0, 0.8 + right, 3.0)
    assert slice.clearance(area, shapes, 800, 4800, DBU) == pytest.approx(0.2)


def test_clearance_flipped_neighbour():
    # only the left edge is kept clear, and the neighbour's wide side faces it once flipped
    area = box(0.4, 0, 0.9, 3.0)
    shapes = box(-0.3, 0, 0.9, 3.0)
    assert slice.clearance(area, shapes, 800, 4800, DBU) == pytest.approx(0.1)


def test_clearance_overlap():
    area = box(0.2, 0, 4.6, 3.0)
    shapes = box(-0.3, 0, 1.1, 3.0)
    assert slice.clearance(area, shapes, 800, 4800, DBU) == 0.0


@pytest.mark.parametrize("name", slice.KIT_NEIGHBOURS)
def test_nwell_clearance(name):
    area = slice.nplus_activ_area(WIDTH)
    assert slice.kit_clearance(name, "NWell", area, WIDTH) >= kit.rule("NW.d")


@pytest.mark.parametrize("name", slice.KIT_NEIGHBOURS)
def test_extblock_clearance(name):
    area = slice.extblock_area(WIDTH)
    assert slice.kit_clearance(name, "pSD", area, WIDTH) >= kit.rule("EXTB.c")


def kit_cells():
    layout = kit.stdcell_layout()
    outline = layout.find_layer(*kit.layer("prBoundary", "boundary"))
    return [cell.name for cell in layout.each_cell() if not cell.bbox_per_layer(outline).empty()]


def test_nwell_clearance_every_kit_cell():
    area = slice.nplus_activ_area(WIDTH)
    short = {name: slice.kit_clearance(name, "NWell", area, WIDTH) for name in kit_cells()}
    assert {name: value for name, value in short.items() if value < kit.rule("NW.d")} == {}


def test_extblock_clearance_every_kit_cell():
    # twelve kit cells draw pSD past the side edge by more than 0.07 um, up to 0.30 um
    area = slice.extblock_area(WIDTH)
    short = {name: slice.kit_clearance(name, "pSD", area, WIDTH) for name in kit_cells()}
    assert {name: value for name, value in short.items() if value < kit.rule("EXTB.c")} == {}


# Bias track and pins

def test_bias_track():
    assert slice.BIAS_CENTRE == pytest.approx(1.89)
    layout = kit.stdcell_layout()
    for purpose in ("drawing", "pin"):
        index = layout.find_layer(*kit.layer(slice.BIAS_LAYER, purpose))
        assert index is None or all(cell.shapes(index).is_empty() for cell in layout.each_cell())


def test_track_pitches():
    for metal in slice.SIGNAL_PIN_LAYERS:
        assert slice.TRACK_PITCH[metal] == slice.kit_track_pitch(metal)
        kit.layer(metal, "pin")
    assert slice.DIFFERENTIAL_PIN_LAYER in slice.SIGNAL_PIN_LAYERS
    assert slice.DIFFERENTIAL_PIN_PITCH == slice.kit_track_pitch("Metal2")


# Keep-out across the rails, against flipped rows above and below

def test_rail_clearance_below_and_above():
    # a neighbour whose pSD runs 0.18 past its VSS edge and stops 0.18 short of its VDD edge
    area = box(0.6, 0.49, 4.2, 3.78 - 0.13)
    shapes = box(0.0, -0.18, 0.8, 3.6)
    assert slice.rail_clearance(area, shapes, 800, 3780, 4800, DBU, 480) == pytest.approx(0.31)


@pytest.mark.parametrize("bottom, top", [(0.48, 0.13), (0.49, 0.12)])
def test_rail_clearance_just_past(bottom, top):
    area = box(0.6, bottom, 4.2, 3.78 - top)
    shapes = box(0.0, -0.18, 0.8, 3.6)
    assert slice.rail_clearance(area, shapes, 800, 3780, 4800, DBU, 480) == pytest.approx(0.30)


def test_rail_clearance_overlap():
    area = box(0.6, 0.1, 4.2, 3.7)
    shapes = box(0.0, -0.18, 0.8, 3.6)
    assert slice.rail_clearance(area, shapes, 800, 3780, 4800, DBU, 480) == 0.0


def test_extblock_clearance_across_rails_every_kit_cell():
    area = slice.extblock_area(WIDTH)
    short = {name: slice.kit_rail_clearance(name, "pSD", area, WIDTH) for name in kit_cells()}
    assert {name: value for name, value in short.items() if value < kit.rule("EXTB.c")} == {}


def test_extblock_side_space_just_past():
    # The side figure holds over the whole row height by itself. 0.01 um less is short
    # beside sg13g2_ebufn_2, whose pSD runs 0.30 um past its edge near the rails.
    side = slice.EXTBLOCK_SIDE_SPACE
    full = box(side, 0, WIDTH - side, slice.ROW_HEIGHT)
    narrow = box(side - 0.01, 0, WIDTH - side + 0.01, slice.ROW_HEIGHT)
    assert slice.kit_clearance("sg13g2_ebufn_2", "pSD", full, WIDTH) == pytest.approx(kit.rule("EXTB.c"))
    assert slice.kit_clearance("sg13g2_ebufn_2", "pSD", narrow, WIDTH) < kit.rule("EXTB.c")
