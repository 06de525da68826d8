import re
from pathlib import Path

import klayout.db as db
import pytest

from elvane import build, cdl, kit, slice
from elvane.cells import cmllat

ROOT = Path(__file__).parents[1]
SCHEMATIC = build.schematic_of(cmllat.NAME, ROOT)
DBU = 0.001
PAIRS = (("D", "D_N"), ("CLK", "CLK_N"), ("Q", "Q_N"))
SIGNALS = [net for pair in PAIRS for net in pair]


def drawn(schematic, folder):
    drawing, size = cmllat.draw(schematic)
    path = folder / f"{cmllat.NAME}.gds"
    drawing.write(path)
    layout = db.Layout()
    layout.read(str(path))
    return layout, size


@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    return drawn(SCHEMATIC, tmp_path_factory.mktemp("latch"))


def region(layout, name, purpose="drawing"):
    index = layout.find_layer(*kit.layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def texts(layout):
    """{net: [(layer name, purpose), x, y]} for every label in the top cell."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in layout.top_cell().shapes(index).each(db.Shapes.STexts):
            found.setdefault(shape.text_string, []).append(
                (kit.layer_name((info.layer, info.datatype)), shape.text.x * DBU, shape.text.y * DBU))
    return found


def pins(layout):
    """{net: the Metal2 pin box under its one label, in um}."""
    shapes = region(layout, "Metal2", "pin")
    found = {}
    for net, placed in texts(layout).items():
        for layer, x, y in placed:
            if layer != ("Metal2", "text"):
                continue
            point = db.Region(db.Box(round(x / DBU) - 1, round(y / DBU) - 1, round(x / DBU) + 1, round(y / DBU) + 1))
            under = [polygon.bbox() for polygon in shapes.interacting(point).each()]
            assert len(under) == 1, f"{net} has {len(under)} pin shapes under its label"
            assert net not in found, f"{net} is labelled twice on Metal2"
            found[net] = under[0].to_dtype(DBU)
    return found


# pin access

def via2_spots(pin, metal2, bias, metal3=None, height=slice.ROW_HEIGHT):
    """Metal3 tracks at which a Via2 lands on the pin box, clear of the bias tracks, of the cell's
    other Metal3 and of other Metal2.

    Metal2 in line with the pin (its own wire going on above or below) is allowed; Metal2 beside it
    within Mn.b of the via's Metal2 is not. metal2, bias and metal3 are in database units; bias is a
    box or a region of boxes.
    """
    half_cut = kit.rule("Vn.a") / 2
    side = half_cut + kit.rule("Mn.c")
    end = half_cut + kit.rule("Vn.c1")
    wire_half = kit.rule("Mn.a") / 2
    space = kit.rule("Mn.b")
    pitch = slice.kit_track_pitch("Metal3")
    x = (pin.left + pin.right) / 2
    in_line = db.Region(db.DBox(pin.left, -10, pin.right, 10).to_itype(DBU))
    beside = metal2 - db.Region(pin.to_itype(DBU)) - in_line
    tracks = db.Region(bias) if isinstance(bias, db.Box) else bias
    others = (metal3 or db.Region()) - tracks
    spots = []
    for index in range(int(height / pitch) + 1):
        y = round(slice.TRACK_OFFSET + index * pitch, 3)
        metal = db.DBox(x - side, y - end, x + side, y + end)
        if not (pin.left - 1e-6 <= metal.left and metal.right <= pin.right + 1e-6
                and pin.bottom - 1e-6 <= metal.bottom and metal.top <= pin.top + 1e-6):
            continue
        landing = db.DBox(x - end, y - wire_half, x + end, y + wire_half).to_itype(DBU)
        reach = round(space / DBU) - 1
        if not (tracks.sized(reach) & db.Region(landing)).is_empty():
            continue
        if not (others & db.Region(landing.enlarged(reach, reach))).is_empty():
            continue
        if not (beside & db.Region(metal.enlarged(space - DBU, space - DBU).to_itype(DBU))).is_empty():
            continue
        spots.append(y)
    return spots


def bias_track(width, centre=slice.BIAS_CENTRE):
    half = slice.BIAS_WIDTH / 2
    return db.DBox(0, centre - half, width, centre + half).to_itype(DBU)


FRAME = slice.frame(2)


def bias_tracks(width):
    return db.Region([bias_track(width, centre) for centre in FRAME.bias_centres])


def test_pins_on_neighbouring_tracks(latch):
    layout, _ = latch
    found = pins(layout)
    assert set(SIGNALS) <= set(found)
    pitch = slice.DIFFERENTIAL_PIN_PITCH
    for true_net, complement in PAIRS:
        centres = []
        for net in (true_net, complement):
            box = found[net]
            centre = (box.left + box.right) / 2
            assert (centre - slice.TRACK_OFFSET) / pitch == pytest.approx(round((centre - slice.TRACK_OFFSET) / pitch))
            assert box.width() >= kit.rule("Mn.a") - 1e-6
            centres.append(centre)
        assert abs(centres[0] - centres[1]) == pytest.approx(pitch)


def spots_of(latch, net):
    layout, (width, height) = latch
    found = pins(layout)
    return via2_spots(found[net], region(layout, "Metal2"), bias_tracks(width), region(layout, "Metal3"), height)


# two tracks a pin, so the two pins of a pair need not share one Metal3 track
@pytest.mark.parametrize("net", ["D", "D_N", "Q", "Q_N"])
def test_pin_has_two_via2_spots(latch, net):
    spots = spots_of(latch, net)
    assert len(spots) >= 2, f"{net}: Via2 fits only at {spots}"
    assert all(abs(y - centre) > slice.BIAS_WIDTH for y in spots for centre in FRAME.bias_centres)


def test_clk_n_has_two_via2_spots(latch):
    assert len(spots_of(latch, "CLK_N")) >= 2


# A listed miss: CLK's own Via2, at the end of its Metal3 run across TRACK's riser and the VBN
# join, keeps the router off the track above it, so CLK keeps one spot, which CLK_N does not
# need.
@pytest.mark.xfail(strict=True, reason="listed miss: CLK has one Via2 spot, on a track that CLK_N leaves to it")
def test_clk_has_two_via2_spots(latch):
    assert len(spots_of(latch, "CLK")) >= 2


def test_pins_of_each_pair_have_spots_on_different_tracks(latch):
    for true_net, complement in PAIRS:
        first, second = spots_of(latch, true_net), spots_of(latch, complement)
        assert first and second
        assert set(first) != set(second) or len(first) >= 2, f"{true_net} and {complement} share their one track"


def tail_middle(layout):
    """x of the middle of the tail's gates, the only ones 0.5 um long."""
    channels = region(layout, "GatPoly") & region(layout, "Activ")
    xs = [box.center().x * DBU for box in (polygon.bbox() for polygon in channels.each()) if box.width() == 500]
    assert len(xs) == 10, f"found {len(xs)} tail gates"
    return (min(xs) + max(xs)) / 2


def test_clock_pins_either_side_of_the_tail(latch):
    layout, _ = latch
    found = pins(layout)
    middle = tail_middle(layout)
    left, right = sorted((found[net].center().x for net in ("CLK", "CLK_N")))
    assert left < middle < right
    assert right - left == pytest.approx(slice.DIFFERENTIAL_PIN_PITCH)


def test_supplies_and_bias_are_the_frame(latch):
    layout, _ = latch
    found = texts(layout)
    assert sorted(place[2] for place in found["VBN"]) == pytest.approx(list(FRAME.bias_centres))
    assert {place[0] for place in found["VBN"]} == {(slice.BIAS_LAYER, "text")}
    for net in ("VSS", "VDD"):
        heights = [y for rail, y in FRAME.rails if rail == net]
        assert sorted(place[2] for place in found[net]) == pytest.approx(heights)
        assert {place[0] for place in found[net]} == {(slice.RAIL_LAYER, "text")}


def test_metal3_keeps_off_the_edges_and_the_bias_tracks(latch):
    # Metal3 of the cell's own wiring keeps Mn.b from each bias track, but where it lands VBN on
    # a track, and half of Mn.b from each side edge, so that abutting cells keep their spacing.
    # Nothing is drawn above Metal3.
    layout, (width, _) = latch
    tracks = bias_tracks(width)
    wiring = region(layout, "Metal3") - tracks
    space = round(kit.rule("Mn.b") / DBU)
    near = wiring & tracks.sized(space - 1)
    assert (near - wiring.interacting(tracks)).is_empty()
    inside = db.Region(db.Box(space // 2, -10**6, round(width / DBU) - space // 2, 10**6))
    assert (wiring - inside).is_empty()
    for name in ("Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        assert region(layout, name).is_empty(), name


def test_tail_label_is_no_pin(latch):
    layout, _ = latch
    assert [place[0] for place in texts(layout)["TAIL"]] == [("Metal1", "text")]
    assert region(layout, "Metal1", "pin").count() == len(FRAME.rails)


def test_width_is_whole_odd_sites_two_rows_high(latch):
    _, (width, height) = latch
    sites = width / slice.SITE_WIDTH
    assert sites == pytest.approx(round(sites))
    assert round(sites) % 2 == 1
    assert height == pytest.approx(2 * slice.ROW_HEIGHT)


# the check of pin access on its own

def lone_pin(bottom, top, x=4.8):
    return db.DBox(x - 0.1, bottom, x + 0.1, top)


def test_via2_spots_need_the_whole_enclosure():
    track = bias_track(9.6)
    # 2.52 needs Metal2 from 2.375 to 2.665, 2.94 from 2.795 to 3.085
    assert via2_spots(lone_pin(2.30, 3.09), db.Region(), track) == [2.52, 2.94]
    assert via2_spots(lone_pin(2.30, 3.08), db.Region(), track) == [2.52]
    assert via2_spots(lone_pin(2.38, 3.09), db.Region(), track) == [2.94]


def test_via2_spots_keep_off_the_bias_track():
    # 1.26 is the last track below the bias track and 2.52 the first above it
    assert via2_spots(lone_pin(1.0, 2.8), db.Region(), bias_track(9.6)) == [1.26, 2.52]
    wide = db.DBox(0, slice.BIAS_CENTRE - 0.5, 9.6, slice.BIAS_CENTRE + 0.5).to_itype(DBU)
    assert via2_spots(lone_pin(1.0, 2.8), db.Region(), wide) == []


def test_via2_spots_refuse_metal_beside_but_not_in_line():
    pin = lone_pin(2.30, 3.09)
    in_line = db.Region(db.DBox(4.7, 1.5, 4.9, 2.30).to_itype(DBU))
    assert via2_spots(pin, in_line, bias_track(9.6)) == [2.52, 2.94]
    # a landing 0.29 wide over the pin, as on the first Q_N riser, blocks both spots
    landing = db.Region(db.DBox(4.655, 2.585, 4.945, 2.875).to_itype(DBU))
    assert via2_spots(pin, landing, bias_track(9.6)) == []
    # a run joining the pin from the side keeps Mn.b from the lower spot only just, or not
    run = db.Region(db.DBox(3.0, 2.30, 4.7, 2.50).to_itype(DBU))
    assert via2_spots(pin, run, bias_track(9.6)) == [2.94]
    low_run = db.Region(db.DBox(3.0, 1.955, 4.7, 2.165).to_itype(DBU))
    assert via2_spots(pin, low_run, bias_track(9.6)) == [2.52, 2.94]
    low_run = db.Region(db.DBox(3.0, 1.96, 4.7, 2.17).to_itype(DBU))
    assert via2_spots(pin, low_run, bias_track(9.6)) == [2.94]


# the recipe follows its schematic

def variant(tmp_path, edit, name="variant.cdl"):
    text = SCHEMATIC.read_text()
    changed = edit(text)
    assert changed != text, "the edit changed nothing"
    path = tmp_path / name
    path.write_text(changed)
    return path


def set_gates(text, gates):
    """Gives devices new gate nets, e.g. {"XM1": "CLK"}."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in gates:
            words[2] = gates[words[0]]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def set_param(text, device, key, value):
    return re.sub(rf"^({device} .*\b{key}=)\S+", rf"\g<1>{value}", text, flags=re.M)


SWAPPED = {"XM1": "CLK", "XM2": "CLK_N", "XMC1": "D", "XMC2": "D_N"}


def test_pins_follow_the_gate_nets(tmp_path, latch):
    layout, _ = latch
    normal = pins(layout)
    swapped_layout, _ = drawn(variant(tmp_path, lambda text: set_gates(text, SWAPPED)), tmp_path)
    swapped = pins(swapped_layout)
    for first, second in (("D", "CLK"), ("D_N", "CLK_N")):
        assert swapped[first] == normal[second]
        assert swapped[second] == normal[first]
    for net in ("Q", "Q_N"):
        assert swapped[net] == normal[net]


def test_the_fault_patch_moves_the_pins(tmp_path, latch):
    # the patch's own device lines, put in place of the schematic's
    layout, _ = latch
    patch = (ROOT / "tests" / "faults" / "latch_data_clock_swapped.patch").read_text()
    added = {line[1:].split()[0]: line[1:] for line in patch.splitlines() if line.startswith("+X")}
    assert set(added) == set(SWAPPED)
    lines = SCHEMATIC.read_text().splitlines()
    stale = [line[1:] for line in patch.splitlines() if line.startswith("-X") and line[1:] not in lines]
    assert not stale, f"the patch removes lines that the schematic no longer has: {stale}"

    def edit(text):
        return "\n".join(added.get(line.split()[0], line) if line.strip() else line
                         for line in text.splitlines()) + "\n"

    swapped, _ = drawn(variant(tmp_path, edit), tmp_path)
    assert pins(swapped) == {**pins(layout), "D": pins(layout)["CLK"], "CLK": pins(layout)["D"],
                             "D_N": pins(layout)["CLK_N"], "CLK_N": pins(layout)["D_N"]}


def test_gate_nets_are_read_from_the_schematic():
    found = cmllat.nets(cdl.read(SCHEMATIC, cmllat.NAME))
    assert {name: found["gate"][name] for name in SWAPPED} == {"XM1": "D", "XM2": "D_N", "XMC1": "CLK", "XMC2": "CLK_N"}
    assert (found["track"], found["hold"], found["tail"]) == ("TRACK", "HOLD", "TAIL")


# schematics the recipe refuses

def refused(path, match):
    with pytest.raises(cdl.SchematicError, match=match):
        cmllat.draw(path)


def test_refuses_a_missing_schematic(tmp_path):
    refused(tmp_path / "none.cdl", "missing")


def test_refuses_a_missing_device(tmp_path):
    refused(variant(tmp_path, lambda text: re.sub(r"^XMC2 .*\n", "", text, flags=re.M)), "no device XMC2")


def test_refuses_a_garbled_size(tmp_path):
    refused(variant(tmp_path, lambda text: set_param(text, "XM3", "w", "8q")), "cannot read length")


def test_refuses_a_garbled_line(tmp_path):
    refused(variant(tmp_path, lambda text: text.replace(".ENDS", "")), "no .ENDS")


@pytest.mark.parametrize("device", ["XM1", "XM2"])
def test_refuses_an_unequal_pair_either_way(tmp_path, device):
    refused(variant(tmp_path, lambda text: set_param(text, device, "w", "8.8u")), "XM1 and XM2 differ in w")


@pytest.mark.parametrize("device", ["XM3", "XM4"])
def test_refuses_unequal_hold_fingers_either_way(tmp_path, device):
    edit = lambda text: set_param(set_param(text, device, "ng", "18"), device, "w", "14.4u")
    refused(variant(tmp_path, edit), "differ in")


def test_clock_devices_may_differ(tmp_path):
    # the hold side is the wider by design, by any odd finger count that leaves the clock taps room
    edit = lambda text: set_param(set_param(text, "XMC2", "ng", "21"), "XMC2", "w", "16.8u")
    _, (width, height) = drawn(variant(tmp_path, edit), tmp_path)
    assert height == pytest.approx(2 * slice.ROW_HEIGHT)


def test_refuses_an_even_clock_pair(tmp_path):
    edit = lambda text: set_param(set_param(set_param(set_param(text, "XMC1", "ng", "10"), "XMC2", "ng", "10"),
                                            "XMC1", "w", "8u"), "XMC2", "w", "8u")
    refused(variant(tmp_path, edit), "odd ng")


def test_refuses_fingers_just_too_wide(tmp_path):
    # 0.80 um fingers fill the bands up to y = 1.28 um and down to 6.28 um, 0.81 um do not
    def edit(text):
        for device, fingers in (("XM1", 10), ("XM2", 10), ("XMT", 10), ("XM3", 16), ("XM4", 16), ("XMC1", 13), ("XMC2", 19)):
            text = set_param(text, device, "w", f"{0.81 * fingers:.2f}u")
        return text
    refused(variant(tmp_path, edit), "do not fit beside the NWell")


def hold_pair(fingers):
    def edit(text):
        for device in ("XM3", "XM4"):
            text = set_param(set_param(text, device, "ng", fingers), device, "w", f"{0.8 * fingers:g}u")
        return text
    return edit


def test_draws_the_shortest_hold_pair(tmp_path, latch):
    # with 16 fingers the left hold riser still comes down beside the lower band
    _, (width, _) = latch
    assert width == pytest.approx(61 * slice.SITE_WIDTH)


def test_refuses_a_hold_pair_just_too_short(tmp_path):
    # 14 fingers narrow the cell by four sites, and the lower band, which keeps its length,
    # comes under the left hold riser
    refused(variant(tmp_path, hold_pair(14)), "comes down on the lower band")


def test_refuses_gates_that_are_no_pair(tmp_path):
    refused(variant(tmp_path, lambda text: set_gates(text, {"XM2": "CLK_N", "XMC2": "D_N"})), "no pair")


def test_refuses_a_hold_pair_that_is_not_cross_coupled(tmp_path):
    refused(variant(tmp_path, lambda text: set_gates(text, {"XM3": "Q_N", "XM4": "Q"})), "cross-coupled")


def test_refuses_a_clock_device_off_the_tail(tmp_path):
    edit = lambda text: re.sub(r"^XMC2 HOLD", "XMC2 TRACK", text, flags=re.M)
    refused(variant(tmp_path, edit), "XMC2 does not join")
