# Start-up of elvane_bias from the zero state, after a supply dip and from forced states

from common import REPLICA_NG, SUPPLY, cells, header, need, run, run_all, supplies

START = 0.1e-6


def deck(case):
    mos, res, temp, buffers, event, ramp = case
    vdd = SUPPLY[mos]
    vref, ic, stop, uic = "VREF vref 0 0.6", "", ramp + 5e-6, ""
    supply = f"VDD vdd 0 pwl(0 0 {START} 0 {START + ramp} {vdd})"
    if event == "vref_follows":
        vref = "BREF vref 0 V = min(v(vdd), 0.6)"
    elif event == "vref_late":
        late = START + ramp + 1e-6
        vref = f"VREF vref 0 pwl(0 0 {late} 0 {late + 100e-9} 0.6)"
        stop += 2e-6
    elif event.startswith("dip"):
        low = 0.3 if event == "dip_0v3" else 0.5
        supply = f"VDD vdd 0 pwl(0 {vdd} 1u {vdd} 1.1u {low} 3u {low} 4u {vdd})"
        stop = 8e-6
    elif event.startswith("forced"):
        supply, uic, stop = f"VDD vdd 0 {vdd}", "uic", 5e-6
        ic = {"forced_vbn_high": f".ic v(vbn)={vdd} v(xb.s)=0 v(xb.g1)=0",
              "forced_s_low": f".ic v(vbn)=0 v(xb.s)=0 v(xb.g1)={vdd} v(xb.r)=0",
              "forced_g1_low": f".ic v(vbn)=0 v(xb.g1)=0 v(xb.r)={vdd}"}[event]
    text = header(mos, res, temp) + cells(REPLICA_NG) + f"""
{supply}
{vref}
XB vref vbn vdd 0 elvane_bias
EA a0 0 vdd 0 1
VOFF a0 a0m 0.3
VAM s0 0 0
X0 a0 a0m y0 y0n vbn vdd s0 elvane_cmlbuf_2
"""
    for k in range(1, buffers):
        text += f"X{k} a0 a0m y{k} y{k}n vbn vdd 0 elvane_cmlbuf_2\n"
    return text + f"""{ic}
.control
save v(vbn) i(vam)
tran 2n {stop} {uic}
let current = i(vam)
let final = current[length(current)-1]
let outside = (current lt 0.9*final) | (current gt 1.1*final)
let times = time
let last = 0
let k = 0
dowhile k lt length(current)
  if outside[k] > 0
    let last = times[k]
  end
  let k = k + 1
end
print final last
.endc
.end
"""


def operating_point(case):
    mos, res, temp = case
    vdd = SUPPLY[mos]
    text = header(mos, res, temp) + cells(REPLICA_NG) + f"""
{supplies(vdd)}VA a0 0 {vdd}
VAN a0m 0 {vdd - 0.3:.3f}
VAM s0 0 0
X0 a0 a0m y0 y0n vbn vdd s0 elvane_cmlbuf_2
.control
op
let itail_op = i(vam)
print itail_op
.endc
.end
"""
    return need(*run(text), ["itail_op"])["itail_op"]


def reference_time(case):
    event, ramp = case[4], case[5]
    if event == "vref_late":
        return START + ramp + 1e-6
    if event.startswith("dip"):
        return 3e-6
    if event.startswith("forced"):
        return 0.0
    return START


def main():
    corners = [("tt", "res_typ"), ("ss", "res_wcs"), ("tt", "res_bcs"), ("ff", "res_bcs")]
    cases = []
    for mos, res in corners:
        for temp in (-40, 27, 125):
            for buffers in (1, 30):
                cases += [(mos, res, temp, buffers, "vref_on", 1e-6), (mos, res, temp, buffers, "vref_follows", 1e-6),
                          (mos, res, temp, buffers, "vref_late", 1e-6), (mos, res, temp, buffers, "vref_on", 10e-9),
                          (mos, res, temp, buffers, "vref_on", 100e-6)]
            cases += [(mos, res, temp, 1, event, 0) for event in
                      ("dip_0v5", "dip_0v3", "forced_vbn_high", "forced_s_low", "forced_g1_low")]
    print("settling is the last time the tail current lies outside 10% of its final value, counted from the")
    print("start of the ramp, the arrival of VREF, the end of the dip or t = 0 for forced states")
    points = sorted({case[:3] for case in cases})
    reference = dict(zip(points, run_all(operating_point, points)))
    results = run_all(lambda case: need(*run(deck(case)), ["final", "last"]), cases)
    worst = 0.0
    for case, v in zip(cases, results):
        settle = v["last"] - reference_time(case)
        target = reference[case[:3]]
        same = abs(v["final"] - target) < 0.01 * target
        if case[4] in ("vref_on", "vref_follows") and case[5] == 1e-6:
            worst = max(worst, settle)
        print(f"{case[0]} {case[1]} {case[2]:4d} {case[3]:2d} buf  {case[4]:16s} ramp {case[5]*1e6:7.2f} us"
              f"  Itail {v['final']*1e6:6.1f} uA  settles {settle*1e6:6.3f} us{'' if same else '  differs from the operating point'}")
    print(f"worst settling after the start of a 1 us ramp: {worst*1e6:.3f} us (limit 2 us)")


if __name__ == "__main__":
    main()
