"""Convert bench: 16 DC levels at code centres in two converter runs side by side.

With --quick it converts the four levels of the short first look in one run of the same
circuit and settings.
"""
import sys

from benches import convert_post, decks, parallel

RUNS = 2


def read_outputs(path):
    """Mean positive and negative OTA outputs over one run, in volts."""
    try:
        positive, negative = (float(word) for word in path.read_text().split())
    except (OSError, ValueError):
        raise ValueError(f"{path}: expected the two mean OTA outputs") from None
    if not (0 < positive < 1.5 and 0 < negative < 1.5):
        raise ValueError(f"{path}: mean OTA outputs {positive} and {negative} V are off the supply range")
    return positive, negative


def level_groups(quick):
    """Codes of each run."""
    if quick:
        return [convert_post.QUICK_LEVELS]
    return [decks.CONVERT_LEVELS[index::RUNS] for index in range(RUNS)]


def main(argv=("convert_bench",)):
    quick = "--quick" in argv[1:]
    name = "quick" if quick else "convert"
    files = parallel.bench_files(name)
    if files is None:
        return 2
    header, netlist, folder = files
    groups = level_groups(quick)
    jobs = {f"levels{index + 1}": parallel.deck(f"blapipe {name}, run {index + 1}", header, netlist, decks.body(codes))
            for index, codes in enumerate(groups)}
    if not parallel.simulate(folder, jobs, name):
        return 1

    found, marginal, outputs = [], 0, []
    try:
        for index, codes in enumerate(groups):
            run = folder / f"levels{index + 1}"
            levels = [decks.differential(code) for code in codes]
            run_found, run_marginal = convert_post.codes(convert_post.read(run / "decisions.txt"), levels)
            found += run_found
            marginal += run_marginal
            outputs.append(read_outputs(run / "analog.txt"))
    except ValueError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    err, inl = convert_post.errors(found)
    print(f"{name}: figures from the schematic of every block, bias code 7, duty code 0, design gains")
    for expected, got in sorted(found):
        print(f"level {expected:3d}: code {got:3d}")
    print(f"err_lsb = {err:g}")
    print(f"inl_lsb = {inl:g}")
    print(f"marginal_bits = {marginal}")
    print(f"ota_output_cm_mv = {1e3 * sum(p + n for p, n in outputs) / (2 * len(outputs)):.4f}")
    print(f"ota_output_dm_mv = {1e3 * sum(p - n for p, n in outputs) / len(outputs):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
