"""Places a block's cells on CoreSite rows at the pad pitch and writes its floorplan, with the VBN spine, as DEF.

python -m elvane.tiler BLOCK.toml OUT.def LEF [LEF ...]
"""

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from elvane import kit, slice

BIAS_CELL = "elvane_bias"
DEF_UNITS = 1000                  # DEF database units per micrometre, as in the tech LEF
# The VBN spine runs up Metal4 and lands on each row's bias track through the tech LEF's
# Via3_XY, whose Metal3 lies along the track and whose Metal4 along the spine.
SPINE_LAYER = "Metal4"
SPINE_VIA = "Via3_XY"
EDGES = ("bottom", "top")
# Block pins stand on the top and bottom edges, so they are drawn on the vertical metals.
PIN_LAYERS = ("Metal2", "Metal4")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")


class TilerError(Exception):
    pass


def _pin_length(half, margin, area=None):
    """The least length in nm, on the 10 nm grid, of a block pin of width 2 x half nm that
    holds Mn.d by itself. It must fit in the margin below the first row or above the last."""
    area = kit.rule("Mn.d") if area is None else area
    length = -(-round(area * DEF_UNITS * DEF_UNITS) // (2 * half) // 10) * 10
    if length > margin:
        raise TilerError(f"a block pin needs {length / DEF_UNITS} um for the least metal area, "
                         f"and the margin is {margin / DEF_UNITS} um")
    return length


def nm(value):
    return round(value * DEF_UNITS)


# LEF

@dataclass(frozen=True)
class Macro:
    name: str
    width: int                    # nm
    height: int
    pins: dict                    # pin: [(layer, (left, bottom, right, top) in nm)]

    @property
    def cml(self):
        # Elvane CML cells are the ones fed by the bias track
        return slice.BIAS_NET in self.pins


def _rect(tokens, line, path):
    try:
        values = [nm(float(text)) for text in tokens[1:5]]
    except ValueError:
        raise TilerError(f"LEF {path} line {line!r} does not parse") from None
    if len(tokens) != 6 or tokens[5] != ";":
        raise TilerError(f"LEF {path} line {line!r} does not parse")
    left, bottom, right, top = values
    return min(left, right), min(bottom, top), max(left, right), max(bottom, top)


def read_macro(paths, name):
    """The size and pin shapes of macro NAME, from the first of PATHS that holds it."""
    block = path = None
    for path in map(Path, paths):
        try:
            block = kit.lef_block(path, "MACRO", name)
            break
        except kit.KitError as error:
            if "has no MACRO" not in str(error):
                raise TilerError(str(error)) from None
    if block is None:
        raise TilerError(f"no LEF of {', '.join(map(str, paths)) or '(none given)'} has MACRO {name}")
    try:
        width, height = kit.lef_size(path, "MACRO", name)
    except kit.KitError as error:
        raise TilerError(str(error)) from None

    pins = {}
    pin = layer = None
    for tokens, line in block:
        if tokens[0] == "PIN" and pin is None and len(tokens) == 2:
            pin, layer = tokens[1], None
            pins[pin] = []
        elif tokens[0] == "END" and pin is not None and tokens[1:] == [pin]:
            pin = None
        elif pin is not None and tokens[0] == "LAYER":
            layer = tokens[1]
        elif pin is not None and tokens[0] == "RECT":
            if layer is None:
                raise TilerError(f"LEF {path} gives pin {pin} of {name} a RECT before any LAYER")
            pins[pin].append((layer, _rect(tokens, line, path)))
    if pin is not None:
        raise TilerError(f"LEF {path} does not end pin {pin} of {name}")
    return Macro(name, nm(width), nm(height), pins)


def pad_pitch(lef_path=None, kit_name=kit.KIT):
    """Width of sg13g2_IOPadIn in the kit's sg13g2_io LEF, in micrometres."""
    return kit.pad_pitch(lef_path, kit_name)


@dataclass(frozen=True)
class Via:
    name: str
    shapes: dict                  # layer: (left, bottom, right, top) in nm about the via's centre


def read_via(path, name):
    """The one rect on each layer of the fixed via NAME in a tech LEF."""
    path = Path(path)
    if not path.is_file():
        raise TilerError(f"LEF {path} is missing")
    shapes, layer, inside, ended = {}, None, False, False
    for line in path.read_text().splitlines():
        tokens = line.split("#", 1)[0].split()
        if not tokens:
            continue
        if not inside:
            inside = tokens[0].upper() == "VIA" and tokens[1:2] == [name]
            continue
        if tokens == ["END", name]:
            ended = True
            break
        if tokens[0] == "LAYER":
            if len(tokens) != 3 or tokens[2] != ";":
                raise TilerError(f"LEF {path} line {line.strip()!r} does not parse")
            layer = tokens[1]
        elif tokens[0] == "RECT":
            if layer is None:
                raise TilerError(f"LEF {path} gives via {name} a RECT before any LAYER")
            if layer in shapes:
                raise TilerError(f"LEF {path} gives via {name} more than one RECT on {layer}")
            shapes[layer] = _rect(tokens, line.strip(), path)
    if not inside:
        raise TilerError(f"LEF {path} has no VIA {name}")
    if not ended:
        raise TilerError(f"LEF {path} does not end VIA {name}")
    return Via(name, shapes)


# Block description

@dataclass(frozen=True)
class Entry:
    instance: str
    cell: str
    site: int | None              # None abuts the entry before


@dataclass(frozen=True)
class Row:
    flip: bool
    entries: tuple


@dataclass(frozen=True)
class PinPlan:
    name: str
    direction: str
    edge: str
    layer: str
    instance: str
    pin: str


@dataclass(frozen=True)
class Block:
    design: str
    pad_pitches: int
    margin: int                   # nm below the first row and above the last
    rows: tuple
    pins: tuple
    spine: int | None = None      # x of the VBN spine's centre line in nm


def _keys(table, required, optional, where):
    if not isinstance(table, dict):
        raise TilerError(f"{where} is not a table")
    missing = [key for key in required if key not in table]
    unknown = sorted(set(table) - set(required) - set(optional))
    if missing:
        raise TilerError(f"{where} has no {', '.join(missing)}")
    if unknown:
        raise TilerError(f"{where} has unknown keys {', '.join(unknown)}")


def _typed(value, kind, where):
    if isinstance(value, bool) and kind is not bool or not isinstance(value, kind):
        names = " or ".join(one.__name__ for one in (kind if isinstance(kind, tuple) else (kind,)))
        raise TilerError(f"{where} is {value!r}, not a {names}")
    return value


def parse_block(data):
    _keys(data, ("design", "pad_pitches", "margin", "row"), ("pin", "spine"), "block description")
    pitches = _typed(data["pad_pitches"], int, "pad_pitches")
    if pitches < 1:
        raise TilerError(f"pad_pitches is {pitches}, not a positive count")
    margin = _typed(data["margin"], (int, float), "margin")
    if margin < 0:
        raise TilerError(f"margin is {margin}, below 0")

    rows = []
    for number, row in enumerate(_typed(data["row"], list, "row")):
        where = f"row {number}"
        _keys(row, ("flip", "cells"), (), where)
        entries = []
        for index, entry in enumerate(_typed(row["cells"], list, f"{where} cells")):
            place = f"{where} cell {index}"
            _keys(entry, ("instance", "cell"), ("site",), place)
            site = entry.get("site")
            if site is not None and (_typed(site, int, f"{place} site") < 0):
                raise TilerError(f"{place} site is {site}, below 0")
            entries.append(Entry(_typed(entry["instance"], str, f"{place} instance"),
                                 _typed(entry["cell"], str, f"{place} cell"), site))
        rows.append(Row(_typed(row["flip"], bool, f"{where} flip"), tuple(entries)))
    if not rows:
        raise TilerError("block description has no row")

    pins = []
    for index, pin in enumerate(_typed(data.get("pin", []), list, "pin")):
        where = f"pin {index}"
        _keys(pin, ("name", "direction", "edge", "layer", "at"), (), where)
        direction = _typed(pin["direction"], str, f"{where} direction").upper()
        if direction not in DIRECTIONS:
            raise TilerError(f"{where} direction is {pin['direction']}, not one of {', '.join(DIRECTIONS)}")
        if pin["edge"] not in EDGES:
            raise TilerError(f"{where} edge is {pin['edge']!r}, not one of {', '.join(EDGES)}")
        if pin["layer"] not in PIN_LAYERS:
            raise TilerError(f"{where} layer is {pin['layer']!r}, not one of {', '.join(PIN_LAYERS)}")
        instance, _, target = _typed(pin["at"], str, f"{where} at").partition("/")
        if not instance or not target:
            raise TilerError(f"{where} at is {pin['at']!r}, not INSTANCE/PIN")
        pins.append(PinPlan(_typed(pin["name"], str, f"{where} name"), direction, pin["edge"],
                            pin["layer"], instance, target))

    spine = None
    if "spine" in data:
        _keys(data["spine"], ("x",), (), "spine")
        x = _typed(data["spine"]["x"], (int, float), "spine x")
        if x < 0:
            raise TilerError(f"spine x is {x}, below 0")
        spine = nm(x)

    return Block(_typed(data["design"], str, "design"), pitches, nm(margin), tuple(rows), tuple(pins), spine)


def read_block(path):
    path = Path(path)
    if not path.is_file():
        raise TilerError(f"block description {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TilerError(f"block description {path} does not parse: {error}") from None
    return parse_block(data)


# Placement

@dataclass(frozen=True)
class Placed:
    instance: str
    macro: Macro
    x: int
    y: int
    orient: str


@dataclass(frozen=True)
class PlacedPin:
    name: str
    direction: str
    layer: str
    x: int                        # centre of the pin on its edge
    y: int                        # the edge
    box: tuple                    # relative to (x, y)


@dataclass(frozen=True)
class Spine:
    net: str
    x: int
    width: int
    via: str
    landings: tuple               # y of each Via3, one a row from the bottom
    instances: tuple              # the CML cells whose VBN the spine joins


@dataclass(frozen=True)
class Floorplan:
    design: str
    width: int
    height: int
    site_width: int
    row_sites: int
    rows: tuple                   # (name, y, orient)
    placed: tuple
    pins: tuple
    spine: Spine | None = None
    sites: tuple = ()             # per row, (first site, end site, instance) of each cell standing in it


def _pin_x(placed, pin):
    shapes = placed.macro.pins.get(pin)
    if not shapes:
        raise TilerError(f"{placed.instance} ({placed.macro.name}) has no pin {pin}")
    left = min(box[0] for _, box in shapes)
    right = max(box[2] for _, box in shapes)
    centre = (left + right) // 2
    if placed.orient in ("N", "FS"):
        return placed.x + centre
    return placed.x + placed.macro.width - centre


def _snap(x, pitch, offset=0):
    return offset + round((x - offset) / pitch) * pitch


def _rows_high(block, number, entry, macro, row_height):
    """1 or 2. A two-row cell stands in a row that is not flipped, below a flipped one."""
    if macro.height == row_height:
        return 1
    if macro.height != 2 * row_height:
        raise TilerError(f"row {number}: {entry.cell} is {macro.height / DEF_UNITS} um high, "
                         f"not one or two rows of {slice.ROW_HEIGHT} um")
    cell = f"{entry.instance} ({entry.cell}) is two rows high"
    if block.rows[number].flip:
        raise TilerError(f"row {number}: {cell}, so it stands in a row that is not flipped, and row {number} is flipped")
    if number + 1 == len(block.rows):
        raise TilerError(f"row {number}: {cell}, and row {number} is the last row, so no row above takes its upper half")
    if not block.rows[number + 1].flip:
        raise TilerError(f"row {number + 1} must be flipped to take the upper half of {entry.instance} ({entry.cell}) "
                         f"from row {number}")
    return 2


def tile(block, macros, pitch, track_pitches=None, via=None):
    """Places BLOCK with MACROS (name: Macro) in a die of block.pad_pitches x PITCH um."""
    site_width, row_height = nm(slice.SITE_WIDTH), nm(slice.ROW_HEIGHT)
    width = block.pad_pitches * nm(pitch)
    row_sites = width // site_width
    height = 2 * block.margin + len(block.rows) * row_height

    rows, placed, names = [], [], set()
    # (first site, end site, Placed) of each row: its own cells, and the two-row cells from the row below
    occupied = [[] for _ in block.rows]
    for number, row in enumerate(block.rows):
        y = block.margin + number * row_height
        orient = "FS" if row.flip else "N"
        rows.append((f"ROW_{number}", y, orient))
        below = list(occupied[number])
        end = 0
        for entry in row.entries:
            if entry.instance in names:
                raise TilerError(f"instance {entry.instance} is placed twice")
            names.add(entry.instance)
            if entry.cell not in macros:
                raise TilerError(f"row {number}: no LEF of cell {entry.cell} ({entry.instance})")
            macro = macros[entry.cell]
            rows_high = _rows_high(block, number, entry, macro, row_height)
            if macro.width % site_width:
                raise TilerError(f"row {number}: {entry.cell} is {macro.width / DEF_UNITS} um wide, "
                                 f"not a whole number of {slice.SITE_WIDTH} um sites")
            start = end if entry.site is None else entry.site
            if start < end:
                raise TilerError(f"row {number}: {entry.instance} at site {start} overlaps the cell before, "
                                 f"which ends at site {end}")
            sites = macro.width // site_width
            if start + sites > row_sites:
                raise TilerError(f"row {number} is over-full: {entry.instance} ends at site {start + sites}, "
                                 f"and the row holds {row_sites} sites")
            for first, stop, tall in below:
                if start < stop and first < start + sites:
                    raise TilerError(f"row {number}: {entry.instance} at site {start} ends at site {start + sites} "
                                     f"and overlaps {tall.instance} ({tall.macro.name}) from row {number - 1}, "
                                     f"which is two rows high and takes sites {first} to {stop} of row {number}")

            one = Placed(entry.instance, macro, start * site_width, y, orient)
            placed.append(one)
            for taken_row in range(number, number + rows_high):
                occupied[taken_row].append((start, start + sites, one))
            end = start + sites
        if not occupied[number]:
            raise TilerError(f"row {number} holds no cell")

    # A two-row cell's lower track joins the runs of its own row, and its upper track those of the row above
    runs = []                     # (row, [Placed]) of abutted CML cells
    for number, cells in enumerate(occupied):
        end, last = 0, None
        for start, stop, one in sorted(cells, key=lambda item: item[0]):
            if one.macro.cml:
                if last is not None and last.cml and start == end:
                    runs[-1][1].append(one)
                else:
                    runs.append((number, [one]))
            end, last = stop, one.macro
    groups = _joined(runs)

    spine, fed = None, set()
    if block.spine is not None:
        spine, fed = _spine(block, rows, runs, groups, via or read_via(kit.tech_lef_path(), SPINE_VIA))

    # Every other run is fed by a bias cell at its left end, through the abutted track, or joined
    # through a two-row cell to a run that is
    for group in groups:
        if fed.intersection(group):
            continue
        if not any(runs[index][1][0].macro.name == BIAS_CELL for index in group):
            number, cells = runs[group[0]]
            first = cells[0]
            raise TilerError(f"row {number}: {first.instance} ({first.macro.name}) at site {first.x // site_width} "
                             f"starts a CML run that does not start at {BIAS_CELL}, and no spine lands on it")
        biases = _biases(runs, group)
        if len(group) > 1 and len(biases) != 1:
            number, cells = runs[group[0]]
            raise TilerError(f"row {number}: the CML runs that two-row cells join to the run of {cells[0].instance} "
                             f"are fed by {len(biases)} {BIAS_CELL} ({', '.join(biases)}), not exactly one")

    by_name = {one.instance: one for one in placed}
    pins, taken = [], set()
    for plan in block.pins:
        if plan.name in {pin.name for pin in pins}:
            raise TilerError(f"block pin {plan.name} is given twice")
        if plan.instance not in by_name:
            raise TilerError(f"block pin {plan.name} lines up with {plan.instance}, which is not placed")
        pin_pitch = nm((track_pitches or {}).get(plan.layer) or kit.lef_pitch(kit.tech_lef_path(), plan.layer))
        x = _snap(_pin_x(by_name[plan.instance], plan.pin), pin_pitch)
        half = nm(kit.rule("Mn.a")) // 2
        if x - half < 0 or x + half > width:
            raise TilerError(f"block pin {plan.name} at x = {x / DEF_UNITS} um is off the die")
        key = (plan.edge, plan.layer, x)
        if key in taken:
            raise TilerError(f"block pin {plan.name} falls on the {plan.layer} track at x = {x / DEF_UNITS} um "
                             f"of the {plan.edge} edge, which another pin holds")
        taken.add(key)
        # A pin that the router reaches by a via alone must meet the metal's least area by itself
        length = _pin_length(half, block.margin)
        y, box = (0, (-half, 0, half, length)) if plan.edge == "bottom" else (height, (-half, -length, half, 0))
        pins.append(PlacedPin(plan.name, plan.direction, plan.layer, x, y, box))

    sites = tuple(tuple((start, stop, one.instance) for start, stop, one in sorted(cells, key=lambda item: item[0]))
                  for cells in occupied)
    return Floorplan(block.design, width, height, site_width, row_sites, tuple(rows), tuple(placed), tuple(pins),
                     spine, sites)


def _joined(runs):
    """Indexes of RUNS in groups that share a two-row cell, each group and its members in run order."""
    parent = list(range(len(runs)))

    def root(index):
        while parent[index] != index:
            index = parent[index]
        return index

    seen = {}
    for index, (_, cells) in enumerate(runs):
        for one in cells:
            if one.instance in seen:
                parent[root(index)] = root(seen[one.instance])
            else:
                seen[one.instance] = index
    groups = {}
    for index in range(len(runs)):
        groups.setdefault(root(index), []).append(index)
    return sorted(groups.values())


def _instances(runs, indexes):
    # a two-row cell stands in two runs, and is named once
    return list(dict.fromkeys(one.instance for index in indexes for one in runs[index][1]))


def _biases(runs, indexes):
    return list(dict.fromkeys(one.instance for index in indexes for one in runs[index][1]
                              if one.macro.name == BIAS_CELL))


def _track_shapes(one):
    """The Metal3 rects of a placed cell's VBN pin, in the block's nm."""
    height = one.macro.height
    shapes = []
    for layer, (left, bottom, right, top) in one.macro.pins[slice.BIAS_NET]:
        if layer != slice.BIAS_LAYER:
            continue
        if one.orient == "FS":
            bottom, top = height - top, height - bottom
        shapes.append((one.x + left, one.y + bottom, one.x + right, one.y + top))
    return shapes


def _covered(box, shapes):
    """Whether the union of SHAPES that span the height of BOX covers it."""
    left, bottom, right, top = box
    start = reach = None
    for x0, x1 in sorted((x0, x1) for x0, y0, x1, y1 in shapes if y0 <= bottom and y1 >= top):
        if reach is None or x0 > reach:
            start, reach = x0, x1
        else:
            reach = max(reach, x1)
        if start <= left and right <= reach:
            return True
    return False


def _spine(block, rows, runs, groups, via):
    """Lands the spine on one CML run of every row, and checks that one bias cell feeds it and
    every run joined to it. Gives the spine and the indexes of those runs."""
    x = block.spine
    where = f"the spine at x = {x / DEF_UNITS} um"
    for layer in (slice.BIAS_LAYER, SPINE_LAYER):
        if layer not in via.shapes:
            raise TilerError(f"via {via.name} has no {layer}")
    grid = nm(kit.rule("grid"))
    if x % grid:
        raise TilerError(f"{where} is off the {grid} nm manufacturing grid")
    if len(rows) < 2:
        raise TilerError(f"{where} needs at least two rows to join, and the block has {len(rows)}")

    left, bottom, right, top = via.shapes[slice.BIAS_LAYER]
    landings, fed = [], []
    for number, (_, y, _) in enumerate(rows):
        centre = y + nm(slice.BIAS_CENTRE)
        box = (x + left, centre + bottom, x + right, centre + top)
        under = [index for index, (row, cells) in enumerate(runs)
                 if row == number and _covered(box, [shape for one in cells for shape in _track_shapes(one)])]
        if not under:
            raise TilerError(f"row {number}: no CML run lies under {where}; the {via.name} needs the VBN track "
                             f"on {slice.BIAS_LAYER} from x = {box[0] / DEF_UNITS} to {box[2] / DEF_UNITS} um")
        landings.append(centre)
        fed += under
    fed += [index for group in groups if set(fed).intersection(group) for index in group if index not in fed]

    biases = _biases(runs, fed)
    if len(biases) != 1:
        raise TilerError(f"{where} is fed by {len(biases)} {BIAS_CELL} ({', '.join(biases) or 'none'}), "
                         f"not exactly one")

    metal = via.shapes[SPINE_LAYER]
    spine = Spine(slice.BIAS_NET, x, metal[2] - metal[0], via.name, tuple(landings), tuple(_instances(runs, fed)))
    return spine, set(fed)


# DEF

def write_def(plan, path):
    lines = [
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        f"DESIGN {plan.design} ;",
        f"UNITS DISTANCE MICRONS {DEF_UNITS} ;",
        f"DIEAREA ( 0 0 ) ( {plan.width} {plan.height} ) ;",
    ]
    for name, y, orient in plan.rows:
        lines.append(f"ROW {name} {slice.SITE} 0 {y} {orient} DO {plan.row_sites} BY 1 STEP {plan.site_width} 0 ;")

    lines.append(f"COMPONENTS {len(plan.placed)} ;")
    for one in plan.placed:
        lines.append(f"- {one.instance} {one.macro.name} + FIXED ( {one.x} {one.y} ) {one.orient} ;")
    lines.append("END COMPONENTS")

    lines.append(f"PINS {len(plan.pins)} ;")
    for pin in plan.pins:
        left, bottom, right, top = pin.box
        lines += [f"- {pin.name} + NET {pin.name} + DIRECTION {pin.direction} + USE SIGNAL",
                  f"  + PORT + LAYER {pin.layer} ( {left} {bottom} ) ( {right} {top} )",
                  f"  + FIXED ( {pin.x} {pin.y} ) N ;"]
    lines.append("END PINS")

    spine = plan.spine
    if spine is not None:
        joined = " ".join(f"( {instance} {spine.net} )" for instance in spine.instances)
        lines += ["SPECIALNETS 1 ;",
                  f"- {spine.net} {joined} + USE SIGNAL",
                  f"  + ROUTED {SPINE_LAYER} {spine.width} ( {spine.x} {spine.landings[0]} ) "
                  f"( * {spine.landings[-1]} )"]
        lines += [f"  NEW {slice.BIAS_LAYER} 0 ( {spine.x} {y} ) {spine.via}" for y in spine.landings]
        lines[-1] += " ;"
        lines.append("END SPECIALNETS")
    lines += ["END DESIGN", ""]

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def floorplan(block_path, out, lefs, io_lef=None):
    pitch = pad_pitch(io_lef)
    block = read_block(block_path)
    cells = {entry.cell for row in block.rows for entry in row.entries}
    macros = {cell: read_macro(lefs, cell) for cell in sorted(cells)}
    plan = tile(block, macros, pitch)
    write_def(plan, out)
    return plan


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elvane.tiler")
    parser.add_argument("block", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("lefs", nargs="+", type=Path)
    parser.add_argument("--io-lef", type=Path, help="sg13g2_io LEF (default: the kit's)")
    args = parser.parse_args(argv)
    try:
        plan = floorplan(args.block, args.out, args.lefs, args.io_lef)
    except (TilerError, kit.KitError) as error:
        print(f"tiler: {error}", file=sys.stderr)
        return 1
    used = sum(stop - start for cells in plan.sites for start, stop, _ in cells)
    spine = f", spine at x = {plan.spine.x / DEF_UNITS} um" if plan.spine else ""
    print(f"{plan.design}: {plan.width / DEF_UNITS} x {plan.height / DEF_UNITS} um, {len(plan.rows)} rows of "
          f"{plan.row_sites} sites, {len(plan.placed)} instances on {used:.0f} sites, {len(plan.pins)} pins{spine} "
          f"-> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
