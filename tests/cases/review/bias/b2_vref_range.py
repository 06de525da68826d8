# B2: reference amplifier headroom and the usable VREF range

import re

from common import CORNERS, REPLICA_NG, SUPPLY, cells, chain, header, need, run, run_all, supplies


def sweep_deck(case):
    mos, res, temp = case
    vdd = SUPPLY[mos]
    return header(mos, res, temp) + cells(REPLICA_NG) + f"""
{supplies(vdd)}{chain(vdd, 3)}
.control
set width=400
save all @n.x3.xmt.nsg13_lv_nmos[ids]
dc vref 0.45 0.70 0.005
let swing = v(y3)-v(y3n)
let rerror = v(xb.r)-v(vref)
let itail = @n.x3.xmt.nsg13_lv_nmos[ids]
print swing rerror itail
.endc
.end
"""


def point_deck(vref):
    vdd = SUPPLY["ss"]
    return header("ss", "res_bcs", 125) + cells(REPLICA_NG) + f"""
VDD vdd 0 {vdd}
VREF vref 0 {vref}
XB vref vbn vdd 0 elvane_bias
{chain(vdd, 3)}
.control
op
let swing = v(y3)-v(y3n)
let rerror = v(xb.r)-v(vref)
let g1 = v(xb.g1)
let a1s = v(xb.a1s)
let ma1 = abs(@n.xb.xma1.nsg13_lv_nmos[vds])-@n.xb.xma1.nsg13_lv_nmos[vdss]
let ma2 = abs(@n.xb.xma2.nsg13_lv_nmos[vds])-@n.xb.xma2.nsg13_lv_nmos[vdss]
let ma5 = abs(@n.xb.xma5.nsg13_lv_nmos[vds])-@n.xb.xma5.nsg13_lv_nmos[vdss]
print swing rerror g1 a1s ma1 ma2 ma5
.endc
.end
"""


def sweep(case):
    values, text = run(sweep_deck(case))
    rows = []
    for line in text.splitlines():
        match = re.match(r"^\d+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", line)
        if match:
            rows.append(tuple(float(x) for x in match.groups()))
    if len(rows) != 51:
        raise RuntimeError(f"sweep gave {len(rows)} rows:\n{text[-2000:]}")
    return rows


def main():
    print("corner              at 0.60 V: R-VREF_mV swing_mV Itail_uA | R held within 10 mV up to | VREF that meets 270-330 mV and 160-240 uA")
    low, high = 0.0, 1.0
    for case, rows in zip(CORNERS, run_all(sweep, CORNERS)):
        nominal = min(rows, key=lambda row: abs(row[0] - 0.6))
        held = [row[0] for row in rows if abs(row[2]) < 0.010]
        top = max(vref for vref in held if all(abs(r[2]) < 0.010 for r in rows if r[0] <= vref))
        good = [row[0] for row in rows if 0.270 <= row[1] <= 0.330 and 160e-6 <= row[3] <= 240e-6]
        window = f"{min(good):.3f} to {max(good):.3f} V" if good else "none"
        if good:
            low, high = max(low, min(good)), min(high, max(good))
        print(f"{case[0]} {case[1]} {case[2]:4d}   {nominal[2]*1e3:10.1f} {nominal[1]*1e3:8.1f} {nominal[3]*1e6:8.1f} | {top:.3f} V | {window}")
    print(f"VREF that meets both limits at every corner: {low:.3f} to {high:.3f} V")
    print()
    print("ss res_bcs 125 C, reference amplifier (margins are VDS - VDSAT)")
    print("VREF   R-VREF_mV swing_mV  G1_V  A1S_V  MA1_mV  MA2_mV  MA5_mV")
    names = ["swing", "rerror", "g1", "a1s", "ma1", "ma2", "ma5"]
    points = [0.58, 0.60, 0.61, 0.62, 0.63, 0.64, 0.65]
    for vref, v in zip(points, run_all(lambda x: need(*run(point_deck(x)), names), points)):
        print(f"{vref:.2f}  {v['rerror']*1e3:9.1f} {v['swing']*1e3:8.1f}  {v['g1']:.3f} {v['a1s']:.3f}"
              f"  {v['ma1']*1e3:6.0f}  {v['ma2']*1e3:6.0f}  {v['ma5']*1e3:6.0f}")


if __name__ == "__main__":
    main()
