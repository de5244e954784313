import numpy as np
import pytest

from benches import convert_post
from model.pipeline import convert

VDD = 1.2


def thermometer(value, count, offset):
    return [VDD if i < value + offset else 0.0 for i in range(count)]


def write(path, levels, shifts=None):
    """A decision file as the bench writes it, from the ideal pipeline at gain 4.2."""
    shifts = shifts or {}
    digits = []
    for level in levels:
        d1, d2, d3 = (int(part[0]) for part in convert(level, 4.2, 4.2))
        digits.append((d1, d2, d3))
    lines = [" ".join(convert_post.COLUMNS)]
    previous = (0, 0, 8)
    for edge, (level, now) in enumerate(zip(levels + [levels[-1]], digits + [digits[-1]])):
        d2, d3 = now[1], previous[2]
        if edge > 0 and edge - 1 in shifts:
            d3 = min(max(d3 + shifts[edge - 1], 0), 15)
        row = [edge, edge * 1e-7, level, VDD] + thermometer(now[0], 6, 3) + thermometer(d2, 6, 3) + thermometer(d3, 15, 0)
        lines.append(" ".join(f"{value:.9g}" for value in row))
        previous = now
    path.write_text("\n".join(lines) + "\n")


def test_ideal_pipeline_reads_zero_error(tmp_path):
    write(tmp_path / "d.txt", list(convert_post.LEVELS))
    found, marginal = convert_post.codes(convert_post.read(tmp_path / "d.txt"))
    assert len(found) == 16 and marginal == 0
    assert convert_post.errors(found) == (0.0, 0.0)


def test_flash_error_shows_as_code_error(tmp_path):
    # Four flash steps at gain 4.2 are about 3.6 LSB, so the code moves by 3 or 4.
    write(tmp_path / "d.txt", list(convert_post.LEVELS), shifts={5: 4})
    err, inl = convert_post.errors(convert_post.codes(convert_post.read(tmp_path / "d.txt"))[0])
    assert 3 <= err <= 4
    assert inl < err


@pytest.mark.parametrize("order", [(2, 12), (12, 2)])
def test_worst_level_in_either_order(tmp_path, order):
    write(tmp_path / "d.txt", list(convert_post.LEVELS), shifts={order[0]: 2, order[1]: -6})
    err, _ = convert_post.errors(convert_post.codes(convert_post.read(tmp_path / "d.txt"))[0])
    assert err >= 5


def test_errors_known_answer():
    found = [(8, 9), (24, 24), (40, 37)]
    err, inl = convert_post.errors(found)
    assert err == 3.0
    assert inl == pytest.approx(3 - 2 / 3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        convert_post.read(tmp_path / "none.txt")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "d.txt").write_text(" ".join(convert_post.COLUMNS) + "\n1 2 x\n")
    with pytest.raises(ValueError):
        convert_post.read(tmp_path / "d.txt")


def test_wrong_header_fails(tmp_path):
    (tmp_path / "d.txt").write_text("edge time vin\n1 2 3\n")
    with pytest.raises(ValueError):
        convert_post.read(tmp_path / "d.txt")


def test_missing_level_fails(tmp_path):
    write(tmp_path / "d.txt", list(convert_post.LEVELS)[:-1])
    with pytest.raises(ValueError):
        convert_post.codes(convert_post.read(tmp_path / "d.txt"))


def test_over_range_known_answer(tmp_path):
    # At gain 4.2 every digit saturates before full scale, so the ends read 2 and 253.
    write(tmp_path / "d.txt", list(convert_post.LEVELS) + [0.55, -0.55])
    assert convert_post.over_range(convert_post.read(tmp_path / "d.txt")) == (2, 253)


def test_over_range_missing_fails(tmp_path):
    write(tmp_path / "d.txt", list(convert_post.LEVELS) + [0.55])
    with pytest.raises(ValueError):
        convert_post.over_range(convert_post.read(tmp_path / "d.txt"))
