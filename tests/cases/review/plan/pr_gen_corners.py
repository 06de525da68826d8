import itertools, subprocess, re, os, sys
supply = {"mos_tt": 1.20, "mos_ss": 1.08, "mos_ff": 1.32}
template = """Plan review: plan cells with rppd loads, {mos} {res}, VDD {vdd} V
.lib cornerMOSlv.lib {mos}
.lib cornerRES.lib {res}
.include pr_cells_rppd.inc

VDD vdd 0 {vdd}
VD d0 0 {vdd}
VDN dn0 0 {vlow}
VC c0 0 {vdd}
VCN cn0 0 {vlow}
{body}
.control
foreach temperature -40 27 125
  option temp=$temperature
  alter VD = {vdd}
  alter VDN = {vlow}
  alter VC = {vdd}
  alter VCN = {vlow}
  op
  echo "STATE $temperature high"
  print {prints}
  alter VD = {vcross}
  alter VDN = {vcross}
  op
  echo "STATE $temperature dcross"
  print {prints}
  alter VC = {vcross}
  alter VCN = {vcross}
  op
  echo "STATE $temperature bothcross"
  print {prints}
end
.endc
.end
"""
def body(mode):
    p = f"m{mode}"
    lines = [f"X{p}rep vbn{p} vdd repstack mode={mode}"]
    # data chain and clock chain, four buffers each
    for chain, src in (("d", ("d0", "dn0")), ("c", ("c0", "cn0"))):
        a, an = src
        for k in range(1, 5):
            y, yn = f"{p}{chain}{k}", f"{p}{chain}n{k}"
            lines.append(f"X{p}b{chain}{k} {a} {an} {y} {yn} vbn{p} vdd bufferr")
            a, an = y, yn
    lines.append(f"X{p}lat {p}d3 {p}dn3 {p}c3 {p}cn3 {p}q {p}qn vbn{p} vdd latchr")
    lines.append(f"X{p}xor {p}d3 {p}dn3 {p}c3 {p}cn3 {p}x {p}xn vbn{p} vdd xorr")
    return "\n".join(lines)
def prints(mode):
    p = f"m{mode}"
    return " ".join([f"i(v.x{p}rep.vr)", f"vbn{p}",
        f"i(v.x{p}bd1.vt)", f"i(v.x{p}bd4.vt)", f"x{p}bd4.tail", f"{p}d1-{p}dn1", f"{p}d4-{p}dn4",
        f"i(v.x{p}lat.vt)", f"x{p}lat.tail", f"{p}q-{p}qn",
        f"i(v.x{p}xor.vt)", f"x{p}xor.tail", f"{p}x-{p}xn"])
mos_list = sys.argv[1].split(",")
res_list = sys.argv[2].split(",")
for mos, res in itertools.product(mos_list, res_list):
    vdd = supply[mos]
    name = f"pr_corners_{mos}_{res}"
    deck = template.format(mos=mos, res=res, vdd=vdd, vlow=round(vdd-0.3, 3), vcross=round(vdd-0.15, 3),
                           body=body(0) + "\n" + body(1), prints=prints(0) + " " + prints(1))
    open(name + ".cir", "w").write(deck)
    out = subprocess.run(["ngspice", "-b", name + ".cir"], capture_output=True, text=True)
    open(name + ".log", "w").write(out.stdout + out.stderr)
