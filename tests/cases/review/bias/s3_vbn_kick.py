# VBN disturbance with 1 and 30 buffers switching in phase at 1.25 GHz

from common import REPLICA_NG, SUPPLY, cells, header, need, run, run_all, supplies


def deck(case):
    mos, res, temp, buffers = case
    vdd = SUPPLY[mos]
    period = 0.8e-9
    text = header(mos, res, temp) + cells(REPLICA_NG) + f"""
{supplies(vdd)}VCK ck 0 pulse({vdd - 0.3:.3f} {vdd} 0 30p 30p {period/2 - 30e-12} {period})
VCKN ckn 0 pulse({vdd} {vdd - 0.3:.3f} 0 30p 30p {period/2 - 30e-12} {period})
VAM s0 0 0
X0 ck ckn y0 y0n vbn vdd s0 elvane_cmlbuf_2
"""
    for k in range(1, buffers):
        text += f"X{k} ck ckn y{k} y{k}n vbn vdd 0 elvane_cmlbuf_2\n"
    return text + """
.control
save v(vbn) i(vam)
op
let vbn_op = v(vbn)
let itail_op = i(vam)
print vbn_op itail_op
tran 5p 200n 100n
meas tran vbn_avg avg v(vbn) from=150n to=200n
meas tran vbn_min min v(vbn) from=150n to=200n
meas tran itail_avg avg i(vam) from=150n to=200n
.endc
.end
"""


def main():
    cases = [(mos, res, temp, buffers) for mos, res, temp in (("tt", "res_typ", 27), ("ss", "res_bcs", 125), ("ss", "res_wcs", -40))
             for buffers in (1, 30)]
    names = ["vbn_op", "itail_op", "vbn_avg", "vbn_min", "itail_avg"]
    print("corner             buffers  VBN op/avg/min (V)     Itail op/avg (uA)")
    for case, v in zip(cases, run_all(lambda case: need(*run(deck(case)), names), cases)):
        print(f"{case[0]} {case[1]} {case[2]:4d}   {case[3]:3d}    {v['vbn_op']:.4f}/{v['vbn_avg']:.4f}/{v['vbn_min']:.4f}"
              f"   {v['itail_op']*1e6:.1f}/{v['itail_avg']*1e6:.1f}")


if __name__ == "__main__":
    main()
