"""Liberty files of the CML library: the writer, and a reader for the subset that the writer uses."""

import dataclasses
import re
from pathlib import Path

LIBRARY = "elvane_cml"


class LibertyError(RuntimeError):
    pass


@dataclasses.dataclass
class Arc:
    """A delay arc: tables keyed cell_rise, cell_fall, rise_transition and fall_transition, each a
    list over input slew of lists over load, in seconds. kind is its timing_type."""

    pin: str
    related: str
    sense: str
    tables: dict
    kind: str = "combinational"


@dataclasses.dataclass
class Constraint:
    """A timing check on pin against related, in seconds: kind is setup_falling, hold_falling or
    min_pulse_width; tables are keyed rise_constraint and fall_constraint, each a list over the
    related pin's slew of lists over the constrained pin's (min_pulse_width: one list over the
    pin's slew)."""

    pin: str
    related: str
    kind: str
    tables: dict


@dataclasses.dataclass
class CmlData:
    """One CML cell at one corner, in SI units. energy is keyed (output, edge), capacitance
    (input pin, its edge), leakage by input state ("low" with the pair's first pin low, "high")."""

    name: str
    pair: tuple
    outputs: tuple
    slews: list
    loads: list
    arcs: list
    energy: dict
    capacitance: dict
    leakage: dict
    vbn_capacitance: float = None


@dataclasses.dataclass
class LatchData:
    """A CML latch at one corner, in SI units. arcs hold the data and clock pins' delay arcs,
    energy is keyed (output, related pin, output edge), capacitance (input pin, its edge), leakage
    (clock, data, stored) with each a level of the pair's first pin. constraints are over
    constraint_slews."""

    name: str
    data: tuple
    clock: tuple
    outputs: tuple
    slews: list
    loads: list
    arcs: list
    energy: dict
    capacitance: dict
    leakage: dict
    constraint_slews: list
    constraints: list
    vbn_capacitance: float = None


@dataclasses.dataclass
class BiasData:
    name: str
    vref_capacitance: float
    leakage: float


def file_name(corner_name):
    return f"{LIBRARY}_{corner_name}.lib"


