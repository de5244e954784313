"""Memory run: the input alternates between +-0.6 of full scale from one conversion to the next.

Every code of the alternating part must lie within 1 LSB of the code that the same level gives
when it is held for several conversions.
"""
import os
import sys
from pathlib import Path

from benches import convert_post, decks

HIGH, LOW = 204, 51
HOLD = 2
ALTERNATE = 6
LEVELS = [HIGH] * HOLD + [LOW] * HOLD + [HIGH, LOW] * (ALTERNATE // 2)


def deck():
    lines = ["blapipe memory run: input alternating +-0.6 FS, then beyond both ends, b = 7, D = 0",
             "* written by python3 -m benches.alternate deck; edit the generator, not this file",
             ".include benches/pins.inc", ""]
    beyond = [-convert_post.OVER_RANGE, convert_post.OVER_RANGE]
    return "\n".join(lines + decks.body(LEVELS, beyond=beyond) + [".end"]) + "\n"


def judge(samples):
    """Largest distance of an alternating code from its level's steady code, from (vin, code) pairs."""
    high, low = decks.differential(HIGH), decks.differential(LOW)
    steady, run, previous = {}, 0, None
    worst = 0
    for vin, got in samples:
        level = high if abs(vin - high) < convert_post.LEVEL_MATCH else low if abs(vin - low) < convert_post.LEVEL_MATCH else None
        if level is None:
            previous, run = None, 0
            continue
        run = run + 1 if level == previous else 1
        previous = level
        if run == HOLD:
            steady[level] = got
        elif run == 1 and level in steady and len(steady) == 2:
            worst = max(worst, abs(got - steady[level]))
    if len(steady) != 2:
        raise ValueError("the run holds no steady code for both levels")
    return worst


def main(argv):
    if argv[1:] == ["deck"]:
        path = Path(__file__).resolve().parent.parent / "benches" / "alternate.sp"
        path.write_text(deck())
        print(f"alternate: {path} written")
        return 0
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        rows = convert_post.read(folder / "decisions.txt")
        samples = [(now[2], got) for now, (_, got) in zip(rows[:-1], convert_post.sample_codes(rows))]
        worst = judge(samples)
        low, high = convert_post.over_range(rows)
    except ValueError as error:
        print(f"alternate: {error}", file=sys.stderr)
        return 1
    print(f"memory_lsb = {worst}")
    print(f"inputs beyond the ends read {low} and {high}")
    print(f"overrange_low_code = {low}")
    print(f"overrange_high_code = {high}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
