import re, glob, sys
rows = []
for f in sorted(glob.glob("pr_corners_mos_*_res_*.log")):
    m = re.match(r"pr_corners_(mos_\w+?)_(res_\w+)\.log", f)
    mos, res = m.groups()
    state = None; vals = {}
    for line in open(f):
        s = re.match(r"STATE (\S+) (\S+)", line)
        if s:
            state = s.groups(); vals[state] = {}
            continue
        v = re.match(r"(\S+) = (\S+)", line)
        if v and state:
            vals[state][v.group(1)] = float(v.group(2))
    for st, d in vals.items():
        for mode in ("m0", "m1"):
            g = lambda k: d[k.replace("P", mode)]
            irep = g("i(v.xPrep.vr)")
            rows.append(dict(mos=mos, res=res, T=st[0], state=st[1], mode=mode, irep=irep*1e6,
                ibuf1=g("i(v.xPbd1.vt)")*1e6, ibuf4=g("i(v.xPbd4.vt)")*1e6, swb1=g("Pd1-Pdn1")*1e3, swb4=g("Pd4-Pdn4")*1e3,
                ilat=g("i(v.xPlat.vt)")*1e6, vtl=g("xPlat.tail"), swl=g("Pq-Pqn")*1e3,
                ixor=g("i(v.xPxor.vt)")*1e6, vtx=g("xPxor.tail"), swx=abs(g("Px-Pxn"))*1e3))
hdr = "mos res T state mode irep ibuf4 swb4 ilat vtl ilat% swl ixor vtx ixor% swx".split()
print(" ".join(f"{h:>7}" for h in hdr))
for r in rows:
    if len(sys.argv) > 1 and r["state"] != sys.argv[1]: continue
    print(f"{r['mos']:>7} {r['res']:>7} {r['T']:>7} {r['state']:>7} {r['mode']:>7} {r['irep']:7.1f} {r['ibuf4']:7.1f} {r['swb4']:7.1f} {r['ilat']:7.1f} {r['vtl']:7.3f} {100*r['ilat']/r['irep']:7.1f} {r['swl']:7.1f} {r['ixor']:7.1f} {r['vtx']:7.3f} {100*r['ixor']/r['irep']:7.1f} {r['swx']:7.1f}")