def lef_area(path, name):
    """Width times height of a macro's SIZE in its LEF, in um2."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no LEF {path}")
    macro = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", path.read_text(errors="replace"))
    if not macro:
        raise LibertyError(f"{path} has no macro {name}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro[1], re.M)
    if not size:
        raise LibertyError(f"{path}: macro {name} has no SIZE")
    try:
        return float(size[1]) * float(size[2])
    except ValueError:
        raise LibertyError(f"{path}: macro {name} has an unreadable SIZE") from None


# Writer

def _values(rows, scale):
    return ", \\\n".join(f'"{", ".join(f"{value * scale:.6g}" for value in row)}"' for row in rows)


def _index(values, scale):
    return ", ".join(f"{value * scale:.6g}" for value in values)


def _check_table(name, rows, slews, loads):
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"{name}: a table of {len(rows)} rows for {len(slews)} slews and {len(loads)} loads")


def _check_grid(data):
    if len(data.slews) < 2 or len(data.loads) < 2:
        raise LibertyError(f"{data.name}: a grid of {len(data.slews)} slews and {len(data.loads)} loads; each axis needs two or more")
    if sorted(data.slews) != list(data.slews) or sorted(data.loads) != list(data.loads) or len(set(data.slews)) != len(data.slews) \
            or len(set(data.loads)) != len(data.loads):
        raise LibertyError(f"{data.name}: the grid's slews and loads must rise")


def _arc_lines(name, arc, template, slews, loads):
    lines = ["      timing () {", f'        related_pin : "{arc.related}" ;', f"        timing_sense : {arc.sense} ;",
             f"        timing_type : {arc.kind} ;"]
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        if kind not in arc.tables:
            raise LibertyError(f"{name}: the arc {arc.related} to {arc.pin} has no {kind}")
        _check_table(f"{name} {arc.related} to {arc.pin} {kind}", arc.tables[kind], slews, loads)
        lines += [f"        {kind} ({template}) {{", f"          values ({_values(arc.tables[kind], 1e9)}) ;", "        }"]
    return lines + ["      }"]


def _cml_cell(data, area, vdd):
    _check_grid(data)
    template = f"grid_{data.name}"
    first, second = data.pair
    lines = [f"  cell ({data.name}) {{",
             f"    area : {area:.6g} ;",
             "    dont_use : true ;",
             "    dont_touch : true ;",
             f"    cell_leakage_power : {(data.leakage['low'] + data.leakage['high']) / 2 * 1e6:.6g} ;",
             "    leakage_power () {",
             f'      when : "!{first} & {second}" ;',
             f"      value : {data.leakage['low'] * 1e6:.6g} ;",
             "    }",
             "    leakage_power () {",
             f'      when : "{first} & !{second}" ;',
             f"      value : {data.leakage['high'] * 1e6:.6g} ;",
             "    }",
             "    pg_pin (VDD) {", "      pg_type : primary_power ;", "      voltage_name : VDD ;", "    }",
             "    pg_pin (VSS) {", "      pg_type : primary_ground ;", "      voltage_name : VSS ;", "    }"]
    for pin in data.pair:
        rise, fall = data.capacitance[(pin, "rise")], data.capacitance[(pin, "fall")]
        lines += [f"    pin ({pin}) {{", "      direction : input ;",
                  f"      capacitance : {(rise + fall) / 2 * 1e15:.6g} ;",
                  f"      rise_capacitance : {rise * 1e15:.6g} ;",
                  f"      fall_capacitance : {fall * 1e15:.6g} ;",
                  "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;", "    }"]
    if data.vbn_capacitance is not None:
        lines += ["    pin (VBN) {", "      direction : input ;", f"      capacitance : {data.vbn_capacitance * 1e15:.6g} ;",
                  "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;", "    }"]
    for output, sense in data.outputs:
        function = first if sense > 0 else f"!{first}"
        lines += [f"    pin ({output}) {{", "      direction : output ;", f'      function : "{function}" ;',
                  f"      max_capacitance : {data.loads[-1] * 1e15:.6g} ;",
                  "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;"]
        for arc in (arc for arc in data.arcs if arc.pin == output):
            lines += ["      timing () {", f'        related_pin : "{arc.related}" ;', f"        timing_sense : {arc.sense} ;",
                      "        timing_type : combinational ;"]
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if kind not in arc.tables:
                    raise LibertyError(f"{data.name}: the arc {arc.related} to {output} has no {kind}")
                _check_table(f"{data.name} {arc.related} to {output} {kind}", arc.tables[kind], data.slews, data.loads)
                lines += [f"        {kind} ({template}) {{", f"          values ({_values(arc.tables[kind], 1e9)}) ;", "        }"]
            lines.append("      }")
        lines += ["      internal_power () {", f'        related_pin : "{first}" ;']
        for edge in ("rise", "fall"):
            rows = data.energy[(output, edge)]
            _check_table(f"{data.name} {output} {edge}_power", rows, data.slews, data.loads)
            lines += [f"        {edge}_power (energy_{data.name}) {{", f"          values ({_values(rows, 1e15)}) ;", "        }"]
        lines += ["      }", "    }"]
    lines.append("  }")
    templates = [f"  lu_table_template ({template}) {{", "    variable_1 : input_net_transition ;",
                 "    variable_2 : total_output_net_capacitance ;", f'    index_1 ("{_index(data.slews, 1e9)}") ;',
                 f'    index_2 ("{_index(data.loads, 1e15)}") ;', "  }",
                 f"  power_lut_template (energy_{data.name}) {{", "    variable_1 : input_transition_time ;",
                 "    variable_2 : total_output_net_capacitance ;", f'    index_1 ("{_index(data.slews, 1e9)}") ;',
                 f'    index_2 ("{_index(data.loads, 1e15)}") ;', "  }"]
    return templates, lines


def _pair_when(pins, level):
    first, second = pins
    return f"{first} & !{second}" if level else f"!{first} & {second}"


def _latch_cell(data, area):
    _check_grid(data)
    slews = list(data.constraint_slews)
    if len(slews) < 3 or sorted(set(slews)) != slews:
        # signoff cannot tell a table of two by two from its transpose
        raise LibertyError(f"{data.name}: constraint slews {slews}; they must rise, three or more")
    grid, energy, constraint, pulse = (f"{kind}_{data.name}" for kind in ("grid", "energy", "constraint", "pulse"))
    outputs = [name for name, _ in data.outputs]
    states = sorted(data.leakage)
    if not states:
        raise LibertyError(f"{data.name}: no standing power of any state")
    lines = [f"  cell ({data.name}) {{",
             f"    area : {area:.6g} ;",
             "    dont_use : true ;",
             "    dont_touch : true ;",
             f"    cell_leakage_power : {sum(data.leakage.values()) / len(states) * 1e6:.6g} ;"]
    for clock, level, stored in states:
        when = " & ".join([_pair_when(data.clock, clock), _pair_when(data.data, level), _pair_when(outputs[:2], stored)])
        lines += ["    leakage_power () {", f'      when : "{when}" ;', f"      value : {data.leakage[(clock, level, stored)] * 1e6:.6g} ;", "    }"]
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power ;", "      voltage_name : VDD ;", "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground ;", "      voltage_name : VSS ;", "    }"]

    checks = {}
    for check in data.constraints:
        template = pulse if check.kind == "min_pulse_width" else constraint
        if check.kind not in ("setup_falling", "hold_falling", "min_pulse_width") or not check.tables:
            raise LibertyError(f"{data.name}: cannot write the {check.kind} of {check.pin}")
        group = ["      timing () {", f'        related_pin : "{check.related}" ;', f"        timing_type : {check.kind} ;"]
        for kind, rows in check.tables.items():
            height = 1 if check.kind == "min_pulse_width" else len(slews)
            if kind not in ("rise_constraint", "fall_constraint") or len(rows) != height or any(len(row) != len(slews) for row in rows):
                raise LibertyError(f"{data.name}: the {check.kind} {kind} of {check.pin} is not a table over the constraint slews")
            group += [f"        {kind} ({template}) {{", f"          values ({_values(rows, 1e9)}) ;", "        }"]
        checks.setdefault(check.pin, []).extend([*group, "      }"])
    for pin in (*data.data, *data.clock):
        rise, fall = data.capacitance[(pin, "rise")], data.capacitance[(pin, "fall")]
        lines += [f"    pin ({pin}) {{", "      direction : input ;", *(["      clock : true ;"] if pin == data.clock[0] else []),
                  f"      capacitance : {(rise + fall) / 2 * 1e15:.6g} ;",
                  f"      rise_capacitance : {rise * 1e15:.6g} ;",
                  f"      fall_capacitance : {fall * 1e15:.6g} ;",
                  "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;", *checks.pop(pin, []), "    }"]
    if checks:
        raise LibertyError(f"{data.name}: a constraint on {', '.join(checks)}, which is no input pin")
    if data.vbn_capacitance is not None:
        lines += ["    pin (VBN) {", "      direction : input ;", f"      capacitance : {data.vbn_capacitance * 1e15:.6g} ;",
                  "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;", "    }"]
    for output, sense in data.outputs:
        lines += [f"    pin ({output}) {{", "      direction : output ;", f'      function : "{"IQ" if sense > 0 else "IQN"}" ;',
                  f"      max_capacitance : {data.loads[-1] * 1e15:.6g} ;",
                  "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;"]
        for arc in (arc for arc in data.arcs if arc.pin == output):
            lines += _arc_lines(data.name, arc, grid, data.slews, data.loads)
        for related in (arc.related for arc in data.arcs if arc.pin == output):
            lines += ["      internal_power () {", f'        related_pin : "{related}" ;']
            for edge in ("rise", "fall"):
                rows = data.energy[(output, related, edge)]
                _check_table(f"{data.name} {related} to {output} {edge}_power", rows, data.slews, data.loads)
                lines += [f"        {edge}_power ({energy}) {{", f"          values ({_values(rows, 1e15)}) ;", "        }"]
            lines.append("      }")
        lines.append("    }")
    lines += ["    latch (IQ, IQN) {", f'      data_in : "{data.data[0]}" ;', f'      enable : "{data.clock[0]}" ;', "    }", "  }"]
    templates = [f"  lu_table_template ({grid}) {{", "    variable_1 : input_net_transition ;",
                 "    variable_2 : total_output_net_capacitance ;", f'    index_1 ("{_index(data.slews, 1e9)}") ;',
                 f'    index_2 ("{_index(data.loads, 1e15)}") ;', "  }",
                 f"  power_lut_template ({energy}) {{", "    variable_1 : input_transition_time ;",
                 "    variable_2 : total_output_net_capacitance ;", f'    index_1 ("{_index(data.slews, 1e9)}") ;',
                 f'    index_2 ("{_index(data.loads, 1e15)}") ;', "  }",
                 f"  lu_table_template ({constraint}) {{", "    variable_1 : related_pin_transition ;",
                 "    variable_2 : constrained_pin_transition ;", f'    index_1 ("{_index(slews, 1e9)}") ;',
                 f'    index_2 ("{_index(slews, 1e9)}") ;', "  }",
                 f"  lu_table_template ({pulse}) {{", "    variable_1 : constrained_pin_transition ;",
                 f'    index_1 ("{_index(slews, 1e9)}") ;', "  }"]
    return templates, lines


def _bias_cell(data, area):
    return ["  cell (elvane_bias) {",
            f"    area : {area:.6g} ;",
            "    dont_use : true ;",
            "    dont_touch : true ;",
            f"    cell_leakage_power : {data.leakage * 1e6:.6g} ;",
            "    pg_pin (VDD) {", "      pg_type : primary_power ;", "      voltage_name : VDD ;", "    }",
            "    pg_pin (VSS) {", "      pg_type : primary_ground ;", "      voltage_name : VSS ;", "    }",
            "    pin (VREF) {", "      direction : input ;", f"      capacitance : {data.vref_capacitance * 1e15:.6g} ;",
            "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;", "    }",
            "    pin (VBN) {", "      direction : output ;", "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;", "    }",
            "  }"]


HEADER = """/*
 * {library}: Elvane CML cells at {corner} ({process}, {vdd:g} V, {temp:g} C).
 * Generated by elvane/libchar.py (python -m elvane.libchar) on the netlists that
 * signoff extract writes; do not edit.
 *
 * Thresholds are shares of each pin's own swing. A CML input swings from VDD - 0.3 V
 * to VDD, so its 50% point is the CML midpoint, VDD - 0.15 V. A CML output is measured
 * between the low and high at which it settles. Both pins of an input pair ramp together
 * as straight ramps, and both outputs of a pair carry the table's load.
 *
 * Leakage of a CML cell is its standing power: VDD times the tail and load current,
 * which flows all the time. It is the cell's real static power, not a leakage current.
 * VBN comes from an elvane_bias on a supply of its own, so these figures hold no share
 * of the bias cell, whose own standing power is its leakage below.
 *
 * Internal energy is what the supplies deliver on an edge beyond the standing current,
 * less C_load x VDD^2 / 2 for each output that switches, split equally over the two
 * outputs. A pair only moves its constant current from one side to the other, so the
 * energy is close to -C_load x VDD^2 / 2 an output, and adding the switching power that
 * STA counts gives back close to zero.
 *
 * elvane_cmllat_2 is open while CLK is high. Its CLK to Q arcs start with D opposite to
 * the stored value, and its D to Q arcs run with CLK high. Setup, hold and pulse width
 * are simulated with the tables' lightest load on both outputs, and each is the worse of
 * Q and Q_N. The setup is the least time from D's 50% crossing to CLK's falling one at
 * which both outputs take the new value, each with a delay from D at most 10% above its
 * delay when CLK falls long after. The hold is the least time from CLK's falling 50%
 * crossing to D's, negative where D may move first, at which both outputs keep the
 * stored value, each staying on its side of the level where it is judged (a 1 at
 * VDD - 0.05 V or above, a 0 at VDD - 0.25 V or below). The pulse width is the least CLK high pulse, 50% to 50%, after which both
 * outputs hold a new value of either level, each with a delay from CLK's rise at most
 * 10% above its delay after a long pulse. Each figure is found by halving a bracket
 * 8 times once both its ends have been simulated, and the end that passes is given.
 */
