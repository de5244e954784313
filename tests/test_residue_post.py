import numpy as np
import pytest

from benches import residue_post

VDD = 1.2


def row(clock, vin, gain=4.2, offset=0.0, late_shift=0.0):
    x = vin / 0.5
    d1 = int(np.searchsorted(np.array([-5, -3, -1, 1, 3, 5]) / 8, x, side="right")) - 3
    bits = [VDD if index < d1 + 3 else 0.0 for index in range(6)]
    early = gain * (vin - d1 * 0.125) + offset
    return [clock, vin] + bits + [early, early + late_shift]


def write(path, rows):
    lines = [" ".join(residue_post.COLUMNS)] + [" ".join(f"{value:.9g}" for value in values) for values in rows]
    path.write_text("\n".join(lines) + "\n")


LEVELS = [-0.295, -0.201, -0.170, -0.076, -0.045, 0.049, 0.080, 0.174]


def test_gain_and_offset_known_answer(tmp_path):
    write(tmp_path / "r.txt", [row(1, v, 4.08, -0.001) for v in LEVELS] + [row(4, v, 4.2) for v in LEVELS])
    fast, slow = residue_post.read(tmp_path / "r.txt")
    gain, offset = residue_post.stage_gain(fast, VDD)
    assert gain == pytest.approx(4.08, abs=1e-6) and offset == pytest.approx(-0.001, abs=1e-9)


def test_settling_known_answer(tmp_path):
    write(tmp_path / "r.txt", [row(1, v, 4.2, 0.002) for v in LEVELS] + [row(4, v, 4.2) for v in LEVELS])
    assert residue_post.settling_pct(*residue_post.read(tmp_path / "r.txt")) == pytest.approx(0.2)


@pytest.mark.parametrize("worst", [0, 7])
def test_settling_worst_level_in_either_place(tmp_path, worst):
    fast = [row(1, v) for v in LEVELS]
    fast[worst][8] -= 0.003
    fast[7 - worst][8] += 0.001
    write(tmp_path / "r.txt", fast + [row(4, v) for v in LEVELS])
    assert residue_post.settling_pct(*residue_post.read(tmp_path / "r.txt")) == pytest.approx(0.3)


def test_unmatched_levels_fail(tmp_path):
    write(tmp_path / "r.txt", [row(1, v) for v in LEVELS] + [row(4, v + 0.01) for v in LEVELS])
    with pytest.raises(ValueError):
        residue_post.read(tmp_path / "r.txt")


def test_missing_slow_run_fails(tmp_path):
    write(tmp_path / "r.txt", [row(1, v) for v in LEVELS])
    with pytest.raises(ValueError):
        residue_post.read(tmp_path / "r.txt")


def test_garbled_table_fails(tmp_path):
    (tmp_path / "r.txt").write_text(" ".join(residue_post.COLUMNS) + "\n1 0.1 x\n")
    with pytest.raises(ValueError):
        residue_post.read(tmp_path / "r.txt")


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "residue.txt", [row(1, v, 4.1, 0.0, -0.005) for v in LEVELS] + [row(4, v, 4.1) for v in LEVELS])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert residue_post.main() == 0
    out = capsys.readouterr().out
    assert "err_pct = 0" in out and "gain1 = 4.1000" in out and "late_shift_mv = 5" in out


def test_main_fails_without_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert residue_post.main() == 1


def test_residue_bench_needs_signoff(monkeypatch):
    from benches import residue_bench
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert residue_bench.main() == 2


def test_residue_runs_read_their_own_clock():
    from benches import decks
    fast, slow = "\n".join(decks.residue_body(1)), "\n".join(decks.residue_body(4, [52, 76]))
    assert "vclk" not in fast and "vclk clks 0 pwl(" in slow
    assert "let tick = 3.125n" in fast and "let tick = 12.5n" in slow
    assert 'set row = "1 $&vin"' in fast and 'set row = "4 $&vin"' in slow
    assert "while k < 8" in fast and "while k < 2" in slow


def test_slower_clock_starts_with_the_first_level():
    from benches import decks
    assert decks.clock_time(decks.SWITCH_TICK, 4) == decks.clock_time(decks.SWITCH_TICK, 1)
    assert decks.clock_time(decks.SWITCH_TICK + 2, 4) - decks.clock_time(decks.SWITCH_TICK, 4) == pytest.approx(8 * decks.TICK)
    assert decks.clock_time(decks.SWITCH_TICK - 2, 4) == pytest.approx((decks.SWITCH_TICK - 2) * decks.TICK)
    first_step = decks.ENABLE_TICKS + 3 + decks.RESIDUE_WARM * 32 + decks.CHANGE_TICK
    assert first_step > decks.SWITCH_TICK


def test_slower_clock_keeps_the_pin_shape():
    from benches import decks
    lines = decks.clock_source(20e-9, 4)
    assert lines[1:5] == ["+ 0.0000n 0", "+ 0.1000n {clkhigh}", "+ 1.5625n {clkhigh}", "+ 1.6625n 0"]
    assert lines[-1] == "+ )"


def test_body_source_replaces_the_pins_source():
    from benches import parallel
    text = parallel.deck("t", "h", "n", ["vclk clks 0 pwl(0 0 1n 1)", "* vsup is not named here"])
    sources = [line.split()[0] for line in text.splitlines() if line.startswith("v")]
    assert sources.count("vclk") == 1 and "vclk clks 0 pwl(0 0 1n 1)" in text and "pulse" not in text
    assert sources.count("vsup") == 1
