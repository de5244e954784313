import pytest

from benches import static_bench


def test_wake_known_answer():
    samples = [(100e-9 * k, code) for k, code in enumerate([0, 37, 120, 139, 141, 140, 140, 141, 140], start=1)]
    wake, tail = static_bench.wake_time(samples, 40e-9)
    assert wake == pytest.approx(400e-9 - 40e-9)
    assert tail == [140, 141, 140]


def test_wake_late_glitch_moves_the_time():
    samples = [(100e-9 * k, code) for k, code in enumerate([139, 140, 150, 140, 140, 140], start=1)]
    wake, _ = static_bench.wake_time(samples, 0.0)
    assert wake == pytest.approx(400e-9)


def test_wake_not_settled():
    samples = [(100e-9 * k, code) for k, code in enumerate([100, 120, 130, 140, 150], start=1)]
    wake, tail = static_bench.wake_time(samples, 0.0)
    assert wake is None and tail == [130, 140, 150]


def test_wake_too_few_codes_fails():
    with pytest.raises(ValueError):
        static_bench.wake_time([(1e-7, 140)], 0.0)


def test_static_levels():
    assert len(static_bench.STATIC_CODES) == 64 == len(set(static_bench.STATIC_CODES))
    assert min(static_bench.STATIC_CODES) == 6 and max(static_bench.STATIC_CODES) == 250


def test_main_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert static_bench.main() == 2


def test_levels_split_over_four_runs():
    groups = static_bench.groups()
    assert len(groups) == 4 and all(len(group) == 16 for group in groups)
    assert sorted(sum(groups, [])) == sorted(static_bench.STATIC_CODES)


def test_wake_run_holds_its_code_through_the_hold():
    from benches import decks
    assert static_bench.WAKE_CONVERSIONS == 18
    steps = decks.schedule([6, 22], warm=static_bench.WAKE_CONVERSIONS, warm_level=static_bench.WAKE_CODE)
    assert steps[0] == (0.0, decks.differential(140))
    assert steps[1][0] == pytest.approx(decks.FIRST_TICK + 18 * decks.PERIOD + 7 * decks.TICK)
    assert steps[1][0] - decks.ENABLE > static_bench.WAKE_HOLD
