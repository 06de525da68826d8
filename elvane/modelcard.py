"""Values from the kit's diode, rsil and rppd model cards, and the hand calculations built on them."""

import dataclasses
import math
import re

from .spice import PASSIVES, kit_folder

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)

# The area and perimeter card of each antenna diode (the corner cards carry no capacitance)
DIODES = {"dantenna": ("darea", "dperim"), "dpantenna": ("dparea", "dpperim")}


class ModelCardError(ValueError):
    pass


def number(text, what):
    match = NUMBER.fullmatch(str(text).strip())
    if not match:
        raise ModelCardError(f"{what} is not a number: {text!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def models_folder(folder=None):
    return kit_folder() / "models" if folder is None else folder


def read(folder, name):
    path = models_folder(folder) / name
    if not path.is_file():
        raise ModelCardError(f"no model file {path}")
    return path, path.read_text(errors="replace")


def statements(text):
    """The lines with their + continuations joined, less comments."""
    lines = []
    for line in text.split("\n"):
        line = re.sub(r"\s;.*|^;.*", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def assignments(text, what):
    """{name: text} of 'name = value' pairs. Anything else left in the text raises."""
    found = {}
    pattern = re.compile(r"(\w+)\s*=\s*([^\s=]+)")
    for match in pattern.finditer(text):
        key = match[1].lower()
        if key in found:
            raise ModelCardError(f"{what} sets {key} twice")
        found[key] = match[2]
    if rest := pattern.sub(" ", text).strip():
        raise ModelCardError(f"{what} holds text that is no 'name = value': {rest[:60]!r}")
    return found


def block(text, start, end, what):
    """The statements between a start and an end statement, each given as a regex."""
    lines = statements(text)
    starts = [index for index, line in enumerate(lines) if re.fullmatch(start, line, re.I)]
    if len(starts) != 1:
        raise ModelCardError(f"{what}: found {len(starts)} times, expected once")
    for index in range(starts[0] + 1, len(lines)):
        if re.fullmatch(end, lines[index], re.I):
            return lines[starts[0] + 1:index]
    raise ModelCardError(f"{what}: no end")


# Diodes

@dataclasses.dataclass(frozen=True)
class Junction:
    """Zero-bias capacitance per unit (F per um2 of area, or per um of perimeter), grading and built-in voltage."""

    cj: float
    m: float
    vj: float


def diode_card(name, folder=None):
    path, text = read(folder, "diodes.lib")
    cards = [line for line in statements(text) if re.match(rf"(?i)\.model\s+{re.escape(name)}\s", line)]
    if len(cards) != 1:
        raise ModelCardError(f"{path} holds {len(cards)} .MODEL cards named {name}, expected one")
    match = re.fullmatch(rf"(?i)\.model\s+{re.escape(name)}\s+d\s*\((.*)\)", cards[0])
    if not match:
        raise ModelCardError(f"{path}: the card {name} is not a diode card in parentheses")
    values = assignments(match[1], f"card {name}")

    # darea names its capacitance cj0, the others cj
    given = [key for key in ("cj0", "cj") if key in values]
    if len(given) != 1:
        raise ModelCardError(f"card {name} must give exactly one of cj0 and cj")
    for key in ("m", "vj"):
        if key not in values:
            raise ModelCardError(f"card {name} has no {key}")
    junction = Junction(*(number(values[key], f"{name} {key}") for key in (given[0], "m", "vj")))
    if junction.cj < 0 or junction.vj <= 0 or not 0 <= junction.m < 1:
        raise ModelCardError(f"card {name} has values no junction takes: {junction}")
    return junction


def antenna_size(w, l):
    """Area (um2) and perimeter (um) as the kit's dantenna and dpantenna take them from w and l in um."""
    if w <= 0 or l <= 0:
        raise ValueError(f"an antenna diode needs w and l above 0, not {w} and {l}")
    return w * l, 2 * (w + l)


def junction_cap_ff(model, area_um2, perim_um, vr, folder=None):
    """Cj A / (1 + Vr/Vj)^m + Cjsw P / (1 + Vr/Vjsw)^msw from the card's own values at 27 C, in fF.

    vr is the reverse bias, 0 for the zero-bias figure. Forward bias is refused, as the kit's cards are
    only made for the reverse direction.
    """
    if model not in DIODES:
        raise ValueError(f"unknown diode {model!r}, expected one of {', '.join(DIODES)}")
    if vr < 0:
        raise ValueError(f"reverse bias must be 0 or more, not {vr}")
    if area_um2 < 0 or perim_um < 0:
        raise ValueError("area and perimeter must not be negative")
    area, perimeter = (diode_card(name, folder) for name in DIODES[model])
    farads = area.cj * area_um2 / (1 + vr / area.vj) ** area.m + perimeter.cj * perim_um / (1 + vr / perimeter.vj) ** perimeter.m
    return farads * 1e15


# Resistors

RESISTORS = ("rsil", "rppd")


@dataclasses.dataclass(frozen=True)
class Resistor:
    """Lengths in um, rzspec in ohm um, ca in F/um2 and cp in F/um."""

    rsh: float
    rzspec: float
    kappa: float
    ps: float
    weff_offset: float
    xw: float
    lhead: float
    ca: float
    cp: float
    tc1: float
    tc2: float
    tc1rc: float
    tc2rc: float


def sheet_resistance(res_corner, folder=None, model="rsil"):
    if res_corner not in PASSIVES:
        raise ValueError(f"unknown res corner {res_corner!r}, expected one of {', '.join(PASSIVES)}")
    if model not in RESISTORS:
        raise ValueError(f"unknown resistor {model!r}, expected one of {', '.join(RESISTORS)}")
    path, text = read(folder, "cornerRES.lib")
    section = f"res_{res_corner}"
    lines = block(text, rf"\.lib\s+{section}", rf"\.endl(\s+{section})?", f"{path} section {section}")
    values = {}
    for line in lines:
        if re.match(r"(?i)\.param\s", line):
            values |= assignments(line.split(None, 1)[1], f"{path} section {section}")
    if f"rsh_{model}" not in values:
        raise ModelCardError(f"{path} section {section} sets no rsh_{model}")
    return number(values[f"rsh_{model}"], f"{section} rsh_{model}")


def resistor_card(model, res_corner="typ", folder=None):
    if model not in RESISTORS:
        raise ValueError(f"unknown resistor {model!r}, expected one of {', '.join(RESISTORS)}")
    path, text = read(folder, "resistors_mod.lib")
    lines = block(text, rf"\.subckt\s+{model}\s+.*", rf"\.ends(\s+{model})?", f"{path} subckt {model}")
    params, card = {}, {}
    for line in lines:
        if re.match(r"(?i)\.param\s", line):
            params |= assignments(line.split(None, 1)[1], f"{model} .param")
        elif match := re.fullmatch(r"(?i)\.model\s+\S+\s+r3_cmc\s*(.*)", line):
            card = assignments(match[1], f"{model}'s r3_cmc card")
    if not card:
        raise ModelCardError(f"{path}: {model} has no r3_cmc card")

    def plain(table, key, what):
        if key not in table:
            raise ModelCardError(f"{path}: {model}'s {what} has no {key}")
        return table[key].replace(" ", "").lower()

    # The hand formulas hold only while the kit writes these the same way
    expected = {"leff": "(b+1)*l+(2/kappa*weff+ps)*b", "a0": "0.5*(leff+lhead)*w", "p0": "leff+lhead+w"}
    for key, text_wanted in expected.items():
        if not plain(params, key, ".param").startswith(text_wanted):
            raise ModelCardError(f"{path}: {model}'s {key} is {params[key]}, not {text_wanted}")
    if not plain(params, "rz", ".param").startswith("rzspec/w"):
        raise ModelCardError(f"{path}: {model}'s rz is {params['rz']}, not rzspec/w")
    for key, wanted in (("rsh", f"rsh_{model}"), ("rc", "rz")):
        if plain(card, key, "r3_cmc card") != wanted:
            raise ModelCardError(f"{path}: {model}'s r3_cmc card has {key} = {card[key]}, not {wanted}")
    weff = re.fullmatch(r"w([+-].+)", plain(params, "weff", ".param"))
    if not weff:
        raise ModelCardError(f"{path}: {model}'s weff is {params['weff']}, not w plus an offset")

    def value(table, key, what, default=None):
        if default is not None and key not in table:
            return default
        word = plain(table, key, what)
        return number(params[word] if word in params else word, f"{model} {key}")

    return Resistor(
        rsh=sheet_resistance(res_corner, folder, model),
        rzspec=value(params, "rzspec", ".param") * 1e6,
        kappa=value(params, "kappa", ".param"),
        ps=value(params, "ps", ".param") * 1e6,
        weff_offset=number(weff[1], f"{model} weff offset") * 1e6,
        # The card's xw, ca and cp are per um, as kit runs show: the width is w + 0.02 um at w = 1 and 2 um
        # with xw = 0.01, and the capacitance is ca A + cp P with A in um2 and P in um
        xw=value(card, "xw", "r3_cmc card"),
        lhead=value(params, "lhead", ".param") * 1e6,
        ca=value(card, "ca", "r3_cmc card"),
        cp=value(card, "cp", "r3_cmc card"),
        tc1=value(card, "tc1", "r3_cmc card"),
        tc2=value(card, "tc2", "r3_cmc card"),
        tc1rc=value(card, "tc1rc", "r3_cmc card"),
        # rppd's card leaves out tc2rc, which r3_cmc then takes as 0
        tc2rc=value(card, "tc2rc", "r3_cmc card", default=0.0),
    )


def rsil_card(res_corner="typ", folder=None):
    return resistor_card("rsil", res_corner, folder)


def _lengths(card, w, l, bends, model="rsil"):
    if w <= 0 or l <= 0:
        raise ValueError(f"{model} needs w and l above 0, not {w} and {l}")
    if bends < 0 or int(bends) != bends:
        raise ValueError(f"bends must be a whole number, 0 or more, not {bends}")
    weff = w + card.weff_offset
    return (bends + 1) * l + (2 / card.kappa * weff + card.ps) * bends, weff


def resistor_ohm(model, w, l, res_corner="typ", temp=27.0, bends=0, folder=None):
    """Sheet resistance times squares plus an end resistance rzspec/w at each of the two ends.

    w and l in um. The r3_cmc card takes rc as the resistance of one end and adds it at both (c1 = c2 = 1),
    which a kit run shows: 4.5 ohm in all for an rsil at w = 2 um.
    """
    card = resistor_card(model, res_corner, folder)
    length, weff = _lengths(card, w, l, bends, model)
    step = temp - 27.0
    body = card.rsh * length / (weff + card.xw) * (1 + card.tc1 * step + card.tc2 * step**2)
    ends = 2 * card.rzspec / w * (1 + card.tc1rc * step + card.tc2rc * step**2)
    return body + ends


def rsil_ohm(w, l, res_corner="typ", temp=27.0, bends=0, folder=None):
    return resistor_ohm("rsil", w, l, res_corner, temp, bends, folder)


def rppd_ohm(w, l, res_corner="typ", temp=27.0, bends=0, folder=None):
    return resistor_ohm("rppd", w, l, res_corner, temp, bends, folder)


def rsil_length(ohms, w, res_corner="typ", folder=None):
    """The straight length in um that gives this resistance at 27 C."""
    card = rsil_card(res_corner, folder)
    body = ohms - 2 * card.rzspec / w
    if w <= 0 or body <= 0:
        raise ValueError(f"no rsil of w = {w} um reaches {ohms} ohm")
    return body * (w + card.weff_offset + card.xw) / card.rsh


def rsil_cap_ff(w, l, bends=0, folder=None):
    """Capacitance to the substrate of the whole resistor, ca A + cp P at each end, in fF.

    The card's depletion potential (dp = 1000 V) leaves it flat with bias.
    """
    card = rsil_card("typ", folder)
    length, _ = _lengths(card, w, l, bends)
    area = 0.5 * (length + card.lhead) * w
    perimeter = length + card.lhead + w
    return 2 * (card.ca * area + card.cp * perimeter) * 1e15


def secprot_cpad_ff(vdd, resistors, dantenna=(5.0, 5.0), dpantenna=(5.0, 5.0), pad=0.9, folder=None):
    """Capacitance at PAD of elvane_secprot at low frequency, in fF, from the 27 C cards.

    CORE follows PAD through the resistor, so dantenna is reverse-biased by the pad voltage and dpantenna
    by vdd less it. Included: both diodes' area and perimeter junctions and each rsil run's own capacitance
    (ca and cp). Not included: the diodes' corner cards, which carry none, and wiring. Resistors are a list
    of (w, l) runs in um, diode sizes (w, l) in um.
    """
    if not 0 <= pad <= vdd:
        raise ValueError(f"PAD at {pad} V is outside 0 to vdd ({vdd} V)")
    if not resistors:
        raise ValueError("elvane_secprot has at least one rsil run")
    total = junction_cap_ff("dantenna", *antenna_size(*dantenna), vr=pad, folder=folder)
    total += junction_cap_ff("dpantenna", *antenna_size(*dpantenna), vr=vdd - pad, folder=folder)
    return total + sum(rsil_cap_ff(w, l, folder=folder) for w, l in resistors)


def secprot_hand(schematic, res_corner="typ", temp=27.0, vdd=1.2, folder=None):
    """Hand figures of elvane_secprot from its schematic: (series ohm, pad capacitance fF at 0.9 V)."""
    from elvane import cdl

    cell = cdl.read(schematic, "elvane_secprot")

    def sizes(model):
        found = [(d.size("w"), d.size("l")) for d in cell.devices.values() if d.model == model]
        if not found:
            raise ModelCardError(f"{schematic} has no {model}")
        return found

    resistors = sizes("rsil")
    if len(sizes("dantenna")) != 1 or len(sizes("dpantenna")) != 1:
        raise ModelCardError(f"{schematic} must hold one dantenna and one dpantenna")
    ohms = sum(rsil_ohm(w, l, res_corner, temp, folder=folder) for w, l in resistors)
    cpad = secprot_cpad_ff(vdd, resistors, sizes("dantenna")[0], sizes("dpantenna")[0], folder=folder)
    return ohms, cpad


# CML loads and bias

def schematic_rppd_ohm(schematic, cell, names, res_corner="typ", temp=27.0, folder=None):
    """The named rppd devices of a cell's schematic in series, from the card."""
    from elvane import cdl

    subcircuit = cdl.read(schematic, cell)
    total = 0.0
    for name in names:
        device = subcircuit.device(name)
        if device.model != "rppd":
            raise ModelCardError(f"{schematic}: {name} is {device.model}, not rppd")
        bends = float(device.params.get("b", "0"))
        total += rppd_ohm(device.size("w"), device.size("l"), res_corner, temp, bends, folder)
    return total


def bias_tail_ua(schematic, vref=0.6, res_corner="typ", temp=27.0, folder=None):
    """The design equation of elvane_bias: VREF across R_ref sets a current that drops VREF R_T / R_ref
    from VDD to T, and the loop holds the replica's drain X at T, so the tail carries that over R_X.
    R_T / R_ref is 1/2 (two units over four), so the tail is (VREF / 2) / R_X."""
    ohms = {group: schematic_rppd_ohm(schematic, "elvane_bias", names, res_corner, temp, folder)
            for group, names in (("reference", ("XRR1", "XRR2", "XRR3", "XRR4")), ("copy", ("XRT1", "XRT2")), ("replica", ("XRX",)))}
    return vref * ohms["copy"] / ohms["reference"] / ohms["replica"] * 1e6
