"""Runs multiplier_check.sp at tt 27 C."""
from common import *
print(run_one((HERE / "multiplier_check.sp", [BUFFER], corner("tt", 27, "typ"), OUT / "mtest", None))[1])
