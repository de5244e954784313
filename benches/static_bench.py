"""Static bench: 64 DC levels in eight parallel converter runs, and a wake run from power-down.

Runs as a signoff command bench: it writes its decks from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
the converter's parent cells, runs ngspice on each in a folder of its own under $SIGNOFF_DIR,
and prints err_lsb and wake_us.
"""
import sys

import numpy as np

from benches import convert_post, decks, parallel

STATIC_CODES = [int(round(6 + index * 244 / 63)) for index in range(64)]
RUNS = 8
WAKE_CODE = 140
WAKE_CONVERSIONS = 18
SETTLED = 3


def wake_body(preset):
    """Input held at the wake code from power-down, sense capacitors preset; EN rises at 40 ns."""
    level = decks.differential(WAKE_CODE)
    lines = [f"vsrcp srcp 0 {{vcm{level / 2:+.7f}}}", f"vsrcn srcn 0 {{vcm{-level / 2:+.7f}}}"]
    lines += [f".ic {node}={value}" for node, value in preset] + [""]
    count = WAKE_CONVERSIONS + 1
    return lines + decks.capture(count, decks.stop_time(count))


def wake_time(samples, enable):
    """Time from EN rising to the first code after which every code is within 1 LSB of the settled one."""
    if len(samples) < SETTLED + 1:
        raise ValueError("too few codes to judge a wake")
    tail = [code for _, code in samples[-SETTLED:]]
    if max(tail) - min(tail) > 1:
        return None, tail
    settled = int(np.median(tail))
    first = len(samples)
    while first > 0 and abs(samples[first - 1][1] - settled) <= 1:
        first -= 1
    return samples[first][0] - enable, tail


def main():
    files = parallel.bench_files("static")
    if files is None:
        return 2
    header, netlist, folder = files
    jobs = {}
    for index in range(RUNS):
        codes = STATIC_CODES[index::RUNS]
        jobs[f"levels{index + 1}"] = parallel.deck(f"blapipe static levels, run {index + 1}", header, netlist, decks.body(codes))
    jobs["wake"] = parallel.deck("blapipe wake at code 140", header, netlist, wake_body([]))
    if not parallel.simulate(folder, jobs, "static"):
        return 1

    found = []
    for index in range(RUNS):
        levels = [decks.differential(code) for code in STATIC_CODES[index::RUNS]]
        rows = convert_post.read(folder / f"levels{index + 1}" / "decisions.txt")
        found += convert_post.codes(rows, levels)[0]
    err, inl = convert_post.errors(found)
    samples = convert_post.sample_codes(convert_post.read(folder / "wake" / "decisions.txt"))
    wake, tail = wake_time(samples, decks.ENABLE)
    print("static: figures from the schematic of every block, bias code 7, duty code 0, design gains")
    for expected, got in sorted(found):
        print(f"level {expected:3d}: code {got:3d}")
    print(f"err_lsb = {err:g}")
    print(f"inl_lsb = {inl:g}")
    print(f"wake codes: {' '.join(str(code) for _, code in samples)}")
    if wake is None:
        print(f"static: the wake run had not settled by its end (last codes {tail})")
        wake = samples[-1][0] - decks.ENABLE
    print(f"wake_us = {wake * 1e6:.4g}")
    print(f"wake_code_error = {abs(int(np.median(tail)) - WAKE_CODE)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
