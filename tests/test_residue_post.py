import numpy as np
import pytest

from benches import residue_post

VDD = 1.2


def row(duty, vin, gain=4.2, offset=0.0, late_shift=0.0):
    x = vin / 0.5
    d1 = int(np.searchsorted(np.array([-5, -3, -1, 1, 3, 5]) / 8, x, side="right")) - 3
    bits = [VDD if index < d1 + 3 else 0.0 for index in range(6)]
    early = gain * (vin - d1 * 0.125) + offset
    return [duty, vin] + bits + [early, early + late_shift]


def write(path, rows):
    lines = [" ".join(residue_post.COLUMNS)] + [" ".join(f"{value:.9g}" for value in values) for values in rows]
    path.write_text("\n".join(lines) + "\n")


LEVELS = [-0.295, -0.201, -0.170, -0.076, -0.045, 0.049, 0.080, 0.174]


def test_gain_and_offset_known_answer(tmp_path):
    write(tmp_path / "r.txt", [row(0, v, 4.08, -0.001) for v in LEVELS] + [row(7, v, 4.2) for v in LEVELS])
    short, _ = residue_post.read(tmp_path / "r.txt")
    gain, offset = residue_post.stage_gain(short, VDD)
    assert gain == pytest.approx(4.08, abs=1e-6) and offset == pytest.approx(-0.001, abs=1e-9)


def test_settling_known_answer(tmp_path):
    write(tmp_path / "r.txt", [row(0, v, 4.2, 0.002) for v in LEVELS] + [row(7, v, 4.2) for v in LEVELS])
    assert residue_post.settling_pct(*residue_post.read(tmp_path / "r.txt")) == pytest.approx(0.2)


@pytest.mark.parametrize("worst", [0, 7])
def test_settling_worst_level_in_either_place(tmp_path, worst):
    short = [row(0, v) for v in LEVELS]
    short[worst][8] -= 0.003
    short[7 - worst][8] += 0.001
    write(tmp_path / "r.txt", short + [row(7, v) for v in LEVELS])
    assert residue_post.settling_pct(*residue_post.read(tmp_path / "r.txt")) == pytest.approx(0.3)


def test_unmatched_levels_fail(tmp_path):
    write(tmp_path / "r.txt", [row(0, v) for v in LEVELS] + [row(7, v + 0.01) for v in LEVELS])
    with pytest.raises(ValueError):
        residue_post.read(tmp_path / "r.txt")


def test_missing_reference_run_fails(tmp_path):
    write(tmp_path / "r.txt", [row(0, v) for v in LEVELS])
    with pytest.raises(ValueError):
        residue_post.read(tmp_path / "r.txt")


def test_garbled_table_fails(tmp_path):
    (tmp_path / "r.txt").write_text(" ".join(residue_post.COLUMNS) + "\n1 0.1 x\n")
    with pytest.raises(ValueError):
        residue_post.read(tmp_path / "r.txt")


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "residue.txt", [row(0, v, 4.1, 0.0, -0.005) for v in LEVELS] + [row(7, v, 4.1) for v in LEVELS])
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


def test_residue_runs_set_their_own_duty_code():
    from benches import decks
    short, settled = "\n".join(decks.residue_body(0)), "\n".join(decks.residue_body(7, [52, 76]))
    assert "vd0 d0 0 {vdd}" not in short and all(f"vd{bit} d{bit} 0 {{vdd}}" in settled for bit in range(3))
    assert 'set row = "0 $&vin"' in short and 'set row = "7 $&vin"' in settled
    assert "tlate - 16 * tick" in short and "tlate - 23 * tick" in settled
    assert "while k < 8" in short and "while k < 2" in settled


def test_duty_pins_replace_the_pins_sources():
    from benches import decks, parallel
    text = parallel.deck("t", "h", "n", decks.residue_body(5, [52]))
    sources = [line.split()[0] for line in text.splitlines() if line.startswith("v")]
    assert sources.count("vd2") == 1 and sources.count("vd0") == 1 and sources.count("vd1") == 1
    assert "vd2 d2 0 {vdd}" in text and "vd1 d1 0 0" in text and "vd0 d0 0 {vdd}" in text


def test_body_source_replaces_the_pins_source():
    from benches import parallel
    text = parallel.deck("t", "h", "n", ["vclk clks 0 pwl(0 0 1n 1)", "* vsup is not named here"])
    sources = [line.split()[0] for line in text.splitlines() if line.startswith("v")]
    assert sources.count("vclk") == 1 and "vclk clks 0 pwl(0 0 1n 1)" in text and "pulse" not in text
    assert sources.count("vsup") == 1
