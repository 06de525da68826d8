"""divider_floor_numeric.sp at ss 1.08 V 125 C, clock held high, landed model."""
from divider import *
print(run_one((HERE / "divider_floor_numeric.sp", [BIAS, BUFFER, latch("landed")], corner("ss", 125, "wcs"),
               OUT / "floor_numeric", {"clock": 1}))[1])
