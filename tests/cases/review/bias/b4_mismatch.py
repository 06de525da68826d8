# B4: swing and tail current spread from device mismatch (kit mismatch models)

import re
import statistics

from common import REPLICA_NG, SUPPLY, cells, chain, header, need, run, run_all, supplies

RUNS = 100
CORNERS = [("tt", "res_typ", 27), ("tt", "res_bcs", -40), ("ss", "res_wcs", 125), ("ss", "res_bcs", 125)]
GROUPS = {
    "reference path (R_ref, amplifier, MPF, MPC, MND, MNM, R_T)": ("XRR", "XMPF", "XMA", "XMPC", "XMND", "XMNM", "XRT"),
    "replica (R_X, MD, MC, MT)": ("XRX", "XMD", "XMC", "XMT"),
    "OTA (MB1 to MB9)": ("XMB",),
    "buffers": ("buffer",),
}


def netlist(keep=None):
    """Cells with mismatch left on only for the instances named in keep (all when None)."""
    text = cells(REPLICA_NG)
    if keep is None:
        return text
    lines, in_buffer = [], False
    for line in text.splitlines():
        if line.startswith(".SUBCKT elvane_cmlbuf_2"):
            in_buffer = True
        if re.match(r"^X\S+ .*(sg13_lv_[np]mos|rppd)", line):
            name = line.split()[0]
            wanted = ("buffer" in keep) if in_buffer else name.startswith(tuple(p for p in keep if p != "buffer"))
            if not wanted:
                line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(case, keep=None):
    mos, res, temp = case
    vdd = SUPPLY[mos]
    return header(mos, res, temp, mismatch=True) + netlist(keep) + f"""
{supplies(vdd)}{chain(vdd)}
.control
op
let swing = v(y4)-v(y4n)
let xt = v(xb.x)-v(xb.t)
let itail = @n.x4.xmt.nsg13_lv_nmos[ids]
print swing xt itail
.endc
.end
"""


def sample(job):
    case, seed, keep = job
    return need(*run(deck(case, keep), seed=seed), ["swing", "xt", "itail"])


def main():
    print(f"{RUNS} samples per corner, VREF 0.6 V, replica tail ng=10")
    print("corner              swing mean/sd/min/max (mV)   outside 270-330   Itail mean/sd/min/max (uA)   outside 160-240   X-T sd (mV)")
    jobs = [(case, seed, None) for case in CORNERS for seed in range(1, RUNS + 1)]
    results = run_all(sample, jobs)
    for case in CORNERS:
        rows = [v for (c, _, _), v in zip(jobs, results) if c == case]
        swing = [v["swing"] * 1e3 for v in rows]
        tail = [v["itail"] * 1e6 for v in rows]
        xt = [v["xt"] * 1e3 for v in rows]
        print(f"{case[0]} {case[1]} {case[2]:4d}   {statistics.mean(swing):5.1f}/{statistics.stdev(swing):4.1f}/{min(swing):5.1f}/{max(swing):5.1f}"
              f"        {sum(not 270 <= x <= 330 for x in swing):3d}        "
              f"{statistics.mean(tail):5.1f}/{statistics.stdev(tail):4.1f}/{min(tail):5.1f}/{max(tail):5.1f}"
              f"        {sum(not 160 <= x <= 240 for x in tail):3d}          {statistics.stdev(xt):4.1f}")
    print()
    print("swing sd with mismatch left on in one group only, ss res_wcs 125 C, 40 samples each")
    case = ("ss", "res_wcs", 125)
    for title, keep in GROUPS.items():
        rows = run_all(sample, [(case, seed, keep) for seed in range(1, 41)])
        print(f"  {title}: {statistics.stdev([v['swing'] * 1e3 for v in rows]):.1f} mV")


if __name__ == "__main__":
    main()
