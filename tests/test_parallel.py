import os
import stat

import pytest

from benches import parallel

DECK = "title\n.options method=trap\n.tran 1n 650.0n 0 1n uic\n.control\nrun\n.endc\n.end\n"

# A stand-in for ngspice: it stops on a 1 ns maximum step and runs through on a smaller one.
FAKE = """#!/bin/sh
if grep -q '^.tran 1n 650.0n 0 1n uic' run.sp; then
  echo 'doAnalyses: TRAN:  Timestep too small; time = 3.98e-07, timestep = 1.25e-21: trouble with node "vdd"'
  echo 'run simulation(s) aborted'
else
  echo 'No. of Data Rows : 100'
fi
if grep -q broken run.sp; then echo 'Error: unknown subckt'; fi
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(parallel, "POLL_SECONDS", 0.01)
    tool = tmp_path / "tools"
    tool.mkdir()
    script = tool / "ngspice"
    script.write_text(FAKE)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tool}{os.pathsep}{os.environ['PATH']}")
    return tmp_path / "runs"


def test_max_step_is_replaced():
    text = parallel.with_max_step(DECK, "0.7n")
    assert ".tran 1n 650.0n 0 0.7n uic" in text
    assert "0 1n uic" not in text


def test_deck_without_one_transient_fails():
    with pytest.raises(ValueError):
        parallel.with_max_step("title\n.end\n", "0.7n")
    with pytest.raises(ValueError):
        parallel.with_max_step(DECK + ".tran 1n 2n 0 1n uic\n", "0.7n")
    with pytest.raises(ValueError):
        parallel.with_max_step("title\n.tran 1n 650n\n", "0.7n")


def test_stopped_run_is_run_again_with_a_smaller_step(fake_ngspice):
    failed = parallel.run_all(fake_ngspice, {"a": DECK}, "test")
    assert failed == []
    assert "0 0.7n uic" in (fake_ngspice / "a" / "run.sp").read_text()
    assert "Timestep too small" in (fake_ngspice / "a" / "run.stopped1.log").read_text()
    assert "Data Rows" in (fake_ngspice / "a" / "run.log").read_text()


def test_other_failures_are_not_run_again(fake_ngspice):
    failed = parallel.run_all(fake_ngspice, {"good": DECK.replace(" 0 1n uic", " 0 0.2n uic"),
                                             "bad": DECK.replace("title", "broken")}, "test")
    assert len(failed) == 1 and failed[0].startswith("bad:")
    assert not (fake_ngspice / "good" / "run.stopped1.log").exists()


def test_run_that_keeps_stopping_fails(fake_ngspice, monkeypatch):
    monkeypatch.setattr(parallel, "RETRY_STEPS", ["1n", "1n"])
    failed = parallel.run_all(fake_ngspice, {"a": DECK}, "test")
    assert len(failed) == 1 and "Timestep too small" in failed[0]
    assert (fake_ngspice / "a" / "run.stopped2.log").exists()
