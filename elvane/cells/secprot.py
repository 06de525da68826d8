"""elvane_secprot: rsil from PAD to CORE, a diode from CORE to each rail."""

from elvane import cdl
from elvane.layout import Drawing

NAME = "elvane_secprot"

# rails and ties
RAIL = 1.3
TIE = 0.78
# gaps between the resistor, the CORE bus and the diodes
MARGIN = 0.8
GAP = 1.0
# Metal1 added round each diode's own plate, because the PCell leaves no
# end enclosure of its contacts (M1.c1)
PLATE = 0.05


def draw(schematic):
    cell = cdl.read(schematic, NAME)
    resistor = cell.device("XR1")
    low_diode = cell.device("XD1")
    high_diode = cell.device("XD2")
    width = resistor.size("w")
    length = resistor.size("l")
    low_w, low_l = low_diode.size("w"), low_diode.size("l")
    high_w, high_l = high_diode.size("w"), high_diode.size("l")

    drawing = Drawing(NAME)

    # diode column
    column = MARGIN + 1.6 + 0.53 + length + 0.53 + GAP + 1.2 + GAP
    low_bottom = RAIL + GAP
    well_bottom = low_bottom + low_l + 1.0
    high_bottom = well_bottom + 0.6
    tap_bottom = high_bottom + high_l + 1.0
    well_top = tap_bottom + 1.0 + 0.31
    height = tap_bottom + 1.0 + 0.5
    right = column + max(low_w, high_w) + MARGIN

    # VSS rail over a substrate tie
    drawing.pcell("ptap1", MARGIN, (RAIL - TIE) / 2, w=f"{right - 2 * MARGIN:.3f}u", l=f"{TIE}u")
    drawing.pin("VSS", "Metal1", 0, 0, right, RAIL)

    # series resistor, laid along x
    res_y = low_bottom + (low_l - width) / 2
    res_x = MARGIN + 1.6 + 0.53
    drawing.pcell("rsil", res_x + length, res_y, rotation=1, w=f"{width}u", l=f"{length}u")
    # PAD head, brought up to Metal2
    drawing.box("Metal1", MARGIN, res_y + 0.02, res_x - 0.02, res_y + width - 0.02)
    drawing.vias(MARGIN, res_y + 0.02, res_x - 0.4, res_y + width - 0.02)
    drawing.pin("PAD", "Metal2", MARGIN, res_y + 0.02, res_x - 0.4, res_y + width - 0.02)

    # CORE bus from the resistor's far head to both diodes
    bus_left = res_x + length + 0.02
    bus_right = column + 0.3
    drawing.box("Metal1", bus_left, res_y + 0.02, column - GAP + 0.2, res_y + width - 0.02)
    drawing.box("Metal1", column - GAP - 1.0, low_bottom, column - GAP + 0.2, high_bottom + high_l)
    drawing.box("Metal1", column - GAP - 1.0, low_bottom, bus_right, low_bottom + low_l)
    drawing.box("Metal1", column - GAP - 1.0, high_bottom, bus_right, high_bottom + high_l)

    # diode to VSS
    drawing.pcell("dantenna", column, low_bottom, w=f"{low_w}u", l=f"{low_l}u")
    drawing.box("Metal1", column + 0.08 - PLATE, low_bottom + 0.08 - PLATE,
                column + low_w - 0.08 + PLATE, low_bottom + low_l - 0.08 + PLATE)

    # diode to VDD in its well, with the well tie under the VDD rail
    drawing.pcell("dpantenna", column, high_bottom, w=f"{high_w}u", l=f"{high_l}u")
    drawing.box("Metal1", column + 0.08 - PLATE, high_bottom + 0.08 - PLATE,
                column + high_w - 0.08 + PLATE, high_bottom + high_l - 0.08 + PLATE)
    drawing.pcell("ntap1", column, tap_bottom, w=f"{high_w}u", l="1u")
    drawing.box("NWell", column - 0.6, well_bottom, column + high_w + 0.6, well_top)
    drawing.box("Metal1", column, tap_bottom + 0.03, column + high_w, height)
    drawing.pin("VDD", "Metal1", 0, height - RAIL, right, height)

    # CORE pin on Metal2 over the bus
    core = (column - GAP - 1.0, low_bottom + low_l, column - GAP + 0.2, high_bottom)
    drawing.vias(*core)
    drawing.pin("CORE", "Metal2", *core)
    return drawing, (right, height)
