"""Clock generator simulation cost"""
import os
import re
import subprocess
import sys
from pathlib import Path

from benches import cost_bench, devices, parallel
from benches.decks import TICK

ROOT = Path(__file__).resolve().parent.parent
EARLIER = "a6919ee"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
STOP = 300e-9

PULSE = "vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {tick/2-100p} {tick})"
SINE = "vclk clk_src 0 sin({vdd/2} {vdd/2} {1/tick} 0 0 {-360*1.05n/tick})"

BENCH = """
.param tick=3.125n
vsup pvdd 0 pwl(0 0 20n {{vdd}})
rsup pvdd vdda 1
{clock}
rclk clk_src clk 50
ven en_src 0 pwl(0 0 39.3n 0 39.4n {{vdd}})
ren en_src en 50
rd2 d2 0 50
rd1 d1 0 50
rd0 d0 0 50
xdut clk en d2 d1 d0 cko p1 p1b p1e p1eb p2 p2b p2e p2eb g0 g0b gr grb l1 l2 cr crb pt2 vdda 0 {cell}
cp1 p1 0 300f
cp1b p1b 0 300f
cp2 p2 0 300f
cp2b p2b 0 300f
cp1e p1e 0 100f
cp1eb p1eb 0 100f
cp2e p2e 0 100f
cp2eb p2eb 0 100f
cg0 g0 0 100f
cg0b g0b 0 100f
cgr gr 0 100f
cgrb grb 0 100f
cl1 l1 0 240f
cl2 l2 0 90f
ccko cko 0 20f
ccr cr 0 30f
ccrb crb 0 30f
cpt2 pt2 0 100f
.save v(cko) v(p1) v(p2)
.options method=trap reltol=1e-3 abstol=1e-9 vntol=1e-5 klu cshunt=1e-17
.tran 1n {stop} 0 {step}
.control
set num_threads=1
run
rusage all
.endc
.end
"""


def earlier_generator():
    """The earlier generator from the project's history, renamed clkgen_earlier."""
    text = subprocess.run(["git", "show", f"{EARLIER}:cells/clkgen.spice"], cwd=ROOT, check=True,
                          capture_output=True, text=True).stdout
    return re.sub(r"\bclkgen\b", "clkgen_earlier", text)


def run(folder, name, text):
    """Run one deck under /usr/bin/time; its counters and CPU seconds."""
    where = folder / name
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(text)
    print(f"clkgen_cost: running {name}", flush=True)
    result = subprocess.run(["/usr/bin/time", "-f", "%U %S", "ngspice", "-b", "run.sp"], cwd=where,
                            capture_output=True, text=True)
    (where / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode or any(word in result.stdout for word in parallel.ERRORS):
        stop = re.search(r"Timestep too small; time = ([0-9.eE+-]+)", result.stdout + result.stderr)
        where = f", stopped at {float(stop.group(1)) * 1e9:.1f} ns" if stop else ""
        raise ValueError(f"{name}: ngspice failed with exit code {result.returncode}{where}")
    return cost_bench.counters(result.stdout), cost_bench.cpu_seconds(result.stderr)


def main():
    try:
        header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"clkgen_cost: {missing} is not set; run it through signoff", file=sys.stderr)
        return 2
    folder = Path(folder)
    earlier = folder / "clkgen_earlier.spice"
    earlier.write_text(earlier_generator())
    circuits = devices.subcircuits([Path(netlist).read_text(), earlier.read_text(), STDCELLS.read_text()])
    includes = f".include {header}\n.include {netlist}\n.include {STDCELLS}\n.include {earlier}\n"
    # Repeat the sine with a 0.1 ns step, which it needs to run through.
    cases = [("earlier_pulse", "clkgen_earlier", PULSE, "1n"), ("pulse", "clkgen", PULSE, "1n"),
             ("sine", "clkgen", SINE, "1n"), ("sine_short_step", "clkgen", SINE, "0.1n")]
    print("clkgen_cost: schematic of the clock generator alone, 300 ns from power-up, D = 0")
    failed = 0
    for name, cell, clock, step in cases:
        title = f"clkgen cost, {name}\n"
        text = title + includes + BENCH.format(clock=clock, cell=cell, stop=STOP, step=step)
        try:
            count, cpu = run(folder, name, text)
            number = devices.count(circuits, cell)
        except ValueError as error:
            print(f"clkgen_cost: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"mos_{name} = {number}")
        print(f"points_per_tick_{name} = {count['accepted'] / (STOP / TICK):.4g}")
        print(f"rejected_per_tick_{name} = {count['rejected'] / (STOP / TICK):.4g}")
        print(f"iterations_per_ns_{name} = {count['iterations'] / (STOP * 1e9):.4g}")
        print(f"cpu_s_{name} = {cpu:.2f}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
