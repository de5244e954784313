import pytest

from benches import alternate, decks

HIGH, LOW = decks.differential(alternate.HIGH), decks.differential(alternate.LOW)


def samples(alternating_high, alternating_low):
    found = [(decks.differential(128), 128)] * 2
    found += [(HIGH, 204)] * 3 + [(LOW, 51)] * 3
    for _ in range(4):
        found += [(HIGH, alternating_high), (LOW, alternating_low)]
    return found


def test_no_memory_reads_zero():
    assert alternate.judge(samples(204, 51)) == 0


@pytest.mark.parametrize("high, low, worst", [(206, 51, 2), (204, 48, 3), (203, 53, 2)])
def test_memory_is_the_largest_distance(high, low, worst):
    assert alternate.judge(samples(high, low)) == worst


def test_missing_steady_level_fails():
    with pytest.raises(ValueError):
        alternate.judge([(HIGH, 204)] * 5)
