import pytest

from benches import decks


def test_code_centre_levels():
    assert decks.differential(128) == pytest.approx(0.5 * 0.5 / 128)
    assert decks.differential(0) == pytest.approx(-0.5 + 0.25 / 128)
    assert decks.differential(255) == pytest.approx(0.5 - 0.25 / 128)


def test_schedule_steps_once_a_conversion_at_tick_7():
    steps = decks.schedule([8, 24], warm=1)
    assert [level for _, level in steps] == [decks.differential(128), decks.differential(8), decks.differential(24)]
    assert steps[2][0] - steps[1][0] == pytest.approx(decks.PERIOD)
    assert steps[1][0] == pytest.approx(decks.FIRST_TICK + decks.PERIOD + 7 * decks.TICK)


def test_pwl_sides_are_opposite():
    steps = decks.schedule([40])
    plus, minus = decks.pwl("a", "a", steps, 1), decks.pwl("b", "b", steps, -1)
    assert "{vcm-0.1708984}" in plus[-2] and "{vcm+0.1708984}" in minus[-2]


def test_convert_deck_reads_every_level():
    text = decks.convert_deck()
    assert f"while k <= {len(decks.CONVERT_LEVELS) + 4}" in text
    assert text.count("meas tran b find") == 27
    assert text.startswith("blapipe convert")
