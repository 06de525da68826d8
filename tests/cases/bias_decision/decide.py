"""Decision runs of the bias scheme: python3 decide.py OUTDIR

Chains of buffers and a two-level stack on one elvane_bias, at the schematic level, over
process, resistor corner, temperature and pair width. Prints one table row per run.
"""

import concurrent.futures
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
SUPPLY = {"tt": 1.20, "ss": 1.08}
RESISTORS = ("typ", "wcs", "bcs")
TEMPERATURES = (-40, 27, 125)
WIDTHS = {"4u": 5, "8u": 10, "12u": 15, "16u": 20}

DECK = """Bias decision, {mos} res_{res} {temp} C, pairs {wp}
.lib {models}/models/cornerMOSlv.lib mos_{mos}
.lib {models}/models/cornerRES.lib res_{res}
.include {bias}
.include {cells}
.temp {temp}
VDD vdd 0 {vdd}
VREF vref 0 0.6
VA a0 0 {vdd}
VAN an0 0 {low}
VC c0 0 {vdd}
VCN cn0 0 {low}
XB vref vbn vdd 0 elvane_bias
Xd1 a0 an0 d1 dn1 vbn vdd 0 buffer wp={wp} fingers={fingers}
Xd2 d1 dn1 d2 dn2 vbn vdd 0 buffer wp={wp} fingers={fingers}
Xd3 d2 dn2 d3 dn3 vbn vdd 0 buffer wp={wp} fingers={fingers}
Xd4 d3 dn3 d4 dn4 vbn vdd 0 buffer wp={wp} fingers={fingers}
Xc1 c0 cn0 c1 cn1 vbn vdd 0 buffer wp={wp} fingers={fingers}
Xc2 c1 cn1 c2 cn2 vbn vdd 0 buffer wp={wp} fingers={fingers}
Xc3 c2 cn2 c3 cn3 vbn vdd 0 buffer wp={wp} fingers={fingers}
Xst d3 dn3 c3 cn3 s sn vbn vdd 0 stack wp={wp} fingers={fingers}
Xsl s sn sl sln vbn vdd 0 buffer wp={wp} fingers={fingers}
.control
op
print v(d3) v(s) i(v.xd3.vt) i(v.xst.vt) v(xd3.tail) v(xst.tail) v(vbn)
alter VA dc={low}
alter VAN dc={vdd}
op
print v(d3) v(s)
.endc
.end
"""


def run(folder, mos, res, temp, wp):
    name = f"{mos}_{res}_{temp}_{wp}"
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    init = (MODELS / ".spiceinit").read_text()
    (work / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    vdd = SUPPLY[mos]
    (work / "run.cir").write_text(DECK.format(
        mos=mos, res=res, temp=temp, wp=wp, fingers=WIDTHS[wp], vdd=vdd, low=round(vdd - 0.3, 3), models=MODELS,
        bias=ROOT / "cells/elvane_bias/elvane_bias.cdl", cells=HERE / "cells.inc"))
    env = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "run.cir"], cwd=work, env=env, capture_output=True, text=True)
    values = [float(v) for v in re.findall(r"^\S+ = (\S+)$", done.stdout, re.M)]
    if done.returncode or len(values) != 9:
        raise RuntimeError(f"{name}: ngspice failed, see {work}")
    high, low = values[:7], values[7:]
    return {
        "mos": mos, "res": res, "temp": temp, "wp": wp,
        "buffer_mv": (high[0] - low[0]) * 1e3, "stack_mv": (high[1] - low[1]) * 1e3,
        "buffer_ua": high[2] * 1e6, "stack_ua": high[3] * 1e6,
        "buffer_tail_v": high[4], "stack_tail_v": high[5], "vbn_v": high[6],
    }


def main():
    folder = Path(sys.argv[1]).resolve()
    cases = list(itertools.product(SUPPLY, RESISTORS, TEMPERATURES, WIDTHS))
    with concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        rows = list(pool.map(lambda case: run(folder, *case), cases))
    print("mos res temp wp buffer_mv stack_mv buffer_ua stack_ua buffer_tail_v stack_tail_v vbn_v")
    for row in rows:
        print(" ".join(f"{value:.3f}" if isinstance(value, float) else str(value) for value in row.values()))


if __name__ == "__main__":
    main()
