"""Residue bench: the stage-1 residue at the bench clock and at a four times slower one, side by side."""
import sys
from pathlib import Path

from benches import decks, parallel, residue_post


def main():
    try:
        header, netlist, folder = parallel.signoff_files()
    except RuntimeError as error:
        print(f"residue: {error}", file=sys.stderr)
        return 2
    folder = Path(folder)
    clocks = {"bench": 1, "slower": decks.SLOWER}
    jobs = {name: parallel.deck(f"blapipe residue at {clock} times the tick", header, netlist, decks.residue_body(clock))
            for name, clock in clocks.items()}
    failed = parallel.run_all(folder, jobs, "residue")
    if failed:
        print("residue: simulation failed: " + " | ".join(failed), file=sys.stderr)
        return 1

    # Join the two tables for the measurement.
    tables = [(folder / name / "residue.txt").read_text().splitlines() if (folder / name / "residue.txt").is_file() else []
              for name in clocks]
    if not all(tables):
        print("residue: a run wrote no residue table", file=sys.stderr)
        return 1
    (folder / "residue.txt").write_text("\n".join(tables[0] + tables[1][1:]) + "\n")
    print("residue: figures from the schematic of every block, bias code 7, duty code 0")
    return residue_post.main()


if __name__ == "__main__":
    sys.exit(main())
