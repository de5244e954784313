"""Flash margin bench: levels whose stage-2 residue lies 10 to 40 mV either side of a flash threshold.

The OTA output is read 0.1 ns before each rise of the flash latch clock L1, and every flash
decision is checked against the side of its threshold on which that residue lies.
"""
import sys

import numpy as np

from benches import convert_post, decks, parallel
from benches.records import read_table
from model.recombine import DESIGN_GAIN, VR

# (flash threshold k, residue offset in mV, stage-1 digit, stage-2 digit)
PLACES = [(-4, 30, 0, 0), (-3, -20, 1, 0), (-3, 10, -1, 1), (-2, -40, 0, -1), (-2, 20, 2, 0), (-1, -10, -2, 1),
          (-1, 40, 1, -1), (0, -30, 0, 0), (0, 20, -1, 0), (1, -40, 1, 1), (1, 10, 0, -1), (2, -20, -1, 0),
          (2, 30, 2, 1), (3, -10, 0, 0), (3, 40, -2, -1), (4, -30, 1, 0)]
COLUMNS = ["time", "residue"]
MARGIN = 0.010


def level(threshold, offset_mv, d1, d2, gain=DESIGN_GAIN):
    """Differential input (V) whose stage-2 residue at the design gains is threshold VR/8 + offset."""
    residue = threshold * VR / 8 + offset_mv * 1e-3
    return d1 * VR / 4 + (d2 * VR / 4 + residue / gain) / gain


LEVELS = [level(*place) for place in PLACES]


def body():
    """Converter run over the levels, with the residue read before each L1 rise after EN.

    L1 also rises once while the supply ramps up with EN low, so the rises are counted from EN.
    """
    lines = decks.body([], beyond=LEVELS)
    reads = ["let k = 1", f"echo \"{' '.join(COLUMNS)}\" > flash.txt", f"while k <= {decks.edges([], beyond=LEVELS)}",
             f"  meas tran tlatch when v(xdut.l1)=$&low rise=$&k td={decks.ENABLE * 1e9:g}n", "  let tread = tlatch - 0.1n",
             "  meas tran outp find v(xdut.outp) at=$&tread", "  meas tran outn find v(xdut.outn) at=$&tread",
             "  let residue = outp - outn", "  echo \"$&tlatch $&residue\" >> flash.txt", "  let k = k + 1", "end"]
    lines = [line.replace(".save v(cko)", ".save v(xdut.l1) v(cko)") for line in lines]
    end = lines.index(".endc")
    return lines[:end] + ["let low = 0.1 * v(pvdd)[0]"] + reads + lines[end:]


def judge(rows, latches):
    """Flash decisions against their residue: (vin, residue, misread bits, worst misread margin) a level."""
    results = []
    for now, after in zip(rows[:-1], rows[1:]):
        if not any(abs(now[2] - target) < convert_post.LEVEL_MATCH for target in LEVELS):
            continue
        inside = latches[(latches[:, 0] > now[1]) & (latches[:, 0] < after[1])]
        if len(inside) != 1:
            raise ValueError(f"expected one L1 rise between the CKO edges at {now[1]:.4g} and {after[1]:.4g} s")
        residue = inside[0, 1]
        bits, _ = convert_post.bits(after)
        thresholds = np.arange(-7, 8) * VR / 8
        wrong = (bits[12:27] == 1) != (residue > thresholds)
        clear = np.abs(residue - thresholds) >= MARGIN
        worst = float(np.max(np.abs(residue - thresholds)[wrong & clear], initial=0.0))
        results.append((now[2], residue, int(np.sum(wrong & clear)), worst))
    if len(results) != len(LEVELS):
        raise ValueError(f"{len(results)} of {len(LEVELS)} levels converted")
    return results


def main():
    files = parallel.bench_files("flash")
    if files is None:
        return 2
    header, netlist, folder = files
    if not parallel.simulate(folder, {"margins": parallel.deck("blapipe flash margins", header, netlist, body())}, "flash"):
        return 1
    try:
        rows = convert_post.read(folder / "margins" / "decisions.txt")
        results = judge(rows, read_table(folder / "margins" / "flash.txt", COLUMNS, 2))
    except ValueError as error:
        print(f"flash: {error}", file=sys.stderr)
        return 1
    print("flash: figures from the schematic of every block, bias code 7, duty code 0")
    for vin, residue, wrong, worst in results:
        print(f"vin {vin * 1e3:8.2f} mV: residue {residue * 1e3:8.2f} mV, misread bits {wrong}")
    print(f"misread_bits = {sum(wrong for _, _, wrong, _ in results)}")
    print(f"worst_misread_mv = {1e3 * max(worst for *_, worst in results):.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
