import numpy as np
import pytest

from model.pipeline import convert, missing_codes, sine_record, sndr_db, words
from model.recombine import ideal_code

STOP_GAINS = (3.72, 3.85, 4.0, 4.2, 4.24)
SEARCH_GAINS = (3.9, 4.0, 4.2)


def test_digits_of_known_inputs():
    d1, d2, d3 = convert([0.0, 0.2, -0.2], 4.0, 4.0)
    assert list(d1) == [0, 2, -2]
    assert list(d2) == [0, -2, 2]
    assert list(d3) == [8, 11, 4]


def test_ramp_codes_follow_ideal_at_design_gain():
    ramp = np.linspace(-0.49, 0.49, 2001)
    codes = words(ramp, 4.2, 4.2) >> 2
    ideal = np.array([ideal_code(value) for value in ramp])
    assert np.max(np.abs(codes - ideal)) <= 1
    assert np.mean(codes == ideal) > 0.7


def test_sndr_of_known_quantiser():
    record = sine_record(count=4096, cycles=2039, level_dbfs=0.0)
    codes = np.floor((record / 0.5 + 1) * 128).clip(0, 255)
    assert abs(sndr_db(codes, 2039) - 49.9) < 0.3


def test_wrong_weights_cost_sndr():
    record = sine_record()
    right = sndr_db(words(record, 3.9, 4.1), 2039)
    wrong = sndr_db(words(record, 3.9, 4.1, weights=(4.2, 4.2)), 2039)
    assert right - wrong > 3


def test_stop_gains_word_and_code():
    """Noise-free SNDR of the word and the 8-bit code over the search's stop gains."""
    record = sine_record()
    print()
    worst = 99.0
    for gain1 in STOP_GAINS:
        for gain2 in STOP_GAINS:
            found = words(record, gain1, gain2)
            word_db, code_db = sndr_db(found, 2039), sndr_db(found >> 2, 2039)
            missing = missing_codes(gain1, gain2)
            print(f"G1 {gain1:.2f} G2 {gain2:.2f}: word {word_db:.2f} dB, code {code_db:.2f} dB, missing codes {missing}")
            worst = min(worst, word_db)
            if gain1 * gain2 >= 16:
                assert set(missing) <= {1, 254}
    assert worst >= 47.5


@pytest.mark.xfail(strict=True, reason="listed miss: at G1 = 4.2 every digit saturates before full scale, "
                   "so an over-range input reads 253 or 2")
def test_over_range_reads_end_codes():
    beyond = np.array([-0.6, -0.52, 0.52, 0.6])
    for gain1 in SEARCH_GAINS:
        for gain2 in SEARCH_GAINS:
            assert list(words(beyond, gain1, gain2) >> 2) == [0, 0, 255, 255], (gain1, gain2)


def test_over_range_at_low_stage_one_gain():
    beyond = np.array([-0.6, -0.52, 0.52, 0.6])
    assert list(words(beyond, 3.9, 4.2) >> 2) == [0, 0, 255, 255]


@pytest.mark.xfail(strict=True, reason="listed miss: the flash saturates before full scale at G1 = 4.2, and "
                   "G1 G2 below 16 skips mid-range codes; the 4-bit backend cannot cover both")
def test_every_code_over_search_gains():
    for gain1 in SEARCH_GAINS:
        for gain2 in SEARCH_GAINS:
            ramp = np.linspace(-0.6, 0.6, 60001)
            codes = set(int(value) >> 2 for value in words(ramp, gain1, gain2))
            print(f"G1 {gain1:.2f} G2 {gain2:.2f}: missing codes {sorted(set(range(256)) - codes)}")
            assert codes == set(range(256))
