"""Paths, layers, rule values and pad pitch of the IHP SG13G2 kit under $PDK_ROOT."""

import functools
import json
import os
import re
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
PAD_MACRO = "sg13g2_IOPadIn"


class KitError(Exception):
    pass


# Paths

def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    path = Path(root)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT names {path}, which is not a folder")
    return path


def kit_root(kit=KIT):
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit {kit} is missing: no folder {path}")
    return path


def kit_path(relative, kit=KIT):
    path = kit_root(kit) / relative
    if not path.exists():
        raise KitError(f"kit {kit} has no {relative} (looked for {path})")
    return path


def layer_map_path(kit=KIT):
    return kit_path("libs.tech/klayout/tech/sg13g2.map", kit)


def layer_properties_path(kit=KIT):
    return kit_path("libs.tech/klayout/tech/sg13g2.lyp", kit)


def drc_rules_path(kit=KIT):
    return kit_path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", kit)


def io_lef_path(kit=KIT):
    return kit_path("libs.ref/sg13g2_io/lef/sg13g2_io.lef", kit)


def stdcell_lef_path(kit=KIT):
    return kit_path("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef", kit)


def tech_lef_path(kit=KIT):
    return kit_path("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef", kit)


def stdcell_gds_path(kit=KIT):
    return kit_path("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds", kit)


def ngspice_models_path(kit=KIT):
    return kit_path("libs.tech/ngspice/models", kit)


def spiceinit_path(kit=KIT):
    return kit_path("libs.tech/ngspice/.spiceinit", kit)


def magic_tech_path(kit=KIT):
    return kit_path("libs.tech/magic", kit)


def klayout_python_paths(kit=KIT):
    return (
        kit_path("libs.tech/klayout/python", kit),
        kit_path("libs.tech/klayout/python/pycell4klayout-api/source/python", kit),
    )


def _existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{what} {path} is missing")
    return path


def _cached(what):
    # Keyed on the file's modification time as well, so a rewritten file is read again.
    def decorate(reader):
        cache = functools.lru_cache(maxsize=None)(lambda path, stamp: reader(path))

        @functools.wraps(reader)
        def wrapper(path):
            path = _existing(path, what)
            return cache(path, path.stat().st_mtime_ns)
        return wrapper
    return decorate


# Layer tables

# EDI purposes of the stream map, named as the layer properties name them
_MAP_PURPOSES = {
    "NET": "drawing", "SPNET": "drawing", "VIA": "drawing", "ALL": "drawing",
    "PIN": "pin", "LEFPIN": "pin",
    "FILL": "filler",
    "LEFOBS": "obs",
}


def _add(table, key, numbers, source):
    if table.setdefault(key, numbers) != numbers:
        raise KitError(f"{source} gives {key[0]}.{key[1]} twice, as "
                       f"{table[key][0]}/{table[key][1]} and {numbers[0]}/{numbers[1]}")


@_cached("layer map")
def read_layer_map(path):
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 4 or not (fields[2].isdigit() and fields[3].isdigit()):
            raise KitError(f"layer map {path} line {number} does not parse: {line!r}")
        name, kinds, gds_layer, datatype = fields
        numbers = (int(gds_layer), int(datatype))

        # NAME rows carry the text layer of the layer named after them
        if name == "NAME":
            _add(table, (kinds.split("/")[0], "text"), numbers, path)
            continue

        kinds = set(kinds.split(","))
        unknown = kinds - set(_MAP_PURPOSES)
        if unknown:
            raise KitError(f"layer map {path} line {number} has unknown kind "
                           f"{','.join(sorted(unknown))}")
        # a drawing row also lists PIN, because nets and pins may be drawn there
        purposes = {_MAP_PURPOSES[kind] for kind in kinds}
        if "drawing" in purposes:
            purposes.discard("pin")
        if len(purposes) != 1:
            raise KitError(f"layer map {path} line {number} mixes purposes: {line!r}")
        _add(table, (name, purposes.pop()), numbers, path)
    if not table:
        raise KitError(f"layer map {path} holds no layers")
    return table


@_cached("layer properties")
def read_layer_properties(path):
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise KitError(f"layer properties {path} do not parse: {error}") from None
    table = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        if "." not in name:
            continue
        source = (entry.findtext("source") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source)
        if not match:
            raise KitError(f"layer properties {path} give {name} the source {source!r}")
        layer_name, purpose = name.split(".", 1)
        _add(table, (layer_name, purpose), (int(match[1]), int(match[2])), path)
    if not table:
        raise KitError(f"layer properties {path} hold no layers")
    return table


def layer(name, purpose="drawing", kit=KIT):
    # The stream map covers the metals and vias, the layer properties every other layer.
    for table in (read_layer_map(layer_map_path(kit)),
                  read_layer_properties(layer_properties_path(kit))):
        if (name, purpose) in table:
            return table[name, purpose]
    raise KitError(f"kit {kit} has no layer {name}.{purpose} in its layer map or layer properties")


