"""Speed and held swing of elvane_cmllat_2 sizes, on the schematic with lumped wiring, the extracted buffers and bias.

python tests/cases/review/latch/speed.py [VARIANT ...] [--netlist NAME=PATH ...]
(after make extract; output under build/review/latch_speed). --netlist adds an extracted latch as a variant.
"""

import argparse
import concurrent.futures
import dataclasses
import os
import sys
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[3]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from elvane import spice  # noqa: E402
from wavefiles import crossings, waveforms  # noqa: E402

OUT = ROOT / "build" / "review" / "latch_speed"
EXTRACTED = ROOT / "build" / "extracted"
BENCH = (HERE / "bench.sp").read_text()
DELAY_PRINT = "print clk_q_rise_ps clk_q_fall_ps delay_ps d_q_rise_ps d_q_fall_ps d_q_ps\n"

# The landed divider deck's circuit, with its reference latch, at a fixed frequency
DIVIDER = """* divider of two latches at a fixed clock
Xbias vref vbn vdd 0 elvane_bias
Vref vref 0 dc 0.6
Vdd vdd 0 dc {vdd}
Vreference_state reference_state 0 dc 1
Breference_d reference_d 0 v = v(vdd) - 0.15 + 0.15 * v(reference_state)
Breference_d_n reference_d_n 0 v = v(vdd) - 0.15 - 0.15 * v(reference_state)
Vreference_c reference_c 0 dc {vdd}
Vreference_c_n reference_c_n 0 dc {vdd - 0.3}
Xreference_data reference_d reference_d_n reference_dd reference_dd_n vbn vdd 0 elvane_cmlbuf_2
Xreference_clock reference_c reference_c_n reference_clk reference_clk_n vbn vdd 0 elvane_cmlbuf_2
Xreference reference_dd reference_dd_n reference_clk reference_clk_n reference_q reference_q_n vbn vdd 0 elvane_cmllat_2
Xreference_load reference_q reference_q_n reference_z reference_z_n vbn vdd 0 elvane_cmlbuf_2
Vdivider_state divider_state 0 dc 1 pulse(1 -1 0 10p 10p 490p 1n)
Bdivider_c divider_c 0 v = v(vdd) - 0.15 + 0.15 * v(divider_state)
Bdivider_c_n divider_c_n 0 v = v(vdd) - 0.15 - 0.15 * v(divider_state)
Xdivider_driver divider_c divider_c_n divider_clk divider_clk_n vbn vdd 0 elvane_cmlbuf_2
Xdivider_first divider_q_n divider_q divider_clk divider_clk_n divider_m divider_m_n vbn vdd 0 elvane_cmllat_2
Xdivider_second divider_m divider_m_n divider_clk_n divider_clk divider_q divider_q_n vbn vdd 0 elvane_cmllat_2
Xdivider_load divider_q divider_q_n divider_z divider_z_n vbn vdd 0 elvane_cmlbuf_2
.ic v(divider_q)={vdd} v(divider_q_n)={vdd - 0.3} v(divider_m)={vdd - 0.3} v(divider_m_n)={vdd}
.option noinit gminsteps=0
"""

SCHEMATIC = """.SUBCKT elvane_cmllat_2 D D_N CLK CLK_N Q Q_N VBN VDD VSS
XRL1 VDD Q VDD rppd w=1u l=5.565u b=0
XRL2 VDD Q_N VDD rppd w=1u l=5.565u b=0
XM1 Q_N D TRACK VSS sg13_lv_nmos w={track}u l=0.13u ng={track_fingers}
XM2 Q D_N TRACK VSS sg13_lv_nmos w={track}u l=0.13u ng={track_fingers}
XM3 Q_N Q HOLD VSS sg13_lv_nmos w={hold}u l=0.13u ng={hold_fingers}
XM4 Q Q_N HOLD VSS sg13_lv_nmos w={hold}u l=0.13u ng={hold_fingers}
XMC1 TRACK CLK TAIL VSS sg13_lv_nmos w={clock}u l=0.13u ng={clock_fingers}
XMC2 HOLD CLK_N TAIL VSS sg13_lv_nmos w={hold_clock}u l=0.13u ng={hold_clock_fingers}
XMT TAIL VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=10
CQ Q VSS {output}f
CQN Q_N VSS {output}f
CQQ Q Q_N {between}f
CTAIL TAIL VSS {tail_node}f
CHOLD HOLD VSS {hold_node}f
CTRACK TRACK VSS {track_node}f
CCLK CLK VSS {clock_pin}f
CCLKN CLK_N VSS {clock_pin}f
.ENDS
"""


