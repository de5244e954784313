import numpy as np
import pytest

from benches import convert_post, flash_bench
from model.pipeline import convert

VDD = 1.2


def thermometer(value, count, offset):
    return [VDD if i < value + offset else 0.0 for i in range(count)]


def rows_and_latches(flips=None, shift=0.0):
    """Decision rows and L1 reads of an ideal converter at gain 4.2, some flash bits flipped."""
    flips = flips or {}
    levels = flash_bench.LEVELS + [flash_bench.LEVELS[-1]]
    rows, latches, previous = [], [], 7
    for edge, vin in enumerate(levels):
        d1, d2, d3 = (int(part[0]) for part in convert(vin, 4.2, 4.2))
        flash = thermometer(previous, 15, 0)
        for bit in flips.get(edge - 1, []):
            flash[bit] = VDD - flash[bit]
        rows.append([edge, 1e-7 * edge, vin, VDD] + thermometer(d1, 6, 3) + thermometer(d2, 6, 3) + flash)
        x = vin / 0.5
        residue = 4.2 * (4.2 * (x - d1 / 4) - d2 / 4) * 0.5
        latches.append([1e-7 * edge + 5e-8, residue + shift])
        previous = d3
    return np.array(rows), np.array(latches)


def test_levels_sit_at_their_offsets():
    assert flash_bench.level(0, 0, 0, 0) == 0
    assert flash_bench.level(2, 30, 0, 0) == pytest.approx((0.125 + 0.030) / 4.2 ** 2)
    assert flash_bench.level(-1, -10, 1, -1) == pytest.approx(0.125 + (-0.125 - 0.0725 / 4.2) / 4.2)


def test_ideal_flash_reads_no_misread():
    rows, latches = rows_and_latches()
    results = flash_bench.judge(rows, latches)
    assert len(results) == 16 and sum(wrong for _, _, wrong, _ in results) == 0


@pytest.mark.parametrize("level", [0, 15])
def test_flipped_bit_counts_with_its_margin(level):
    # Level 0 sits 30 mV above threshold -4 (bit 3); level 15 sits 30 mV below threshold 4 (bit 11).
    bit = 3 if level == 0 else 11
    rows, latches = rows_and_latches({level: [bit]})
    results = flash_bench.judge(rows, latches)
    assert results[level][2] == 1 and results[level][3] == pytest.approx(0.030, abs=1e-6)
    assert sum(wrong for _, _, wrong, _ in results) == 1


def test_flip_inside_the_margin_is_not_counted():
    # Level 13 sits 10 mV below threshold 3 (bit 10); 2 mV more residue leaves 8 mV.
    rows, latches = rows_and_latches({13: [10]}, shift=0.002)
    assert flash_bench.judge(rows, latches)[13][2] == 0


def test_missing_latch_read_fails():
    rows, latches = rows_and_latches()
    with pytest.raises(ValueError):
        flash_bench.judge(rows, latches[:5])


def test_deck_reads_before_each_l1_rise():
    text = "\n".join(flash_bench.body())
    assert "meas tran tlatch when v(xdut.l1)=$&low rise=$&k td=40n" in text and "v(xdut.l1)" in text.split(".save")[1]
    assert text.index("flash.txt") < text.index(".endc")
