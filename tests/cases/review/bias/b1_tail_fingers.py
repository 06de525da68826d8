# B1: buffer tail drawn as 10 fingers, replica tail as one

from common import CORNERS, SUPPLY, cells, chain, header, need, run, run_all, supplies


def deck(case, replica_ng):
    mos, res, temp = case
    vdd = SUPPLY[mos]
    return header(mos, res, temp) + cells(replica_ng) + f"""
{supplies(vdd)}{chain(vdd)}
* lone tails at the buffer's tail voltage
XF1 f1 vbn 0 0 sg13_lv_nmos w=8u l=0.5u
XF2 f2 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
XF10 f10 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=10
EF1 f1 0 x4.tail 0 1
EF2 f2 0 x4.tail 0 1
EF10 f10 0 x4.tail 0 1
.control
op
let swing = v(y4)-v(y4n)
let ireplica = @n.xb.xmt.nsg13_lv_nmos[ids]
let itail = @n.x4.xmt.nsg13_lv_nmos[ids]
let ing1 = @n.xf1.nsg13_lv_nmos[ids]
let ing2 = @n.xf2.nsg13_lv_nmos[ids]
let ing10 = @n.xf10.nsg13_lv_nmos[ids]
print swing ireplica itail ing1 ing2 ing10
.endc
.end
"""


def main():
    names = ["swing", "ireplica", "itail", "ing1", "ing2", "ing10"]
    for replica_ng, title in ((None, "as drawn (replica ng=1, buffer ng=10)"),
                              (10, "replica tail redrawn with ng=10")):
        print(title)
        print("corner               swing_mV  Ireplica_uA  Itail_uA  ng1/ng2/ng10 at the same bias (uA)")
        results = run_all(lambda case: need(*run(deck(case, replica_ng)), names), CORNERS)
        for (mos, res, temp), v in zip(CORNERS, results):
            flag = "" if 270 <= v["swing"] * 1e3 <= 330 and 160 <= v["itail"] * 1e6 <= 240 else "  out of limits"
            print(f"{mos} {res} {temp:4d}   {v['swing']*1e3:8.1f} {v['ireplica']*1e6:12.1f} {v['itail']*1e6:9.1f}"
                  f"   {v['ing1']*1e6:.1f}/{v['ing2']*1e6:.1f}/{v['ing10']*1e6:.1f}{flag}")
        print()


if __name__ == "__main__":
    main()