"""


def write(corner_name, vdd, temp, process, cells, areas):
    """The Liberty text of the CML library at one corner. cells holds BiasData and CmlData."""
    if not cells:
        raise LibertyError("no cell to write")
    name = f"{LIBRARY}_{corner_name}"
    templates, bodies = [], []
    for data in cells:
        if data.name not in areas:
            raise LibertyError(f"no area for {data.name}")
        if isinstance(data, BiasData):
            bodies += _bias_cell(data, areas[data.name])
        elif isinstance(data, (CmlData, LatchData)):
            more, body = _cml_cell(data, areas[data.name], vdd) if isinstance(data, CmlData) else _latch_cell(data, areas[data.name])
            templates += more
            bodies += body
        else:
            raise LibertyError(f"cannot write {data!r}")
    process_number = {"tt": 1, "ss": 1, "ff": 1}.get(process)
    if process_number is None:
        raise LibertyError(f"unknown process {process!r}")
    lines = [HEADER.format(library=name, corner=corner_name, process=process, vdd=vdd, temp=temp).rstrip("\n"),
             f"library ({name}) {{",
             "  delay_model : table_lookup ;",
             "  technology (cmos) ;",
             "  revision : 1 ;",
             '  time_unit : "1ns" ;',
             '  voltage_unit : "1V" ;',
             '  current_unit : "1uA" ;',
             '  pulling_resistance_unit : "1kohm" ;',
             '  leakage_power_unit : "1uW" ;',
             "  capacitive_load_unit (1, ff) ;",
             f"  nom_process : {process_number} ;",
             f"  nom_voltage : {vdd:g} ;",
             f"  nom_temperature : {temp:g} ;",
             f"  operating_conditions ({corner_name}) {{",
             f"    process : {process_number} ;",
             f"    voltage : {vdd:g} ;",
             f"    temperature : {temp:g} ;",
             "  }",
             f"  default_operating_conditions : {corner_name} ;",
             f"  voltage_map (VDD, {vdd:g}) ;",
             "  voltage_map (VSS, 0) ;"]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : 50 ;", f"  output_threshold_pct_{edge} : 50 ;",
                  f"  slew_lower_threshold_pct_{edge} : 20 ;", f"  slew_upper_threshold_pct_{edge} : 80 ;"]
    lines += ["  slew_derate_from_library : 1 ;",
              "  default_cell_leakage_power : 0 ;",
              "  default_fanout_load : 1 ;",
              "  default_inout_pin_cap : 0 ;",
              "  default_input_pin_cap : 0 ;",
              "  default_output_pin_cap : 0 ;",
              "  default_leakage_power_density : 0 ;",
              *templates, *bodies, "}"]
    return "\n".join(lines) + "\n"


# Reader

TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


@dataclasses.dataclass
class Group:
    kind: str
    names: list
    attributes: dict = dataclasses.field(default_factory=dict)
    complex: dict = dataclasses.field(default_factory=dict)
    groups: list = dataclasses.field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or name in group.names]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {' '.join(self.names)}: {len(found)} {kind} groups{f' named {name}' if name else ''}, not one")
        return found[0]


def _tokens(text):
    at = 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            raise LibertyError(f"unreadable Liberty at character {at}: {text[at:at + 20]!r}")
        at = match.end()
        word = match[0]
        if word.isspace() or word.startswith(("/*", "//")) or word == "\\\n":
            continue
        yield word


def _unquote(word):
    return word[1:-1] if word.startswith('"') else word


def read(text):
    """The library group of a Liberty text."""
    tokens = list(_tokens(text))
    at = 0

    def expect(word):
        nonlocal at
        if at >= len(tokens) or tokens[at] != word:
            found = tokens[at] if at < len(tokens) else "the end"
            raise LibertyError(f"Liberty: expected {word!r}, found {found!r}")
        at += 1

    def group_body(group):
        nonlocal at
        while True:
            if at >= len(tokens):
                raise LibertyError(f"Liberty: {group.kind} ({' '.join(group.names)}) is not closed")
            if tokens[at] == "}":
                at += 1
                return group
            key = tokens[at]
            at += 1
            if at >= len(tokens):
                raise LibertyError(f"Liberty: {key} ends the file")
            if tokens[at] == ":":
                at += 1
                if at >= len(tokens):
                    raise LibertyError(f"Liberty: {key} has no value")
                group.attributes[key] = _unquote(tokens[at])
                at += 1
                expect(";")
            elif tokens[at] == "(":
                at += 1
                values = []
                while at < len(tokens) and tokens[at] != ")":
                    if tokens[at] != ",":
                        values.append(_unquote(tokens[at]))
                    at += 1
                expect(")")
                if at < len(tokens) and tokens[at] == "{":
                    at += 1
                    group.groups.append(group_body(Group(key, values)))
                else:
                    if at < len(tokens) and tokens[at] == ";":
                        at += 1
                    # tables and their indices must hold numbers
                    if key == "values" or key.startswith("index_"):
                        numbers(values)
                    group.complex.setdefault(key, []).append(values)
            else:
                raise LibertyError(f"Liberty: {key} is followed by {tokens[at]!r}")

    if len(tokens) < 4 or tokens[0] != "library":
        raise LibertyError("not a Liberty library")
    at = 1
    expect("(")
    name = tokens[at]
    at += 1
    expect(")")
    expect("{")
    library = group_body(Group("library", [name]))
    if at != len(tokens):
        raise LibertyError(f"Liberty: {tokens[at]!r} after the library's end")
    return library


def numbers(values):
    """The numbers of a table's values or index, as a list of rows."""
    rows = []
    for text in values:
        try:
            rows.append([float(word) for word in text.replace(",", " ").split()])
        except ValueError:
            raise LibertyError(f"Liberty: {text!r} is not a list of numbers") from None
    if not rows or not all(rows):
        raise LibertyError("Liberty: an empty table")
    return rows
