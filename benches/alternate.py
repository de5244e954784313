"""Memory run: the input alternates between +-0.6 of full scale from one conversion to the next.

Every code of the alternating part must lie within 1 LSB of the code that the same level gives
when it is held for several conversions.
"""
import sys

from benches import convert_post, decks, parallel

HIGH, LOW = 204, 51
HOLD = 2
ALTERNATE = 6
LEVELS = [HIGH] * HOLD + [LOW] * HOLD + [HIGH, LOW] * (ALTERNATE // 2)


def bodies():
    """The alternating run, and a short run with the inputs beyond both ends of the range."""
    return {"alternating": decks.body(LEVELS), "beyond": decks.body([], beyond=[-convert_post.OVER_RANGE, convert_post.OVER_RANGE])}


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


def main():
    files = parallel.bench_files("alternate")
    if files is None:
        return 2
    header, netlist, folder = files
    jobs = {name: parallel.deck(f"blapipe memory run: {name}", header, netlist, body) for name, body in bodies().items()}
    failed = parallel.run_all(folder, jobs, "alternate")
    if any(line.startswith("alternating:") for line in failed):
        print("alternate: simulation failed: " + " | ".join(failed), file=sys.stderr)
        return 1

    try:
        rows = convert_post.read(folder / "alternating" / "decisions.txt")
        samples = [(now[2], got) for now, (_, got) in zip(rows[:-1], convert_post.sample_codes(rows))]
        worst = judge(samples)
    except ValueError as error:
        print(f"alternate: {error}", file=sys.stderr)
        return 1
    print("alternate: figures from the schematic of every block, bias code 7, duty code 0, design gains")
    print(f"memory_lsb = {worst}")

    # Report the inputs beyond the ends, which no row judges, or why they are missing.
    try:
        if failed:
            raise ValueError("simulation failed: " + " | ".join(failed))
        low, high = convert_post.over_range(convert_post.read(folder / "beyond" / "decisions.txt"))
    except ValueError as error:
        print(f"alternate: no codes beyond the ends of the range: {error}")
        return 0
    print(f"inputs beyond the ends read {low} and {high}")
    print(f"overrange_low_code = {low}")
    print(f"overrange_high_code = {high}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
