import pytest

from benches import cost_bench, decks

LOG = """Transient iterations = 21179
Transient timepoints = 3960
Accepted timepoints = 3960
Rejected timepoints = 787
"""


def test_counters_known_answer():
    assert cost_bench.counters(LOG) == {"iterations": 21179, "accepted": 3960, "rejected": 787}


def test_counters_missing_line_fails():
    with pytest.raises(ValueError):
        cost_bench.counters(LOG.replace("Accepted", "Taken"))


def test_cpu_seconds_adds_user_and_system():
    assert cost_bench.cpu_seconds("ngspice noise\n341.20 2.30\n") == pytest.approx(343.5)


@pytest.mark.parametrize("text", ["", "Command exited with non-zero status 1\n", "12.0 x\n"])
def test_cpu_seconds_garbled_fails(text):
    with pytest.raises(ValueError):
        cost_bench.cpu_seconds(text)


def test_body_stops_at_300_ns():
    text = "\n".join(cost_bench.body())
    assert decks.transient(300e-9)[-1] in text and "rusage all" in text


def test_main_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert cost_bench.main() == 2
