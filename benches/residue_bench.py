"""Residue bench: the stage-1 residue at duty code 0 and at duty code 7 side by side.

At duty code 7 phi1 lasts 22 ticks against 15, which settles stage 1 to about 4e-5 of its
step at slow, a tenth of the limit or better, so that run is the settled reference.
"""
import sys

from benches import decks, parallel, residue_post

DUTIES = (0, decks.REFERENCE_DUTY)


def main():
    files = parallel.bench_files("residue")
    if files is None:
        return 2
    header, netlist, folder = files
    jobs = {f"duty{duty}": parallel.deck(f"blapipe residue at duty code {duty}", header, netlist, decks.residue_body(duty))
            for duty in DUTIES}
    if not parallel.simulate(folder, jobs, "residue"):
        return 1

    # Join the tables, the duty code 0 run first
    tables = [(folder / name / "residue.txt").read_text().splitlines() if (folder / name / "residue.txt").is_file() else []
              for name in jobs]
    if not all(len(table) > 1 for table in tables):
        print("residue: a run wrote no residue table", file=sys.stderr)
        return 1
    (folder / "residue.txt").write_text("\n".join(tables[0] + tables[1][1:]) + "\n")
    print("residue: figures from the schematic of every block, bias code 7, duty codes 0 and 7")
    return residue_post.main()


if __name__ == "__main__":
    sys.exit(main())
