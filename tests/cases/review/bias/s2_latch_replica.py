# Does the replica follow a two-level cell? A CML latch with 8 um pairs on the same VBN

from common import REPLICA_NG, SUPPLY, cells, header, need, run, run_all, supplies


# latch drawn the way the plan describes it, tail like the buffer's
LATCH = """
.SUBCKT latch D D_N CLK CLK_N Q Q_N VBN VDD VSS
XRL1 VDD Q VSS rppd w=1u l=5.565u b=0
XRL2 VDD Q_N VSS rppd w=1u l=5.565u b=0
XM1 Q_N D NT VSS sg13_lv_nmos w=8u l=0.13u
XM2 Q D_N NT VSS sg13_lv_nmos w=8u l=0.13u
XM3 Q_N Q NH VSS sg13_lv_nmos w=8u l=0.13u
XM4 Q Q_N NH VSS sg13_lv_nmos w=8u l=0.13u
XM5 NT CLK TAIL VSS sg13_lv_nmos w=8u l=0.13u
XM6 NH CLK_N TAIL VSS sg13_lv_nmos w=8u l=0.13u
XMT TAIL VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=10
.ENDS
"""


def deck(case):
    mos, res, temp, track = case
    vdd = SUPPLY[mos]
    clock = "c2 c2n" if track else "c2n c2"
    return header(mos, res, temp) + cells(REPLICA_NG) + LATCH + f"""
{supplies(vdd)}VA a0 0 {vdd}
VAN a0n 0 {vdd - 0.3:.3f}
X1 a0 a0n d1 d1n vbn vdd 0 elvane_cmlbuf_2
X2 d1 d1n d2 d2n vbn vdd 0 elvane_cmlbuf_2
X3 a0 a0n c1 c1n vbn vdd 0 elvane_cmlbuf_2
X4 c1 c1n c2 c2n vbn vdd 0 elvane_cmlbuf_2
XL d2 d2n {clock} q qn vbn vdd 0 latch
.control
op
let swing = v(q)-v(qn)
let ireplica = @n.xb.xmt.nsg13_lv_nmos[ids]
let ilatch = @n.xl.xmt.nsg13_lv_nmos[ids]
let vlatch = v(xl.tail)
let vreplica = v(xb.n2)
print swing ireplica ilatch vlatch vreplica
.endc
.end
"""


def main():
    cases = [(mos, res, temp, track) for mos, res in (("tt", "res_typ"), ("tt", "res_bcs"), ("ss", "res_wcs"), ("ss", "res_bcs"))
             for temp in (-40, 27, 125) for track in (True, False)]
    names = ["swing", "ireplica", "ilatch", "vlatch", "vreplica"]
    print("corner              mode   swing_mV  Ireplica_uA  Ilatch_uA  tail V latch/replica")
    for case, v in zip(cases, run_all(lambda case: need(*run(deck(case)), names), cases)):
        print(f"{case[0]} {case[1]} {case[2]:4d}  {'track' if case[3] else 'hold '}  {v['swing']*1e3:7.1f}"
              f"  {v['ireplica']*1e6:10.1f}  {v['ilatch']*1e6:9.1f}   {v['vlatch']:.3f}/{v['vreplica']:.3f}")


if __name__ == "__main__":
    main()