@dataclasses.dataclass(frozen=True)
class Sizes:
    track: float = 8
    track_fingers: int = 10
    hold: float = 16
    hold_fingers: int = 20
    clock: float = 12
    clock_fingers: int = 15
    hold_clock: float = 12
    hold_clock_fingers: int = 15
    # lumped wiring, fF: each output to VSS, between the outputs, inner nodes and clock pins
    output: float = 16
    between: float = 3.7
    tail_node: float = 10.8
    hold_node: float = 15.8
    track_node: float = 9.9
    clock_pin: float = 4.3


# the landed cell with its extracted wiring, and the two-row plan with 8 fF and 4 fF on each output
TWO_ROW = dict(between=1.0, tail_node=6, hold_node=6, track_node=5, clock_pin=2.5)
VARIANTS = {
    "landed": Sizes(),
    "landed_half_wiring": Sizes(output=8, between=1.8),
    "hold_8": Sizes(hold=8, hold_fingers=10, clock=8.8, clock_fingers=11, hold_clock=8.8, hold_clock_fingers=11, output=8, **TWO_ROW),
    "hold_9.6": Sizes(hold=9.6, hold_fingers=12, clock=8.8, clock_fingers=11, hold_clock=8.8, hold_clock_fingers=11, output=8, **TWO_ROW),
    "hold_11.2_clock_7.2_15.2": Sizes(hold=11.2, hold_fingers=14, clock=7.2, clock_fingers=9, hold_clock=15.2, hold_clock_fingers=19, output=8, **TWO_ROW),
    "hold_12.8_clock_10.4_12": Sizes(hold=12.8, hold_fingers=16, clock=10.4, clock_fingers=13, hold_clock=12, hold_clock_fingers=15, output=8, **TWO_ROW),
    "plan_8fF": Sizes(hold=12.8, hold_fingers=16, clock=10.4, clock_fingers=13, hold_clock=15.2, hold_clock_fingers=19, output=8, **TWO_ROW),
    "plan_4fF": Sizes(hold=12.8, hold_fingers=16, clock=10.4, clock_fingers=13, hold_clock=15.2, hold_clock_fingers=19, output=4, **TWO_ROW),
    "hold_16_8fF": Sizes(output=8, **TWO_ROW),
}
HELD = [("typ_1p20V_27C", 125, "bcs"), ("slow_1p08V_125C", 125, "bcs"), ("typ_1p20V_27C", 125, None)]
SPEED = ("slow_1p08V_125C", 125, None)


def corner(name, temp, res):
    found = spice.corner(name, temp=temp)
    return dataclasses.replace(found, res=res) if res else found


def others():
    return [EXTRACTED / "elvane_bias.spice", EXTRACTED / "elvane_cmlbuf_2.spice"]


