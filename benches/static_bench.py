"""Static bench: 64 DC levels in four converter runs side by side, the first after a wake hold.

Runs as a signoff command bench: it writes its decks from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
the converter's parent cells, runs ngspice on each in a folder of its own under $SIGNOFF_DIR,
and prints err_lsb and wake_us.
"""
import sys

import numpy as np

from benches import convert_post, decks, parallel

STATIC_CODES = [int(round(6 + index * 244 / 63)) for index in range(64)]
RUNS = 4
WAKE_CODE = 140
WAKE_HOLD = 1.5e-6
SETTLED = 3
WAKE_CONVERSIONS = int(round(WAKE_HOLD / decks.PERIOD)) + SETTLED
SETTLE_CONVERSIONS = 3


def groups():
    """Levels of each run: every fourth static code."""
    return [STATIC_CODES[index::RUNS] for index in range(RUNS)]


def wake_body(codes):
    """Input held at the wake code from EN rising for the wake hold and three conversions, then the levels."""
    return decks.body(codes, warm=WAKE_CONVERSIONS, warm_level=WAKE_CODE)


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
    levels = groups()
    jobs = {"wake": parallel.deck(f"blapipe wake at code {WAKE_CODE} and static levels, run 1", header, netlist, wake_body(levels[0]))}
    for index, codes in enumerate(levels[1:], start=2):
        body = decks.body(codes, warm=SETTLE_CONVERSIONS)
        jobs[f"levels{index}"] = parallel.deck(f"blapipe static levels, run {index}", header, netlist, body)
    if not parallel.simulate(folder, jobs, "static"):
        return 1

    found = []
    try:
        for name, codes in zip(jobs, levels):
            rows = convert_post.read(folder / name / "decisions.txt")
            found += convert_post.codes(rows, [decks.differential(code) for code in codes])[0]
            if name == "wake":
                samples = convert_post.sample_codes(rows)[:WAKE_CONVERSIONS]
    except ValueError as error:
        print(f"static: {error}", file=sys.stderr)
        return 1
    err, inl = convert_post.errors(found)
    wake, tail = wake_time(samples, decks.ENABLE)
    print("static: figures from the schematic of every block, stand-in codes: bias code 7, duty code 0, design gains")
    for expected, got in sorted(found):
        print(f"level {expected:3d}: code {got:3d}")
    print(f"err_lsb = {err:g}")
    print(f"inl_lsb = {inl:g}")
    print(f"wake codes: {' '.join(str(code) for _, code in samples)}")
    if wake is None:
        print(f"static: the wake run had not settled by the end of its hold (last codes {tail})")
        wake = samples[-1][0] - decks.ENABLE
    print(f"wake_us = {wake * 1e6:.4g}")
    print(f"wake_code_error = {abs(int(np.median(tail)) - WAKE_CODE)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
