"""Shared helpers of the review runs: corners, netlists and a bounded pool of ngspice runs."""

import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[3]
sys.path.insert(0, str(ROOT))

from elvane import spice  # noqa: E402

OUT = ROOT / "build/review/twocell"
EXTRACTED = ROOT / "build/extracted"
BIAS = EXTRACTED / "elvane_bias.spice"
BUFFER = EXTRACTED / "elvane_cmlbuf_2.spice"
LATCH_EXTRACTED = EXTRACTED / "elvane_cmllat_2.spice"
# build/extracted/elvane_cmllat_2.spice was replaced at 14:07 by an extraction of the two-row latch
# (96 devices); it is copied here once and used from the copy
LATCH_TWOROW_EXTRACTED = OUT / "snapshot/elvane_cmllat_2_tworow.spice"

# at most this many ngspice processes at a time, another job shares the machine
WORKERS = 5


def latch(label):
    """The latch netlist by label: the two-row extraction, or a per-finger model of latch_models.py
    (landed, which matches the landed extraction, or tworow)."""
    if label == "extracted":
        raise SystemExit("the landed extraction is gone from build/extracted; use landed or tworow_extracted")
    return LATCH_TWOROW_EXTRACTED if label == "tworow_extracted" else HERE / f"latch_{label}.sp"


def corner(process, temp, res, vdd=None):
    return spice.Corner(process, vdd if vdd is not None else (1.08 if process == "ss" else 1.2), temp, res, res)


def run_one(job):
    deck, netlists, corner_, folder, params = job
    try:
        return folder, spice.run(Path(deck), netlists, corner_, folder, params=params)
    except spice.SpiceError as error:
        return folder, {"error": str(error)}


def run_all(jobs, workers=WORKERS):
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run_one, jobs))
