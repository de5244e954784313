"""Stage-1 residue figures from the residue bench's table.

The bench writes one row per level and duty code: the duty code, the sampled differential
input, the six stage-1 decisions, and the residue 0.1 ns before P1E falls (early) and at P1's
fall (late). Stage 2 holds the early residue. The duty code 7 rows are the settled reference.
"""
import os
import sys
from pathlib import Path

import numpy as np

from benches.decks import REFERENCE_DUTY
from benches.records import read_table
from model.recombine import VR

COLUMNS = ["duty", "vin", "t1_1", "t1_2", "t1_3", "t1_4", "t1_5", "t1_6", "early", "late"]


def read(path):
    """Rows at duty code 0 and at the reference duty code, level by level."""
    rows = read_table(path, COLUMNS, 4)
    short, settled = rows[rows[:, 0] == 0], rows[rows[:, 0] == REFERENCE_DUTY]
    if len(short) < 2 or len(short) != len(settled) or len(short) + len(settled) != len(rows):
        raise ValueError(f"{path}: expected the same levels at duty code 0 and at duty code {REFERENCE_DUTY}")
    if not np.allclose(short[:, 1], settled[:, 1], atol=1e-4):
        raise ValueError(f"{path}: the two duty codes converted different levels")
    return short, settled


def settling_pct(short, settled):
    """Largest difference of the early residue between the two duty codes, in % of 1 V."""
    return float(np.max(np.abs(short[:, 8] - settled[:, 8]))) * 100


def stage_gain(rows, vdd):
    """Stage-1 gain and offset (V) fitted to the early residue against vin - d1 VR / 4."""
    d1 = np.sum(rows[:, 2:8] > vdd / 2, axis=1) - 3
    drive = rows[:, 1] - d1 * VR / 4
    if np.ptp(drive) < 0.01:
        raise ValueError("the levels span too little of a stage-1 segment to fit a gain")
    gain, offset = np.polyfit(drive, rows[:, 8], 1)
    return float(gain), float(offset)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not 0.9 < vdd < 1.5:
            raise ValueError("SIGNOFF_VDD is not set to a supply voltage")
        short, settled = read(folder / "residue.txt")
        gain, offset = stage_gain(short, vdd)
    except ValueError as error:
        print(f"residue_post: {error}", file=sys.stderr)
        return 1
    print(f"err_pct = {settling_pct(short, settled):.4g}")
    print(f"gain1 = {gain:.4f}")
    print(f"offset1_mv = {offset * 1e3:.3g}")
    print(f"late_shift_mv = {float(np.max(np.abs(short[:, 9] - short[:, 8]))) * 1e3:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
