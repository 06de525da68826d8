# Shared netlists and ngspice runner for the bias cell decks

import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor

PDK_ROOT = os.environ["PDK_ROOT"]
SPICEINIT = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
WORKERS = 2

# slow rows pair ss with 1.08 V, typical rows tt with 1.20 V
SUPPLY = {"tt": 1.20, "ss": 1.08, "ff": 1.32}

# the 18 cases of most scripts
CORNERS = [(mos, res, temp) for mos in ("tt", "ss")
           for res in ("res_typ", "res_wcs", "res_bcs") for temp in (-40, 27, 125)]

# replica tail drawn like the buffer tails, so B1 does not mask the other cases
REPLICA_NG = 10

# Both subcircuits are copied unchanged from the plan's schematics.
BIAS = """
.SUBCKT elvane_bias VREF VBN VDD VSS
XRR1 R R1 VSS rppd w=0.5u l=2.78u b=0
XRR2 R1 R2 VSS rppd w=0.5u l=2.78u b=0
XRR3 R2 R3 VSS rppd w=0.5u l=2.78u b=0
XRR4 R3 VSS VSS rppd w=0.5u l=2.78u b=0
XMPF R G1 VDD VDD sg13_lv_pmos w=12u l=0.3u
XMA1 G1D R A1S VSS sg13_lv_nmos w=4u l=0.5u
XMA2 G1 VREF A1S VSS sg13_lv_nmos w=4u l=0.5u
XMA3 G1D G1D VDD VDD sg13_lv_pmos w=1u l=0.5u
XMA4 G1 G1D VDD VDD sg13_lv_pmos w=1u l=0.5u
XMA5 A1S VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMPC D G1 VDD VDD sg13_lv_pmos w=12u l=0.3u
XMND D D VSS VSS sg13_lv_nmos w=4u l=1u
XMNM T D VSS VSS sg13_lv_nmos w=4u l=1u
XRT1 VDD T1 VSS rppd w=0.5u l=2.78u b=0
XRT2 T1 T VSS rppd w=0.5u l=2.78u b=0
XRX VDD X VSS rppd w=1u l=5.565u b=0
XMD X VDD N1 VSS sg13_lv_nmos w=8u l=0.13u
XMC N1 VDD N2 VSS sg13_lv_nmos w=8u l=0.13u
XMT N2 VBN VSS VSS sg13_lv_nmos w=8u l=0.5u
XMB1 P1 X A2S VSS sg13_lv_nmos w=2u l=0.5u
XMB2 P2 T A2S VSS sg13_lv_nmos w=2u l=0.5u
XMB3 P1 P1 VDD VDD sg13_lv_pmos w=2u l=1u
XMB4 P2 P2 VDD VDD sg13_lv_pmos w=2u l=1u
XMB6 Q P2 VDD VDD sg13_lv_pmos w=2u l=1u
XMB7 VBN P1 VDD VDD sg13_lv_pmos w=2u l=1u
XMB8 Q Q VSS VSS sg13_lv_nmos w=1u l=1u
XMB9 VBN Q VSS VSS sg13_lv_nmos w=1u l=1u
XMB5 A2S VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XCV VSS VBN VSS VSS sg13_lv_nmos w=4u l=4u
XMS1 VDD S VBN VSS sg13_lv_nmos w=0.5u l=0.5u
XMS2 S VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMS3 S VSS VDD VDD sg13_lv_pmos w=0.15u l=5u
.ENDS
"""

BUFFER = """
.SUBCKT elvane_cmlbuf_2 A A_N Y Y_N VBN VDD VSS
XRL1 VDD Y VSS rppd w=1u l=5.565u b=0
XRL2 VDD Y_N VSS rppd w=1u l=5.565u b=0
XM1 Y_N A TAIL VSS sg13_lv_nmos w=8u l=0.13u
XM2 Y A_N TAIL VSS sg13_lv_nmos w=8u l=0.13u
XMT TAIL VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=10
.ENDS
"""

REPLICA_TAIL = "XMT N2 VBN VSS VSS sg13_lv_nmos w=8u l=0.5u"


def cells(replica_ng=None, edits=()):
    """Netlist of both cells; replica_ng redraws the replica tail, edits are (old, new) pairs."""
    bias = BIAS
    if replica_ng:
        bias = bias.replace(REPLICA_TAIL, f"{REPLICA_TAIL} ng={replica_ng}")
    for old, new in edits:
        if old not in bias:
            raise ValueError(f"edit does not apply: {old}")
        bias = bias.replace(old, new)
    return bias + BUFFER


def header(mos, res, temp, mismatch=False):
    suffix = "_mismatch" if mismatch else ""
    return (f"* elvane_bias case {mos} {res} {temp} C\n"
            f".lib cornerMOSlv.lib mos_{mos}{suffix}\n"
            f".lib cornerRES.lib {res}{suffix}\n"
            f".temp {temp}\n")


def run(deck, seed=None):
    """Run one deck in its own folder and return every printed 'name = value'."""
    folder = tempfile.mkdtemp(prefix="elvane_bias_")
    try:
        init = open(SPICEINIT).read() + "\nset num_threads=1\n"
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(init)
        if seed is not None:
            title, rest = deck.split("\n", 1)
            deck = f"{title}\n.option seed={seed}\n{rest}"
        with open(os.path.join(folder, "deck.cir"), "w") as handle:
            handle.write(deck)
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=env,
                              capture_output=True, text=True)
        text = done.stdout + done.stderr
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values, text


def need(values, text, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise RuntimeError(f"ngspice gave no {missing}:\n{text[-3000:]}")
    return values


def run_all(function, cases):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(function, cases))


def supplies(vdd):
    """VDD, an ideal 0.60 V VREF and the bias cell."""
    return f"VDD vdd 0 {vdd}\nVREF vref 0 0.6\nXB vref vbn vdd 0 elvane_bias\n"


def chain(vdd, stages=4):
    """A chain of buffers from an ideal 300 mV input, so the last stage sees a settled swing."""
    lines = [f"VA a0 0 {vdd}", f"VAN a0n 0 {vdd - 0.3:.3f}"]
    for k in range(1, stages + 1):
        lines.append(f"X{k} y{k-1} y{k-1}n y{k} y{k}n vbn vdd 0 elvane_cmlbuf_2")
    text = "\n".join(lines) + "\n"
    return text.replace("y0 y0n", "a0 a0n")
