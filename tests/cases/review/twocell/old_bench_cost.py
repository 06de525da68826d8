"""CPU time of the divider bench as it stood before this change (old_divider_bench.sp), on the landed
latch model at ss 1.08 V 125 C, beside the plan's procedure in procedure.py on the same model."""
import os
from common import *

before = os.times()
folder, figures = run_one((HERE / "old_divider_bench.sp", [BIAS, BUFFER, latch("landed")], corner("ss", 125, "wcs"),
                           OUT / "old_bench", {"qscale": 1}))
after = os.times()
cpu = after.children_user + after.children_system - before.children_user - before.children_system
print({key: value for key, value in figures.items() if "fmax" in key or key == "error"}, f"{cpu:.0f} s cpu")
