# B6: the plan's tail current figures against the circuit

from common import CORNERS, REPLICA_NG, SUPPLY, cells, chain, header, need, run, run_all, supplies


def deck(case):
    mos, res, temp = case
    vdd = SUPPLY[mos]
    return header(mos, res, temp) + cells(REPLICA_NG) + f"""
{supplies(vdd)}{chain(vdd)}
.control
op
let tdrop = v(vdd)-v(xb.t)
let iref = @n.xb.xmpf.nsg13_lv_pmos[ids]
let icopy = @n.xb.xmpc.nsg13_lv_pmos[ids]
let imirror = @n.xb.xmnm.nsg13_lv_nmos[ids]
let rx = (v(vdd)-v(xb.x))/@n.xb.xmt.nsg13_lv_nmos[ids]
let ireplica = @n.xb.xmt.nsg13_lv_nmos[ids]
let itail = @n.x4.xmt.nsg13_lv_nmos[ids]
let vtail = v(x4.tail)
let vreplica = v(xb.n2)
print tdrop iref icopy imirror rx ireplica itail vtail vreplica
.endc
.end
"""


def main():
    names = ["tdrop", "iref", "icopy", "imirror", "rx", "ireplica", "itail", "vtail", "vreplica"]
    results = run_all(lambda case: need(*run(deck(case)), names), CORNERS)
    nominal = dict(zip(CORNERS, results))[("tt", "res_typ", 27)]["itail"]
    print("corner              T drop_mV  MNM/MPC  R_X_ohm  Ireplica_uA  Itail_uA  Itail/Ireplica  tail V buffer/replica  Itail vs tt 27 C")
    for (mos, res, temp), v in zip(CORNERS, results):
        print(f"{mos} {res} {temp:4d}   {v['tdrop']*1e3:8.1f}   {v['imirror']/v['icopy']:.3f}   {v['rx']:7.0f}   {v['ireplica']*1e6:9.1f}"
              f"   {v['itail']*1e6:7.1f}      {v['itail']/v['ireplica']:.3f}        {v['vtail']:.3f}/{v['vreplica']:.3f}"
              f"          {100*(v['itail']/nominal-1):+5.1f}%")


if __name__ == "__main__":
    main()