def schematic(sizes, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "latch.cdl"
    path.write_text(SCHEMATIC.format(**dataclasses.asdict(sizes)))
    return path


def bench(sizes, folder, condition):
    """The latch bench, and CLK to Q at the slower single output crossing VDD - 0.15 V."""
    text = BENCH.replace(DELAY_PRINT, DELAY_PRINT + "wrdata latch.txt v(clk) v(clk_n) v(q) v(q_n)\n")
    latch = sizes if isinstance(sizes, os.PathLike) else schematic(sizes, folder)
    values = spice.run(text, [latch, *others()], corner(*condition), folder)
    time, (clock, clock_n, q, q_n) = waveforms(folder / "latch.txt")
    middle = spice.corner(condition[0]).vdd - 0.15
    edges, _ = crossings(time, clock - clock_n)
    delays = []
    for edge in edges[:2]:
        for output in (q, q_n):
            rising, falling = crossings(time, output - middle)
            after = [at for at in rising + falling if edge < at < edge + 300e-12]
            delays.append((min(after) - edge) * 1e12 if after else float("inf"))
    values["clk_q_single_ps"] = max(delays)
    return values


def divides(folder, frequency, settle, count, full):
    """One output cycle per two clock cycles, with the output sampled where the second latch opens
    (the falling differential crossing of the clock at the latches), each sample differing from
    the one before by at least half of the DC differential swing."""
    time, (clock, clock_n, q, q_n) = waveforms(folder)
    _, falling = crossings(time, clock - clock_n)
    falling = [at for at in falling if at >= settle / frequency]
    samples = [numpy.interp(at, time, q - q_n) for at in falling[:count]]
    if len(samples) < count:
        return False
    return all(now * before < 0 and abs(now - before) >= full / 2 for before, now in zip(samples, samples[1:]))


def toggle_rate(sizes, folder, low=1.8e9, high=4.5e9, steps=7, settle=4, count=5, confirm=16):
    """Bisection on a log scale, then one longer run at the figure found. sizes may be the path of an
    extracted latch."""
    latch = sizes if isinstance(sizes, os.PathLike) else schematic(sizes, folder)

    def run(frequency, periods):
        deck = (f"{DIVIDER}.control\ndc vreference_state -1 1 2\nwrdata reference.txt v(reference_q) v(reference_q_n)\n"
                f"alter @vdivider_state[pulse] = [ 1 -1 0 10p 10p {1 / frequency / 2 - 10e-12:.6e} {1 / frequency:.6e} ]\n"
                f"tran {1 / frequency / 100:.6e} {(periods + 0.5) / frequency:.6e} 0 {1 / frequency / 100:.6e}\n"
                "wrdata divider.txt v(divider_clk) v(divider_clk_n) v(divider_q) v(divider_q_n)\n.endc\n.end\n")
        spice.run(deck, [latch, *others()], corner(*SPEED), folder)
        _, (reference, reference_n) = waveforms(folder / "reference.txt")
        full = (reference[1] - reference_n[1]) - (reference[0] - reference_n[0])
        return divides(folder / "divider.txt", frequency, settle, periods - settle, full)

    for _ in range(steps):
        middle = (low * high) ** 0.5
        if run(middle, settle + count):
            low = middle
        else:
            high = middle
    return low / 1e9, run(low, settle + confirm)


def main(argv):
    parser = argparse.ArgumentParser(prog="speed.py")
    parser.add_argument("variants", nargs="*")
    parser.add_argument("--netlist", action="append", default=[], help="NAME=PATH of an extracted latch")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    variants = {name: VARIANTS[name] for name in args.variants or ([] if args.netlist else VARIANTS)}
    for item in args.netlist:
        name, _, path = item.partition("=")
        variants[name] = Path(path).resolve()
    OUT.mkdir(parents=True, exist_ok=True)
    print("variant held_tt125_bcs held_ss125_bcs held_tt125 clk_q_ss125_ps fmax_ss125_ghz confirmed")
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {}
        for name, sizes in variants.items():
            held = [pool.submit(bench, sizes, OUT / name / "_".join(map(str, condition)), condition) for condition in HELD]
            speed = pool.submit(bench, sizes, OUT / name / "speed", SPEED)
            rate = pool.submit(toggle_rate, sizes, OUT / name / "divider")
            jobs[name] = held, speed, rate
        for name, (held, speed, rate) in jobs.items():
            figure, confirmed = rate.result()
            print(name, *(f"{job.result()['swing_mv']:.1f}" for job in held), f"{speed.result()['clk_q_single_ps']:.1f}",
                  f"{figure:.3f}", confirmed, flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
