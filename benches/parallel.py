"""Whole-converter runs side by side, for the command benches.

A command bench writes one deck a run from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the
converter's parent cells, and runs ngspice on each in a folder of its own under $SIGNOFF_DIR.
"""
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ["cells/subadc.spice", "cells/flash.spice", "cells/blapipe.spice"]
ERRORS = ("Error", "ERROR", "Timestep too small", "simulation(s) aborted", "failed!")


def signoff_files():
    """Header, netlist and folder that signoff gives a command bench."""
    try:
        return tuple(os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise RuntimeError(f"{missing} is not set; run it through signoff") from None


def pins():
    """Pin drive of the converter benches, less its includes of the parent cells."""
    lines = (ROOT / "benches" / "pins.inc").read_text().splitlines()
    return [line for line in lines if not line.lower().startswith(".include cells/")]


def deck(title, header, netlist, body):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / parent}" for parent in PARENTS] + pins() + [""] + body + [".end"]
    return "\n".join(lines) + "\n"


def run_all(folder, decks_by_name, bench):
    """Run every deck at once; the failures as text, empty when all ran through."""
    processes = {}
    for name, text in decks_by_name.items():
        where = Path(folder) / name
        where.mkdir(parents=True, exist_ok=True)
        (where / "run.sp").write_text(text)
        log = open(where / "run.log", "w")
        processes[name] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT), log)
        print(f"{bench}: started {name}", flush=True)
    failed = []
    for name, (process, log) in processes.items():
        code = process.wait()
        log.close()
        text = (Path(folder) / name / "run.log").read_text(errors="replace")
        bad = [line for line in text.splitlines() if any(word in line for word in ERRORS)]
        if code or bad:
            failed.append(f"{name}: exit {code}; {bad[:3]}")
        print(f"{bench}: {name} ended with exit code {code}", flush=True)
    return failed
