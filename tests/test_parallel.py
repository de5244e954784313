import os
import stat

import pytest

from benches import parallel

DECK = "title\n.options method=trap\n.tran 1n 650.0n 0 1n uic\n.control\nrun\n.endc\n.end\n"

# A stand-in for ngspice: it stops on a 1 ns maximum step and runs through on a smaller one,
# and reports an unknown subcircuit in a deck titled 'broken'.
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


def test_runs_that_go_through_give_no_failure(fake_ngspice):
    failed = parallel.run_all(fake_ngspice, {"a": DECK.replace(" 0 1n uic", " 0 0.2n uic"),
                                             "b": DECK.replace(" 0 1n uic", " 0 0.5n uic")}, "test")
    assert failed == []
    assert "Data Rows" in (fake_ngspice / "b" / "run.log").read_text()


def test_stopped_run_fails_and_is_not_run_again(fake_ngspice):
    failed = parallel.run_all(fake_ngspice, {"a": DECK}, "test")
    assert len(failed) == 1 and failed[0].startswith("a:") and "Timestep too small" in failed[0]
    assert "0 1n uic" in (fake_ngspice / "a" / "run.sp").read_text()
    assert sorted(path.name for path in (fake_ngspice / "a").iterdir()) == ["run.log", "run.sp"]


def test_other_failures_are_reported_with_their_run(fake_ngspice):
    failed = parallel.run_all(fake_ngspice, {"good": DECK.replace(" 0 1n uic", " 0 0.2n uic"),
                                             "bad": DECK.replace("title", "broken").replace(" 0 1n uic", " 0 0.2n uic")}, "test")
    assert len(failed) == 1 and failed[0].startswith("bad:") and "unknown subckt" in failed[0]
