"""Plot gm/ID against current density at the three corners (doc/gmid.png)."""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

HERE = Path(__file__).resolve().parent
LENGTHS = (0.13, 0.5, 2.0)


def main():
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, kind in zip(axes, ("nmos", "pmos")):
        for corner, style in (("tt", "-"), ("slow", "--"), ("fast", ":")):
            path = HERE / "out" / f"mos_{corner}.csv"
            if not path.exists():
                sys.exit(f"{path} is missing: run make tables first")
            rows = [row for row in csv.DictReader(line for line in path.open() if not line.startswith("#")) if row["type"] == kind]
            for length, colour in zip(LENGTHS, ("C0", "C1", "C2")):
                points = [(float(r["id_ua_per_um"]), float(r["gm_id_per_v"])) for r in rows if float(r["l_um"]) == length]
                points = [p for p in points if p[0] > 1e-3]
                axis.semilogx(*zip(*points), style, color=colour, label=f"L={length} um {corner}")
        axis.set_title(f"sg13_lv_{kind}, |VDS| = 0.6 V")
        axis.set_xlabel("ID/W (uA/um)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[1].legend(fontsize=6, ncol=1)
    figure.tight_layout()
    figure.savefig(HERE.parent / "doc" / "gmid.png", dpi=90)
    print("tables: doc/gmid.png written")


if __name__ == "__main__":
    main()
