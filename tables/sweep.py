"""gm/ID, ft, Vth, Ioff and switch Ron tables of sg13_lv devices."""
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 27},
    "slow": {"process": "ss", "vdd": 1.08, "temp": -40},
    "fast": {"process": "ff", "vdd": 1.32, "temp": 85},
}
LENGTHS = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0]
WIDTH = 10.0
VDS = 0.6
STEP = 0.02
RON_LEVEL = 1.08
OUT = Path(__file__).resolve().parent / "out"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

QUANTITIES = ("ids", "gm", "gds", "cgg", "vth")


def device(kind, index):
    return f"@n.xm{kind}{index}.nsg13_lv_{'nmos' if kind == 'n' else 'pmos'}"


def mos_deck(corner):
    lines = [f"mos sweep {corner['process']}",
             f".lib cornerMOSlv.lib mos_{corner['process']}",
             f".temp {corner['temp']}",
             f"vdn dn 0 {VDS}", "vgn gn 0 0",
             f"vs sp 0 {corner['vdd']}", f"vdp dp 0 {corner['vdd'] - VDS}", f"vgp gp 0 {corner['vdd']}"]
    for index, length in enumerate(LENGTHS):
        lines.append(f"xmn{index} dn gn 0 0 sg13_lv_nmos w={WIDTH}u l={length}u")
        lines.append(f"xmp{index} dp gp sp sp sg13_lv_pmos w={WIDTH}u l={length}u")
    saves = [f"{device(kind, i)}[{q}]" for kind in "np" for i in range(len(LENGTHS)) for q in QUANTITIES]
    lines += [".save " + " ".join(saves), ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vgn 0 {corner['vdd']} {STEP}",
              "wrdata nmos.txt " + " ".join(f"{device('n', i)}[{q}]" for i in range(len(LENGTHS)) for q in QUANTITIES),
              f"alter vdn dc={corner['vdd']}", "op",
              "print " + " ".join(f"{device('n', i)}[ids]" for i in range(len(LENGTHS))),
              "alter vdn dc=0.6",
              f"dc vgp {corner['vdd']} 0 -{STEP}",
              "wrdata pmos.txt " + " ".join(f"{device('p', i)}[{q}]" for i in range(len(LENGTHS)) for q in QUANTITIES),
              "alter vgp dc=" + str(corner['vdd']), "alter vdp dc=0", "op",
              "print " + " ".join(f"{device('p', i)}[ids]" for i in range(len(LENGTHS))),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ron_deck(corner):
    levels = np.round(np.arange(0.0, RON_LEVEL + 1e-9, 0.04), 3)
    lines = [f"switch ron {corner['process']}", f".lib cornerMOSlv.lib mos_{corner['process']}", f".temp {corner['temp']}",
             "vsig s 0 0", "vd d s 1m", f"vgn gn 0 {RON_LEVEL}", "vgp gp 0 0", f"vb nb 0 {RON_LEVEL}"]
    for index, length in enumerate(LENGTHS):
        lines.append(f"xmn{index} d gn s 0 sg13_lv_nmos w=1u l={length}u")
        lines.append(f"xmp{index} d gp s nb sg13_lv_pmos w=1u l={length}u")
    lines.append(".save " + " ".join(f"{device(kind, i)}[ids]" for kind in "np" for i in range(len(LENGTHS))))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"dc vsig 0 {RON_LEVEL} 0.04",
              "wrdata ron.txt " + " ".join(f"{device(kind, i)}[ids]" for kind in "np" for i in range(len(LENGTHS))),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", levels


def run(deck, folder):
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=env, timeout=600)
    if result.returncode or "rror" in result.stdout + result.stderr:
        sys.exit(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def read(path):
    rows = np.loadtxt(path, skiprows=1)
    return rows[:, 0], rows[:, 1:]


def off_currents(text, kind):
    values = [float(line.split("=")[1]) for line in text.splitlines() if line.strip().startswith(f"@n.xm{kind}")]
    if len(values) != len(LENGTHS):
        sys.exit(f"expected {len(LENGTHS)} off currents of {kind}mos, read {len(values)}")
    return values


def tables(name, corner):
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        text = run(mos_deck(corner), folder)
        ioff_n, ioff_p = off_currents(text, "n"), off_currents(text, "p")
        rows = []
        for kind, ioff in (("n", ioff_n), ("p", ioff_p)):
            sweep, data = read(folder / f"{kind}mos.txt")
            vgs = np.abs(sweep - (corner["vdd"] if kind == "p" else 0))
            for index, length in enumerate(LENGTHS):
                ids, gm, gds, cgg, vth = (np.abs(data[:, index * len(QUANTITIES) + q]) for q in range(len(QUANTITIES)))
                for point in range(len(vgs)):
                    if ids[point] <= 0:
                        continue
                    rows.append([f"{kind}mos", length, round(vgs[point], 3), ids[point] / WIDTH * 1e6, gm[point] / ids[point],
                                 gm[point] / (2 * np.pi * max(cgg[point], 1e-30)) / 1e9, gds[point] / ids[point], vth[point],
                                 abs(ioff[index]) / WIDTH * 1e12])
        with open(OUT / f"mos_{name}.csv", "w", newline="") as handle:
            handle.write(f"# generated by tables/sweep.py (make tables), corner {name}\n")
            writer = csv.writer(handle)
            writer.writerow(["type", "l_um", "vgs_v", "id_ua_per_um", "gm_id_per_v", "ft_ghz", "gds_id_per_v", "vth_v", "ioff_pa_per_um"])
            writer.writerows([[row[0]] + [f"{value:.5g}" for value in row[1:]] for row in rows])

        deck, levels = ron_deck(corner)
        run(deck, folder)
        sweep, data = read(folder / "ron.txt")
        with open(OUT / f"ron_{name}.csv", "w", newline="") as handle:
            handle.write(f"# generated by tables/sweep.py (make tables), corner {name}, switch W = 1 um, gate at {RON_LEVEL} V\n")
            writer = csv.writer(handle)
            writer.writerow(["l_um", "vsig_v", "nmos_ohm_um", "pmos_ohm_um", "tgate_ohm_um"])
            for point, level in enumerate(sweep):
                for index, length in enumerate(LENGTHS):
                    gn = abs(data[point, index]) / 1e-3
                    gp = abs(data[point, len(LENGTHS) + index]) / 1e-3
                    ron = lambda g: f"{1 / g:.5g}" if g > 1e-12 else "inf"
                    writer.writerow([length, f"{level:.3f}", ron(gn), ron(gp), ron(gn + gp)])
    print(f"tables: {name} written", flush=True)


def main():
    OUT.mkdir(exist_ok=True)
    for name in sys.argv[1:] or CORNERS:
        if name not in CORNERS:
            sys.exit(f"unknown corner {name}; corners are {', '.join(CORNERS)}")
        tables(name, CORNERS[name])


if __name__ == "__main__":
    main()
