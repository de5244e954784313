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


def test_body_reads_every_conversion():
    text = "\n".join(decks.body([40, 100, 160, 220]))
    assert f"while k <= {decks.WARM + 6}" in text
    assert text.count("meas tran b find") == 27
    assert text.count("at=$&tlate") == 6 and text.count("at=$&tread") == 22


def test_levels_split_over_the_runs():
    from benches import convert_bench
    groups = convert_bench.level_groups(False)
    assert sorted(sum(groups, [])) == decks.CONVERT_LEVELS == list(range(8, 256, 16))
    assert convert_bench.level_groups(True) == [[40, 100, 160, 220]]


def test_convert_bench_needs_signoff(monkeypatch):
    from benches import convert_bench
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert convert_bench.main() == 2


def test_mean_outputs_known_answer(tmp_path):
    from benches import convert_bench
    (tmp_path / "analog.txt").write_text("0.467178 0.651718\n")
    assert convert_bench.read_outputs(tmp_path / "analog.txt") == (0.467178, 0.651718)


@pytest.mark.parametrize("text", ["", "0.4\n", "0.4 x\n", "0.4 -0.6\n"])
def test_mean_outputs_garbled_fail(tmp_path, text):
    from benches import convert_bench
    (tmp_path / "analog.txt").write_text(text)
    with pytest.raises(ValueError):
        convert_bench.read_outputs(tmp_path / "analog.txt")
