"""Drawing helpers shared by the cell recipes."""

import klayout.db as db

from elvane import kit

DBU = 0.001


def um(value):
    """Micrometres to database units, on the 5 nm grid."""
    units = round(value / DBU)
    if units % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return units


class Drawing:
    """One cell being drawn: a layout, its top cell and the kit's PCells."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.library = kit.load_pcell_library()

    def layer(self, name, purpose="drawing"):
        number, datatype = kit.layer(name, purpose)
        return self.layout.layer(number, datatype)

    def box(self, name, left, bottom, right, top, purpose="drawing"):
        shape = db.Box(um(left), um(bottom), um(right), um(top))
        self.top.shapes(self.layer(name, purpose)).insert(shape)
        return shape

    def pcell(self, device, x, y, rotation=0, **params):
        """Places a kit PCell with its origin at (x, y) in micrometres."""
        variant = self.layout.create_cell(device, "SG13_dev", {k: str(v) for k, v in params.items()})
        if variant is None:
            raise RuntimeError(f"the kit has no PCell {device}")
        transform = db.Trans(rotation, False, um(x), um(y))
        self.top.insert(db.CellInstArray(variant.cell_index(), transform))
        return variant

    def vias(self, left, bottom, right, top):
        """Fills a box with Via1 and covers it on Metal1 and Metal2."""
        size, pitch, margin = 0.19, 0.19 + 0.29, 0.06
        columns = int((right - left - 2 * margin - size) / pitch) + 1
        rows = int((top - bottom - 2 * margin - size) / pitch) + 1
        if columns < 1 or rows < 1:
            raise ValueError("box too small for a via")
        x0 = left + (right - left - (columns - 1) * pitch - size) / 2
        y0 = bottom + (top - bottom - (rows - 1) * pitch - size) / 2
        x0, y0 = round(x0 / 0.005) * 0.005, round(y0 / 0.005) * 0.005
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.box("Via1", x, y, x + size, y + size)
        self.box("Metal1", left, bottom, right, top)
        self.box("Metal2", left, bottom, right, top)

    def pin(self, net, metal, left, bottom, right, top):
        """Metal, its pin shape and a label in the kit's way (label on the metal's text purpose)."""
        self.box(metal, left, bottom, right, top)
        self.box(metal, left, bottom, right, top, "pin")
        number, datatype = kit.label_layer(metal)
        text = db.Text(net, um((left + right) / 2), um((bottom + top) / 2))
        self.top.shapes(self.layout.layer(number, datatype)).insert(text)

    def finish(self):
        """Flattens the PCells and keeps only our own pins and labels.

        The kit's PCells carry pin shapes and texts of their own (sub!, well,
        the resistor's value), which could give nets those names in extraction.
        Pin shapes are datatype 2 on every metal of the kit's layer map.
        """
        own_texts = {}
        for index in self.layout.layer_indexes():
            own_texts[index] = [s.text for s in self.top.shapes(index).each() if s.is_text()]
        own_pins = {}
        for index in self.layout.layer_indexes():
            if self.layout.get_info(index).datatype == 2:
                own_pins[index] = [s.box for s in self.top.shapes(index).each() if s.is_box()]

        self.top.flatten(-1, True)

        for index in self.layout.layer_indexes():
            shapes = self.top.shapes(index)
            info = self.layout.get_info(index)
            texts = [s for s in shapes.each() if s.is_text()]
            for shape in texts:
                shapes.erase(shape)
            if info.datatype == 2:
                shapes.clear()
                for box in own_pins.get(index, []):
                    shapes.insert(box)
            for text in own_texts.get(index, []):
                shapes.insert(text)

        for cell in list(self.layout.each_cell()):
            if cell.cell_index() != self.top.cell_index():
                self.layout.delete_cell(cell.cell_index())

    def write(self, path):
        self.finish()
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
