"""elvane_cmlbuf_2: an sg13_lv_nmos pair and its tail, rppd loads in the NWell, one row high."""

from elvane import cdl, kit, slice
from elvane.row import TIE_HEIGHT, Row, cut, landing, odd_sites, place_loads, track_x

NAME = "elvane_cmlbuf_2"

# Metal2 straps across the diffusion, TAIL low and the drains high
STRAP = 0.29
# poly buses on the gate ends
POLY_BUS = 0.30
# pins on the two middle tracks, outputs up to the bias track and inputs above it
OUTPUT_PIN_TOP = 2.0
INPUT_PIN = (2.25, 3.30)
# Metal2 under each Via2 of the bias drop, square for the least area
BIAS_LANDING = 0.40
# Kit cells' pSD reaches this far past a side edge, so our diffusion keeps pSD.d more.
KIT_PSD_SIDE = round(slice.EXTBLOCK_SIDE_SPACE - kit.rule("EXTB.c"), 3)


def _fingers(device):
    if "ng" not in device.params:
        raise cdl.SchematicError(f"{NAME}: {device.name} has no ng")
    return int(device.params["ng"])


def draw(schematic):
    cell = cdl.read(schematic, NAME)
    loads = cell.device("XRL1"), cell.device("XRL2")
    pair = cell.device("XM1"), cell.device("XM2")
    tail = cell.device("XMT")
    for first, second in (loads, pair):
        for key in ("w", "l"):
            if first.size(key) != second.size(key):
                raise cdl.SchematicError(f"{NAME}: {first.name} and {second.name} differ in {key}")
    pair_fingers, tail_fingers = _fingers(pair[0]), _fingers(tail)
    if _fingers(pair[1]) != pair_fingers:
        raise cdl.SchematicError(f"{NAME}: XM1 and XM2 differ in ng")
    # With an even ng every device ends in TAIL columns on both sides, so the three share them.
    if pair_fingers % 2 or tail_fingers % 2:
        raise cdl.SchematicError(f"{NAME}: the pair and the tail need an even ng")
    finger = round(pair[0].size("w") / pair_fingers, 3)
    if round(tail.size("w") / tail_fingers, 3) != finger:
        raise cdl.SchematicError(f"{NAME}: pair and tail fingers must be equally wide")

    # diffusion band, pSD.j above the substrate tie's pSD and NW.d below the NWell
    activ_bottom = slice.RAILS["VSS"] + TIE_HEIGHT / 2 + kit.rule("pSD.c1") + kit.rule("pSD.j")
    activ_top = activ_bottom + finger
    if activ_top > slice.NWELL_BOTTOM - kit.rule("NW.d"):
        raise cdl.SchematicError(f"{NAME}: fingers of {finger} um do not fit under the NWell")

    # the PCell's columns: a contact in its Activ, then a gate
    contact_half = kit.rule("Cnt.a") / 2
    column = kit.rule("Cnt.a") + 2 * kit.rule("Cnt.c")
    pair_pitch = round(pair[0].size("l") + 2 * kit.rule("Cnt.f") + kit.rule("Cnt.a"), 3)
    tail_pitch = round(tail.size("l") + 2 * kit.rule("Cnt.f") + kit.rule("Cnt.a"), 3)
    strip = 2 * pair_fingers * pair_pitch + tail_fingers * tail_pitch + column

    # width: the devices in a line
    row = Row(NAME, odd_sites(strip, KIT_PSD_SIDE + kit.rule("pSD.d")))
    drawing = row.drawing
    width = row.width
    left_track, right_track = row.centre_tracks()

    # devices from the left: XM2 (drain Y), the tail, XM1 (drain Y_N)
    start = round(width / 2 - strip / 2, 3)
    tail_left = round(start + pair_fingers * pair_pitch, 3)
    right_left = round(tail_left + tail_fingers * tail_pitch, 3)
    for device, left in ((pair[1], start), (tail, tail_left), (pair[0], right_left)):
        drawing.pcell("nmos", left, activ_bottom, w=device.params["w"], l=device.params["l"],
                      ng=device.params["ng"])

    def centres(left, pitch, count, offset=0.0):
        return [round(left + column / 2 + (index + offset) * pitch, 3) for index in range(count)]

    left_columns = centres(start, pair_pitch, pair_fingers + 1)
    tail_columns = centres(tail_left, tail_pitch, tail_fingers + 1)
    right_columns = centres(right_left, pair_pitch, pair_fingers + 1)
    left_drains, right_drains = left_columns[1::2], right_columns[1::2]
    tail_sources = tail_columns[1::2]
    tail_nodes = left_columns[::2] + tail_columns[2:-1:2] + right_columns[::2]

    # loads in the NWell; the right one's outer head first, as the left one's
    bus_centre = activ_top + kit.rule("Gat.c") + POLY_BUS / 2
    left_heads, right_heads = place_loads(row, loads[0], bus_centre + POLY_BUS / 2)
    load_heads = [left_heads, right_heads[::-1]]
    (left_output, left_supply), (right_output, right_supply) = load_heads

    # TAIL low and the drains high, each onto its Metal2 strap
    pad = landing("Via1")
    low = (activ_bottom, activ_bottom + STRAP)
    high = (activ_top - STRAP, activ_top)
    for xs, (bottom, top) in ((tail_nodes, low), (left_drains + right_drains, high)):
        for x in xs:
            drawing.box("Metal1", x - pad, bottom, x + pad, top)
            cut(drawing, "Via1", x, (bottom + top) / 2)
    pin_half = kit.rule("Mn.a") / 2
    drawing.box("Metal2", tail_nodes[0] - pad, low[0], tail_nodes[-1] + pad, low[1])
    left_output_x, right_output_x = left_output.center().x, right_output.center().x
    drawing.box("Metal2", min(left_drains[0], left_output_x) - pad, high[0],
                track_x(left_track) + pin_half, high[1])
    drawing.box("Metal2", track_x(right_track) - pin_half, high[0],
                max(right_drains[-1], right_output_x) + pad, high[1])

    # tail source to VSS
    for x in tail_sources:
        drawing.box("Metal1", x - contact_half, slice.RAILS["VSS"], x + contact_half, activ_bottom)

    # gate buses
    poly_margin = kit.rule("Cnt.d")
    metal_margin = kit.rule("M1.c1")

    def gate_bus(gates):
        drawing.box("GatPoly", gates[0] - contact_half - poly_margin, bus_centre - POLY_BUS / 2,
                    gates[-1] + contact_half + poly_margin, bus_centre + POLY_BUS / 2)
        for x in gates:
            cut(drawing, "Cont", x, bus_centre)
        metal = (bus_centre - contact_half - metal_margin, bus_centre + contact_half + metal_margin)
        drawing.box("Metal1", gates[0] - contact_half - metal_margin, metal[0],
                    gates[-1] + contact_half + metal_margin, metal[1])
        return metal

    tail_gates = centres(tail_left, tail_pitch, tail_fingers, 0.5)
    left_gates = centres(start, pair_pitch, pair_fingers, 0.5)
    right_gates = centres(right_left, pair_pitch, pair_fingers, 0.5)
    tail_metal = gate_bus(tail_gates)
    pair_metal = gate_bus(left_gates)
    gate_bus(right_gates)

    # VBN from the bias track to the tail's gate bus, at two gates placed alike from each end
    bias = slice.BIAS_CENTRE
    for x in (tail_gates[2], tail_gates[-3]):
        drawing.box("Metal1", x - pad, tail_metal[0], x + pad, bias + pad)
        cut(drawing, "Via1", x, bias)
        drawing.box("Metal2", x - BIAS_LANDING / 2, bias - BIAS_LANDING / 2,
                    x + BIAS_LANDING / 2, bias + BIAS_LANDING / 2)
        cut(drawing, "Via2", x, bias)

    # inputs: Metal1 up from each pair's inner gate, then Metal2 over the bias drops to the pin
    run_bottom = round(bias + BIAS_LANDING / 2 + kit.rule("Mn.b"), 3)
    run = (run_bottom, run_bottom + 2 * pad)
    risers = left_gates[-1], right_gates[0]
    for x in risers:
        for head in (left_supply, right_supply):
            if head.left < x + pad + kit.rule("M1.b") and head.right > x - pad - kit.rule("M1.b"):
                raise cdl.SchematicError(f"{NAME}: a load's VDD head meets the input riser at {x} um")
        drawing.box("Metal1", x - pad, pair_metal[0], x + pad, run[1])
        cut(drawing, "Via1", x, (run[0] + run[1]) / 2)
    drawing.box("Metal2", risers[0] - pad, run[0], track_x(left_track) + pin_half, run[1])
    drawing.box("Metal2", track_x(right_track) - pin_half, run[0], risers[1] + pad, run[1])

    # pins on the middle tracks, complement on the left for the inputs
    row.differential_pins("A", "A_N", left_track, *INPUT_PIN, true_left=False)
    row.differential_pins("Y", "Y_N", left_track, high[0], OUTPUT_PIN_TOP)

    # load heads: the outer ones down to the drain straps, the inner ones up to VDD
    vdd_edge = slice.RAILS["VDD"] - slice.RAIL_WIDTH / 2
    for head in (left_output, right_output):
        x, y = head.center().x, head.center().y
        cut(drawing, "Via1", x, y)
        drawing.box("Metal2", x - pad, high[0], x + pad, y + pad)
    for head in (left_supply, right_supply):
        drawing.box("Metal1", head.left, head.top, head.right, vdd_edge)

    # a second pin shape of each output on its load head, above the bias track. The router
    # cannot take a Via2 from the stubs on the middle tracks, which lie under VBN's Metal3
    # and between A_N and the drain strap.
    for net, head in (("Y", left_output), ("Y_N", right_output)):
        x = head.center().x
        top = head.center().y + pad
        bottom = top - 2 * round((top - INPUT_PIN[0]) / 2, 2)
        drawing.pin(net, "Metal2", x - pad, bottom, x + pad, top)

    # tail node, named for benches
    row.label("TAIL", "Metal1", tail_nodes[len(tail_nodes) // 2], (activ_bottom + activ_top) / 2)
    return drawing, (width, row.height)
