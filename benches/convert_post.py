"""Code errors of the converter bench from its captured stage decisions.

The bench writes one row per conversion: the rising CKO edge's time, the differential source
voltage at the sampling instant of the sample whose stage-1 digit that edge captures, the
supply, and the 27 decision outputs. T1 and T3 are read after CKO's rising edge and T2 after
the falling edge that follows it, so row k holds the stage-1 and stage-2 digits of sample k
and the flash digit of sample k - 1.
"""
import numpy as np

from model.recombine import VR, code, flash_digit, stage_digit
from benches.records import read_table

COLUMNS = (["edge", "time", "vin", "vdd"] + [f"t1_{i}" for i in range(1, 7)]
           + [f"t2_{i}" for i in range(1, 7)] + [f"t3_{i}" for i in range(1, 16)])
LEVELS = [((level + 0.5) / 128 - 1) * VR for level in range(8, 256, 16)]
QUICK_LEVELS = [40, 100, 160, 220]
OVER_RANGE = 0.55
LEVEL_MATCH = 1e-4
MARGINAL = 0.2


def read(path):
    """Rows of the decision file as a float array, with every column checked."""
    return read_table(path, COLUMNS, 2)


def sample_codes(rows):
    """Time and code of every sample with both of its CKO edges in the file."""
    found = []
    for now, after in zip(rows[:-1], rows[1:]):
        first, _ = bits(now)
        second, _ = bits(after)
        found.append((after[1], code(stage_digit(first[0:6]), stage_digit(first[6:12]), flash_digit(second[12:27]))))
    return found


def bits(row):
    """Decision bits of one row, and how many sat between the rails."""
    vdd = row[3]
    if not 0.9 < vdd < 1.5:
        raise ValueError(f"supply of {vdd} V read in the decision file")
    levels = row[4:] / vdd
    marginal = int(np.sum((levels > MARGINAL) & (levels < 1 - MARGINAL)))
    return (levels > 0.5).astype(int), marginal


def codes(rows, levels=LEVELS):
    """(expected, code) of every sample at one of the levels, and the marginal bit count."""
    found, marginal = [], 0
    for now, after in zip(rows[:-1], rows[1:]):
        level = [target for target in levels if abs(now[2] - target) < LEVEL_MATCH]
        if not level:
            continue
        first, count_first = bits(now)
        second, count_second = bits(after)
        marginal += count_first + count_second
        d1 = stage_digit(first[0:6])
        d2 = stage_digit(first[6:12])
        d3 = flash_digit(second[12:27])
        expected = int(np.floor((level[0] / VR + 1) * 128))
        found.append((expected, code(d1, d2, d3)))
    seen = {expected for expected, _ in found}
    wanted = {int(np.floor((level / VR + 1) * 128)) for level in levels}
    if seen != wanted:
        raise ValueError(f"levels never converted: {sorted(wanted - seen)}")
    return found, marginal


def over_range(rows):
    """Codes of the samples beyond the negative and the positive end of the input range."""
    found = dict((round(vin / OVER_RANGE), got) for vin, (_, got) in zip(rows[:-1, 2], sample_codes(rows))
                 if abs(abs(vin) - OVER_RANGE) < LEVEL_MATCH)
    if set(found) != {-1, 1}:
        raise ValueError("the run holds no sample beyond both ends of the input range")
    return found[-1], found[1]


def errors(found):
    """Largest code error, and the largest after the mean error is removed (LSB)."""
    difference = np.array([got - expected for expected, got in found], dtype=float)
    return float(np.max(np.abs(difference))), float(np.max(np.abs(difference - difference.mean())))