def layer_name(numbers, kit=KIT):
    numbers = tuple(numbers)
    for (name, purpose), value in read_layer_properties(layer_properties_path(kit)).items():
        if value == numbers:
            return name, purpose
    raise KitError(f"kit {kit} names no layer {numbers[0]}/{numbers[1]}")


@_cached("layout")
def _read_layout(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitError(f"layout {path} does not read: {error}") from None
    return layout


def stdcell_layout(kit=KIT):
    return _read_layout(stdcell_gds_path(kit))


def label_purpose(kit=KIT):
    # Taken from the kit's own standard cells, whose pin labels sit on the metals.
    layout = stdcell_layout(kit)
    routing = {numbers[0] for (name, purpose), numbers
               in read_layer_map(layer_map_path(kit)).items() if purpose == "pin"}
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in routing:
            continue
        for cell in layout.each_cell():
            if next(iter(cell.shapes(index).each(db.Shapes.STexts)), None) is not None:
                found.add(layer_name((info.layer, info.datatype), kit)[1])
                break
    if len(found) != 1:
        raise KitError(f"kit {kit} standard cells label their pins on "
                       f"{len(found)} purposes ({', '.join(sorted(found)) or 'none'}), expected one")
    return found.pop()


def label_layer(metal, kit=KIT):
    return layer(metal, label_purpose(kit), kit)


# Rule values

@_cached("DRC rule values")
def read_rules(path):
    try:
        content = json.loads(path.read_text())
    except ValueError as error:
        raise KitError(f"DRC rule values {path} do not parse: {error}") from None
    rules = content.get("drc_rules") if isinstance(content, dict) else None
    if not isinstance(rules, dict) or not rules:
        raise KitError(f"DRC rule values {path} have no drc_rules table")
    return rules


def rule(name, kit=KIT, path=None):
    rules = read_rules(path or drc_rules_path(kit))
    key = name.replace(".", "_")
    if key not in rules:
        raise KitError(f"kit {kit} has no DRC rule {name}")
    value = rules[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"kit {kit} gives DRC rule {name} no number ({value!r})")
    return value


# LEF

def lef_block(path, kind, name):
    path = _existing(path, "LEF")
    lines = []
    inside = False
    for line in path.read_text().splitlines():
        tokens = line.split("#", 1)[0].split()
        if not inside:
            inside = tokens == [kind, name]
            continue
        if tokens == ["END", name]:
            return lines
        if tokens:
            lines.append((tokens, line.strip()))
    if inside:
        raise KitError(f"LEF {path} does not end {kind} {name}")
    raise KitError(f"LEF {path} has no {kind} {name}")


def _number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise KitError(f"LEF {path} line {line!r} does not parse") from None
    if value <= 0:
        raise KitError(f"LEF {path} line {line!r} gives a size that is not positive")
    return value


def lef_size(path, kind, name):
    sizes = [(tokens, line) for tokens, line in lef_block(path, kind, name) if tokens[0] == "SIZE"]
    if len(sizes) != 1:
        raise KitError(f"LEF {path} gives {kind} {name} {len(sizes)} SIZE statements, expected one")
    tokens, line = sizes[0]
    if len(tokens) != 5 or tokens[2] != "BY" or tokens[4] != ";":
        raise KitError(f"LEF {path} line {line!r} does not parse")
    return _number(tokens[1], path, line), _number(tokens[3], path, line)


def lef_pitch(path, metal):
    block = lef_block(path, "LAYER", metal)
    pitches = [(tokens, line) for tokens, line in block if tokens[0] == "PITCH"]
    directions = [tokens[1] for tokens, line in block if tokens[0] == "DIRECTION" and len(tokens) > 1]
    if len(pitches) != 1:
        raise KitError(f"LEF {path} gives {metal} {len(pitches)} PITCH statements, expected one")
    tokens, line = pitches[0]
    if tokens[-1] != ";" or len(tokens) not in (3, 4):
        raise KitError(f"LEF {path} line {line!r} does not parse")
    values = [_number(text, path, line) for text in tokens[1:-1]]

    # two values are x and y, and the tracks of a horizontal layer step in y
    if len(values) == 2:
        return values[1] if directions == ["HORIZONTAL"] else values[0]
    return values[0]


def pad_pitch(lef_path=None, kit=KIT):
    width, _ = lef_size(lef_path or io_lef_path(kit), "MACRO", PAD_MACRO)
    return width


# PCell library

def load_pcell_library(kit=KIT):
    for folder in klayout_python_paths(kit):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    # The library writes each preprocessed module under a fixed name in the temporary folder
    # and deletes it after loading, so two builds at once race for the same file. Each
    # process therefore loads it from a folder of its own.
    shared = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="elvane_pcells_")
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    except Exception as error:
        raise KitError(f"kit {kit} PCell library sg13g2_pycell_lib does not load: {error}") from None
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = shared
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError(f"kit {kit} PCell library SG13_dev is not registered after import")
    return library
