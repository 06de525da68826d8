"""One latch swing run on the per-finger model and on the landed extraction, to time the bench and to show
that the model matches the extraction. It ran before 14:07, when build/extracted still held the landed
latch; latch("extracted") now stops, because that file holds the two-row extraction."""
import time
from common import *

start = time.time()
folder, figures = run_one((HERE / "latch_swing.sp", [BIAS, BUFFER, latch("landed")], corner("tt", 27, "typ"), OUT / "try/landed_tt27", {"vref": 0.6}))
print(figures, time.time() - start)
start = time.time()
folder, figures = run_one((HERE / "latch_swing.sp", [BIAS, BUFFER, latch("extracted")], corner("tt", 27, "typ"), OUT / "try/extracted_tt27", {"vref": 0.6}))
print(figures, time.time() - start)
folder, figures = run_one((HERE / "latch_swing.sp", [BIAS, BUFFER, latch("extracted")], corner("tt", 27, "typ"), OUT / "try/extracted_tt27_vref585", {"vref": 0.585}))
print(figures)
