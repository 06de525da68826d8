"""elvane_secprot: rsil from PAD to CORE in two runs, a diode from CORE to each rail."""

from elvane import cdl
from elvane.layout import Drawing

NAME = "elvane_secprot"

# rails and ties
RAIL = 1.3
TIE = 0.78
MARGIN = 0.8
GAP = 1.0
# the rsil PCell's poly head beyond the body, and its EXTBlock beyond the head
HEAD = 0.35
EXT = 0.18
# Metal1 added round each diode's own plate, because the PCell leaves no
# end enclosure of its contacts (M1.c1)
PLATE = 0.05
# CORE bus between the diode column and the resistor, PAD landing beside it
BUS = 1.2
LANDING = 2.0


def draw(schematic):
    cell = cdl.read(schematic, NAME)
    first, second = cell.device("XR1"), cell.device("XR2")
    low_diode, high_diode = cell.device("XD1"), cell.device("XD2")
    width = first.size("w")
    if second.size("w") != width:
        raise cdl.SchematicError(f"{NAME}: XR1 and XR2 must have one width")
    length = max(first.size("l"), second.size("l"))
    low_w, low_l = low_diode.size("w"), low_diode.size("l")
    high_w, high_l = high_diode.size("w"), high_diode.size("l")
    column_w = max(low_w, high_w)

    drawing = Drawing(NAME)

    # rows, from VSS up
    low_bottom = RAIL + GAP
    well_bottom = low_bottom + low_l + 1.0
    high_bottom = well_bottom + 0.6
    tap_bottom = high_bottom + high_l + 1.0
    height = tap_bottom + 1.5

    # columns, from the left
    column = MARGIN
    bus_left = column + column_w + GAP
    bus_right = bus_left + BUS
    landing = bus_right + 0.5
    body_left = landing + LANDING + 0.2 + HEAD
    body_right = body_left + length
    right = body_right + HEAD + 0.2 + 1.2 + MARGIN

    # VSS rail over a substrate tie
    drawing.pcell("ptap1", MARGIN, (RAIL - TIE) / 2, w=f"{right - 2 * MARGIN:.3f}u", l=f"{TIE}u")
    drawing.pin("VSS", "Metal1", 0, 0, right, RAIL)

    # diode to VSS, next to the tie
    drawing.pcell("dantenna", column, low_bottom, w=f"{low_w}u", l=f"{low_l}u")
    drawing.box("Metal1", column + 0.08 - PLATE, low_bottom + 0.08 - PLATE,
                column + low_w - 0.08 + PLATE, low_bottom + low_l - 0.08 + PLATE)

    # diode to VDD in its well, with the well tie under the VDD rail
    drawing.pcell("dpantenna", column, high_bottom, w=f"{high_w}u", l=f"{high_l}u")
    drawing.box("Metal1", column + 0.08 - PLATE, high_bottom + 0.08 - PLATE,
                column + high_w - 0.08 + PLATE, high_bottom + high_l - 0.08 + PLATE)
    drawing.pcell("ntap1", column, tap_bottom, w=f"{high_w}u", l="1u")
    drawing.box("NWell", column - 0.6, well_bottom, column + high_w + 0.6, tap_bottom + 1.31)
    drawing.box("Metal1", column, tap_bottom + 0.03, column + high_w, height)
    drawing.pin("VDD", "Metal1", 0, height - RAIL, right, height)

    # CORE bus joining both diodes
    plate_edge = column + column_w - 0.3
    drawing.box("Metal1", bus_left, low_bottom, bus_right, high_bottom + high_l)
    drawing.box("Metal1", plate_edge, low_bottom, bus_left, low_bottom + low_l)
    drawing.box("Metal1", plate_edge, high_bottom, bus_left, high_bottom + high_l)

    # two resistor runs along x, PAD run low and CORE run high, joined at the right
    low_y = low_bottom + 0.5
    high_y = high_bottom + high_l - 0.5 - width
    for y, device in ((low_y, first), (high_y, second)):
        run = device.size("l")
        drawing.pcell("rsil", body_left + run, y, rotation=1, w=f"{width}u", l=f"{run}u")
    join_left = body_right + 0.02
    drawing.box("Metal1", join_left, low_y + 0.02, right - MARGIN, low_y + width - 0.02)
    drawing.box("Metal1", join_left, high_y + 0.02, right - MARGIN, high_y + width - 0.02)
    drawing.box("Metal1", right - MARGIN - 1.2, low_y + 0.02, right - MARGIN, high_y + width - 0.02)

    # CORE run's far head onto the bus
    drawing.box("Metal1", bus_left, high_y + 0.02, body_left - 0.02, high_y + width - 0.02)

    # PAD head, brought up to Metal2 beside the bus
    pad = (landing, low_y + 0.02, landing + LANDING, low_y + width - 0.02)
    drawing.box("Metal1", landing, pad[1], body_left - 0.02, pad[3])
    drawing.vias(*pad)
    drawing.pin("PAD", "Metal2", *pad)

    # CORE pin on Metal2 over the bus, between the diodes
    core = (bus_left, low_bottom + low_l, bus_right, high_bottom)
    drawing.vias(*core)
    drawing.pin("CORE", "Metal2", *core)
    return drawing, (right, height)
