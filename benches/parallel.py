"""Whole-converter runs side by side, for the command benches.

A command bench writes one deck a run from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the
converter's parent cells, and runs ngspice on each in a folder of its own under $SIGNOFF_DIR.
"""
import os
import subprocess
import sys
import time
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


def bench_files(bench):
    """Header, netlist and run folder of a command bench, or None once the missing one is reported."""
    try:
        header, netlist, folder = signoff_files()
    except RuntimeError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return None
    return header, netlist, Path(folder)


def simulate(folder, decks_by_name, bench):
    """Run the decks side by side; False once the failed runs are reported."""
    failed = run_all(folder, decks_by_name, bench)
    if failed:
        print(f"{bench}: simulation failed: " + " | ".join(failed), file=sys.stderr)
    return not failed


def pins():
    """Pin drive of the converter benches, less its includes of the parent cells."""
    lines = (ROOT / "benches" / "pins.inc").read_text().splitlines()
    return [line for line in lines if not line.lower().startswith(".include cells/")]


def deck(title, header, netlist, body):
    """A converter deck; a source that body defines replaces the pins' source of that name."""
    own = {line.split()[0].lower() for line in body if line.strip() and line[0] not in "*+."}
    drive = [line for line in pins() if not (line.strip() and line.split()[0].lower() in own)]
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / parent}" for parent in PARENTS] + drive + [""] + body + [".end"]
    return "\n".join(lines) + "\n"


POLL_SECONDS = 2


def start(folder, name, text, bench):
    """Write a deck into its folder and start ngspice on it."""
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(text)
    log = open(where / "run.log", "w")
    print(f"{bench}: started {name}", flush=True)
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT), log


def run_all(folder, decks_by_name, bench):
    """Run every deck at once; the failures as text, empty when all ran through.

    A run that stops with "timestep too small" fails like any other: signoff takes no figure
    from a command that printed such a stop, so running it again would only cost time
    (doc/failures.md).
    """
    running = {name: start(folder, name, text, bench) for name, text in decks_by_name.items()}
    failed = []
    while running:
        time.sleep(POLL_SECONDS)
        for name, (process, log) in list(running.items()):
            if process.poll() is None:
                continue
            log.close()
            del running[name]
            code = process.returncode
            path = Path(folder) / name / "run.log"
            bad = [line for line in path.read_text(errors="replace").splitlines() if any(word in line for word in ERRORS)]
            print(f"{bench}: {name} ended with exit code {code}", flush=True)
            if code or bad:
                failed.append(f"{name}: exit {code}; {bad[:3]}")
    return failed
