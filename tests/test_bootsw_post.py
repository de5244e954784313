import numpy as np
import pytest

from benches import bootsw_post

COUNT = 32
CYCLES = 13
PERIOD = 100e-9
AMPLITUDE = 0.4456


def record(held=lambda x: -x, delay=0.0, count=COUNT, cycles=CYCLES):
    """Sample times, input and held values of a coherent sine near Nyquist."""
    times = 98.4375e-9 + PERIOD * np.arange(count)
    frequency = cycles / (count * PERIOD)
    vin = AMPLITUDE * np.sin(2 * np.pi * frequency * times + 0.3)
    late = AMPLITUDE * np.sin(2 * np.pi * frequency * (times - delay) + 0.3)
    return times, vin, held(late)


def write(path, times, vin, held):
    lines = [" ".join(bootsw_post.COLUMNS)]
    for index, row in enumerate(zip(times, vin, held)):
        lines.append(f"{index + 3} " + " ".join(f"{value:.12g}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def test_clean_record_has_no_distortion():
    result = bootsw_post.analyse(*record())
    assert result["thd_db"] < -200 and result["sndr_db"] > 200
    assert result["gain"] == pytest.approx(1, abs=1e-12)
    assert result["delay"] == pytest.approx(0, abs=1e-18)
    assert result["bin"] == CYCLES


def test_cubic_term_known_answer():
    # x - c x^3 puts c A^3 / 4 at 3 f and shrinks the fundamental to A - 3 c A^3 / 4.
    cubic = 0.02
    result = bootsw_post.analyse(*record(lambda x: -0.97 * (x - cubic * x ** 3)))
    third = cubic * AMPLITUDE ** 3 / 4
    expected = 20 * np.log10(third / (AMPLITUDE - 3 * third))
    assert result["hd3_db"] == pytest.approx(expected, abs=0.01)
    assert result["thd_db"] == pytest.approx(expected, abs=0.01)
    assert result["hd2_db"] < -200
    assert result["gain"] == pytest.approx(0.97 * (1 - 3 * cubic * AMPLITUDE ** 2 / 4), rel=1e-9)


def test_square_and_cubic_add_in_power():
    square, cubic = 0.01, 0.02
    result = bootsw_post.analyse(*record(lambda x: x + square * x ** 2 - cubic * x ** 3))
    second = square * AMPLITUDE ** 2 / 2
    third = cubic * AMPLITUDE ** 3 / 4
    fundamental = AMPLITUDE - 3 * third
    assert result["hd2_db"] == pytest.approx(20 * np.log10(second / fundamental), abs=0.01)
    expected = 10 * np.log10((second ** 2 + third ** 2) / fundamental ** 2)
    assert result["thd_db"] == pytest.approx(expected, abs=0.01)


def test_spur_counts_in_sndr_only():
    # Bin 3 is no harmonic of bin 13 in 32 samples.
    times, vin, held = record()
    spur = 1e-3 * np.cos(2 * np.pi * 3 * np.arange(COUNT) / COUNT)
    result = bootsw_post.analyse(times, vin, held + spur)
    assert result["sndr_db"] == pytest.approx(20 * np.log10(AMPLITUDE / 1e-3), abs=0.01)
    assert result["thd_db"] < -200


def test_delay_known_answer():
    result = bootsw_post.analyse(*record(lambda x: -0.98 * x, delay=30e-12))
    assert result["delay"] == pytest.approx(30e-12, rel=1e-6)
    assert result["gain"] == pytest.approx(0.98, rel=1e-9)
    assert result["frequency"] == pytest.approx(CYCLES / (COUNT * PERIOD))


def test_leaky_input_fails():
    with pytest.raises(ValueError):
        bootsw_post.analyse(*record(cycles=12.5))


def test_shared_factor_fails():
    with pytest.raises(ValueError):
        bootsw_post.analyse(*record(cycles=12))


def test_file_round_trip(tmp_path):
    times, vin, held = record(lambda x: -x + 0.01 * x ** 3)
    write(tmp_path / "s.txt", times, vin, held)
    read_times, read_vin, read_held = bootsw_post.read(tmp_path / "s.txt")
    assert np.allclose(read_times, times) and np.allclose(read_vin, vin) and np.allclose(read_held, held)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        bootsw_post.read(tmp_path / "none.txt")


def test_garbled_file_fails(tmp_path):
    write(tmp_path / "s.txt", *record())
    text = (tmp_path / "s.txt").read_text().splitlines()
    text[5] = "7 6.98e-07 0.1x -0.1"
    (tmp_path / "s.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        bootsw_post.read(tmp_path / "s.txt")


def test_wrong_header_fails(tmp_path):
    write(tmp_path / "s.txt", *record())
    text = (tmp_path / "s.txt").read_text().replace("held", "top", 1)
    (tmp_path / "s.txt").write_text(text)
    with pytest.raises(ValueError):
        bootsw_post.read(tmp_path / "s.txt")


def test_short_record_fails(tmp_path):
    times, vin, held = record()
    write(tmp_path / "s.txt", times[:20], vin[:20], held[:20])
    with pytest.raises(ValueError):
        bootsw_post.read(tmp_path / "s.txt")


def test_repeated_time_fails(tmp_path):
    times, vin, held = record()
    times[10] = times[9]
    write(tmp_path / "s.txt", times, vin, held)
    with pytest.raises(ValueError):
        bootsw_post.read(tmp_path / "s.txt")


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "samples.txt", *record(lambda x: -x + 0.02 * x ** 3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bootsw_post.main(["bootsw_post"]) == 0
    out = capsys.readouterr().out
    for name in ("thd_db", "sndr_db", "hd2_db", "hd3_db", "gain", "delay_ps"):
        assert f"\n{name} = " in out


def test_main_fails_without_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bootsw_post.main(["bootsw_post"]) == 1
