# B3: OTA input pair in triode, low loop gain and a standing X-T error

from common import CORNERS, REPLICA_NG, SUPPLY, cells, chain, header, need, run, run_all, supplies


# loop broken at the OTA output, probes of Middlebrook's method
PROBE = [("XMB7 VBN P1", "XMB7 VBNO P1"), ("XMB9 VBN Q", "XMB9 VBNO Q"),
         ("XCV VSS VBN", "VI VBN VBNO dc 0 ac 1\nII 0 VBN dc 0 ac 0\nXCV VSS VBN")]
WIDE_LOADS = [(f"{name} VDD VDD sg13_lv_pmos w=2u l=1u", f"{name} VDD VDD sg13_lv_pmos w=8u l=1u")
              for name in ("XMB3 P1 P1", "XMB4 P2 P2", "XMB6 Q P2", "XMB7 VBNO P1")]


def deck(case, wide):
    mos, res, temp = case
    vdd = SUPPLY[mos]
    edits = PROBE + (WIDE_LOADS if wide else [])
    return header(mos, res, temp) + cells(REPLICA_NG, edits) + f"""
{supplies(vdd)}{chain(vdd)}
.control
op
let swing = v(y4)-v(y4n)
let xt = v(xb.x)-v(xb.t)
let mb1 = abs(@n.xb.xmb1.nsg13_lv_nmos[vds])-@n.xb.xmb1.nsg13_lv_nmos[vdss]
let mb2 = abs(@n.xb.xmb2.nsg13_lv_nmos[vds])-@n.xb.xmb2.nsg13_lv_nmos[vdss]
print swing xt mb1 mb2
ac lin 1 1k 1k
let tv = -v(xb.vbno)/v(vbn)
alter @v.xb.vi[acmag]=0
alter @i.xb.ii[acmag]=1
ac lin 1 1k 1k
let ti = v.xb.vi#branch/(1-v.xb.vi#branch)
let loop = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let t0db = db(loop)
print t0db
.endc
.end
"""


def main():
    names = ["swing", "xt", "mb1", "mb2", "t0db"]
    for wide, title in ((False, "as drawn (OTA loads 2u/1u), replica tail ng=10"),
                        (True, "OTA PMOS loads widened to 8u/1u")):
        print(title)
        print("corner              swing_mV  X-T_mV  MB1/MB2 VDS-VDSAT_mV  loop2_T0_dB")
        results = run_all(lambda case: need(*run(deck(case, wide)), names), CORNERS)
        for (mos, res, temp), v in zip(CORNERS, results):
            print(f"{mos} {res} {temp:4d}   {v['swing']*1e3:8.1f} {v['xt']*1e3:7.1f}   {v['mb1']*1e3:6.0f}/{v['mb2']*1e3:4.0f}"
                  f"              {v['t0db']:5.1f}")
        print()


if __name__ == "__main__":
    main()
