"""Residue bench: the stage-1 residue at the bench clock and at a four times slower one, side by side."""
import sys

from benches import decks, parallel, residue_post


def main():
    files = parallel.bench_files("residue")
    if files is None:
        return 2
    header, netlist, folder = files
    levels = decks.RESIDUE_LEVELS
    share = len(levels) // decks.SLOWER_RUNS
    groups = {"bench": (1, levels)}
    groups.update({f"slower{index + 1}": (decks.SLOWER, levels[index * share:(index + 1) * share])
                   for index in range(decks.SLOWER_RUNS)})
    jobs = {name: parallel.deck(f"blapipe residue at {clock} times the tick", header, netlist, decks.residue_body(clock, codes))
            for name, (clock, codes) in groups.items()}
    if not parallel.simulate(folder, jobs, "residue"):
        return 1

    # Join the tables, the slower runs' rows in the bench run's order.
    tables = [(folder / name / "residue.txt").read_text().splitlines() if (folder / name / "residue.txt").is_file() else []
              for name in groups]
    if not all(len(table) > 1 for table in tables):
        print("residue: a run wrote no residue table", file=sys.stderr)
        return 1
    (folder / "residue.txt").write_text("\n".join(tables[0] + sum((table[1:] for table in tables[1:]), [])) + "\n")
    print("residue: figures from the schematic of every block, bias code 7, duty code 0")
    return residue_post.main()


if __name__ == "__main__":
    sys.exit(main())
