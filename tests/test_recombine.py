import pytest

from model.recombine import code, flash_digit, ideal_code, stage_digit, word


def test_mid_scale_word():
    assert word(0, 0, 8, 4.0, 4.0) == 514
    assert code(0, 0, 8, 4.0, 4.0) == 128


def test_stage_weights():
    assert code(1, 0, 8, 4.0, 4.0) == 160
    assert code(-1, 0, 8, 4.0, 4.0) == 96
    assert code(0, 1, 8, 4.0, 4.0) == 136
    assert code(0, -1, 8, 4.0, 4.0) == 120


def test_design_gain_word():
    assert word(1, -1, 3) == 593
    assert code(1, -1, 3) == 148


def test_word_clips():
    assert word(3, 3, 15, 4.0, 3.72) == 1023
    assert word(-3, -3, 0, 4.0, 3.72) == 0


def test_digits_from_thermometers():
    assert stage_digit([0, 0, 0, 0, 0, 0]) == -3
    assert stage_digit([1, 1, 1, 1, 0, 0]) == 1
    assert flash_digit([1] * 9 + [0] * 6) == 9


@pytest.mark.parametrize("bad", [[0, 1, 2, 0, 0, 0], [1, 1, 1], "11x000"])
def test_garbled_thermometer_fails(bad):
    with pytest.raises(ValueError):
        stage_digit(bad)


def test_out_of_range_digits_fail():
    with pytest.raises(ValueError):
        word(4, 0, 8)
    with pytest.raises(ValueError):
        word(0, 0, 16)
    with pytest.raises(ValueError):
        word(0, 0, 8, 0.0, 4.0)


def test_ideal_code():
    assert ideal_code(0.0) == 128
    assert ideal_code(-0.25) == 64
    assert ideal_code(0.49) == 253
    assert ideal_code(-0.6) == 0
