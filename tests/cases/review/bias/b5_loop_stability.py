# B5: loop gain of both loops by Middlebrook's double injection

from common import REPLICA_NG, SUPPLY, cells, header, need, run, run_all, supplies


# loop 1 is broken at the reference amplifier's output, loop 2 at the OTA output
BREAK = {
    1: [("XMA2 G1 VREF", "XMA2 G1O VREF"), ("XMA4 G1 G1D", "XMA4 G1O G1D"),
        ("XCV VSS VBN", "VI G1 G1O dc 0 ac 1\nII 0 G1 dc 0 ac 0\nXCV VSS VBN")],
    2: [("XMB7 VBN P1", "XMB7 VBNO P1"), ("XMB9 VBN Q", "XMB9 VBNO Q"),
        ("XCV VSS VBN", "VI VBN VBNO dc 0 ac 1\nII 0 VBN dc 0 ac 0\nXCV VSS VBN")],
}
NODES = {1: ("xb.g1o", "xb.g1"), 2: ("xb.vbno", "vbn")}


def deck(loop, mos, temp, buffers, extra):
    vdd = SUPPLY[mos]
    edits = list(BREAK[loop])
    if extra:
        edits.append(("XCV VSS VBN", extra + "\nXCV VSS VBN"))
    driver, load = NODES[loop]
    text = header(mos, "res_typ", temp) + cells(REPLICA_NG, edits) + f"""
{supplies(vdd)}VA a0 0 {vdd}
VAN a0n 0 {vdd - 0.3:.3f}
"""
    for k in range(buffers):
        text += f"X{k} a0 a0n y{k} y{k}n vbn vdd 0 elvane_cmlbuf_2\n"
    return text + f"""
.control
op
ac dec 40 1k 20g
let tv = -v({driver})/v({load})
alter @v.xb.vi[acmag]=0
alter @i.xb.ii[acmag]=1
ac dec 40 1k 20g
let ti = v.xb.vi#branch/(1-v.xb.vi#branch)
let loop = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac ugf when mag=0
meas ac phu find phase at=ugf
.endc
.end
"""


def margins(case):
    values = need(*run(deck(*case)), ["ugf", "phu"])
    return values["ugf"], 180 + values["phu"]


def table(title, cases):
    print(title)
    for case, (ugf, margin) in zip(cases, run_all(margins, cases)):
        loop, mos, temp, buffers, extra = case
        label = extra.replace("\n", " and ") if extra else "as drawn"
        print(f"  loop {loop} {mos} {temp:4d} C  {buffers:2d} buffer(s)  {label:32s} UGF {ugf/1e6:6.0f} MHz  PM {margin:5.1f} deg")
    print()


def main():
    temps = (-40, 27, 125)
    table("reference loop (amplifier, MPF, R), bare and with wiring capacitance on R",
          [(1, mos, temp, 1, extra) for mos in ("tt", "ss", "ff") for temp in temps
           for extra in ("", "CW R VSS 20f", "CW R VSS 50f")])
    table("reference loop with 0.5 pF from G1 to VDD",
          [(1, mos, -40, 1, "CW R VSS 50f\nCC G1 VDD 0.5p") for mos in ("tt", "ss", "ff")])
    table("replica loop (OTA, VBN, replica), 1 and 30 buffers on VBN",
          [(2, mos, temp, buffers, "") for mos in ("tt", "ss", "ff") for temp in temps for buffers in (1, 30)])


if __name__ == "__main__":
    main()
