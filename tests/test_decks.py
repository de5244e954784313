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


def latch_point_times(lines):
    """Times in seconds of the time-point source's PWL points, past its start at zero."""
    values = " ".join(line.lstrip("+").replace("vlatchpoints latchpoints 0 pwl(", "") for line in lines[1:-2]).split()
    return [float(value[:-1]) * 1e-9 for value in values[2::2]]


def test_latch_points_follow_both_latch_edges():
    times = latch_point_times(decks.latch_points(decks.FRAME_START + decks.PERIOD + 5e-9))
    first_l1 = decks.FRAME_START - 0.5 * decks.TICK + 0.1e-9
    l2 = decks.FRAME_START + 15.5 * decks.TICK + 0.1e-9
    l1 = decks.FRAME_START + 31.5 * decks.TICK + 0.1e-9
    assert times[0] == pytest.approx(first_l1, abs=1e-12)
    assert times[1] - times[0] == pytest.approx(50e-12, abs=1e-12)
    assert min(t for t in times if t > first_l1 + 5e-9) == pytest.approx(l2, abs=1e-12)
    assert min(t for t in times if t > l2 + 5e-9) == pytest.approx(l1, abs=1e-12)
    assert len(times) == 3 * 59


def test_latch_points_move_l2_with_the_duty_code():
    times = latch_point_times(decks.latch_points(decks.FRAME_START + decks.PERIOD, duty=7))
    later = min(t for t in times if t > decks.FRAME_START + 5e-9)
    assert later == pytest.approx(decks.FRAME_START + 22.5 * decks.TICK + 0.1e-9, abs=1e-12)


def test_latch_points_end_before_the_stop():
    stop = decks.FRAME_START + 20 * decks.TICK
    times = latch_point_times(decks.latch_points(stop))
    assert times and max(times) < stop and len(times) == 2 * 59


def test_latch_points_alternate_in_value():
    lines = decks.latch_points(decks.FRAME_START + decks.PERIOD)
    values = " ".join(line.lstrip("+") for line in lines[2:-2]).split()[1::2]
    assert values[:4] == ["0u", "1u", "0u", "1u"]


def test_transient_ends_with_the_analysis():
    lines = decks.transient(300e-9)
    assert lines[-1] == ".tran 1n 300.0n 0 1n uic" and lines[-2].startswith("rlatchpoints")


def test_hand_deck_time_points_are_current():
    written = (decks.Path(decks.__file__).parent / "latch_points.inc").read_text().splitlines()
    assert written[1:] == decks.latch_points(decks.HAND_DECK_STOP)
