"""Writes latch netlists of the landed and the two-row sizes, per finger as Magic extracts them,
with the landed extraction's inner-node wiring and its output wiring scaled by the global qscale."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[4]
HERE = Path(__file__).resolve().parent
EXTRACTED = ROOT / "build/extracted/elvane_cmllat_2.spice"

# fingers of 0.8 um: track pair, hold pair, track-side clock, hold-side clock, tail
SIZES = {
    "landed": (10, 20, 15, 15, 10),
    "tworow": (10, 16, 13, 19, 10),
}

# pre_layout=0 as the extractor writes it: the kit then drops part of the gate overlap
FINGER = "ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u pre_layout=0"


def wiring():
    """The extraction's coupling capacitors, split into output wiring and the rest."""
    # latch_landed.sp and latch_tworow.sp were written from the landed extraction (102 devices, 20 hold
    # fingers a side), which build/extracted held until 14:07; a later extraction gives other wiring
    text = EXTRACTED.read_text()
    if len(re.findall(r"(?m)^X\S+ Q_N Q hold ", text)) != 9 or len(re.findall(r"(?m)^X", text)) != 102:
        raise SystemExit(f"{EXTRACTED} is not the landed extraction; keep the latch netlists written from it")
    outputs, inner = [], []
    for line in EXTRACTED.read_text().splitlines():
        if not line.startswith("Cw"):
            continue
        name, a, b, value = line.split()
        (outputs if {a, b} & {"Q", "Q_N"} else inner).append((name, a, b, float(value)))
    return outputs, inner


def effective_output_wiring(outputs):
    """Wiring seen by Q in differential motion, fF: Q_N coupling counts twice."""
    total = 0.0
    for _, a, b, value in outputs:
        if "Q" in (a, b):
            total += 2 * value if {a, b} == {"Q", "Q_N"} else value
    return total * 1e15


def netlist(sizes, name="elvane_cmllat_2"):
    track, hold, track_clock, hold_clock, tail = sizes
    outputs, inner = wiring()
    lines = [f"* {name}: latch per finger, track {track}, hold {hold}, clocks {track_clock} and {hold_clock}, tail {tail}",
             f".subckt {name} D D_N CLK CLK_N Q Q_N VBN VDD VSS",
             "XRL1 VDD Q VDD rppd w=1u l=5.565u b=0",
             "XRL2 VDD Q_N VDD rppd w=1u l=5.565u b=0",
             f"XM1 Q_N D track VSS sg13_lv_nmos {FINGER} l=0.13u m={track}",
             f"XM2 Q D_N track VSS sg13_lv_nmos {FINGER} l=0.13u m={track}",
             f"XM3 Q_N Q hold VSS sg13_lv_nmos {FINGER} l=0.13u m={hold}",
             f"XM4 Q Q_N hold VSS sg13_lv_nmos {FINGER} l=0.13u m={hold}",
             f"XMC1 track CLK tail VSS sg13_lv_nmos {FINGER} l=0.13u m={track_clock}",
             f"XMC2 hold CLK_N tail VSS sg13_lv_nmos {FINGER} l=0.13u m={hold_clock}",
             f"XMT tail VBN VSS VSS sg13_lv_nmos {FINGER} l=0.5u m={tail}"]
    for label, a, b, value in inner:
        lines.append(f"{label} {a} {b} {value:g}")
    for label, a, b, value in outputs:
        lines.append(f"{label} {a} {b} {{{value:g} * qscale}}")
    lines += ["Rfloat0 net_1_22_2_23 0 1e15", "Rfloat1 net_49_375_2_23 0 1e15", f".ends {name}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    outputs, _ = wiring()
    print(f"landed output wiring, effective: {effective_output_wiring(outputs):.2f} fF")
    for label, sizes in SIZES.items():
        (HERE / f"latch_{label}.sp").write_text(netlist(sizes))
