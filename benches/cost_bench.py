"""Cost bench: the first 300 ns of the short first look, timed, with the converter's device count.

It runs one ngspice process under /usr/bin/time and prints the CPU time per simulated ns, the
Newton iterations per ns and the accepted time points per tick. Compare two circuits only
from runs made side by side in one batch, because absolute times vary by 40 % between runs.
"""
import re
import subprocess
import sys

from benches import convert_post, decks, devices, parallel

STOP = 300e-9
RUSAGE = {"iterations": "Transient iterations", "accepted": "Accepted timepoints", "rejected": "Rejected timepoints"}


def body():
    """Input levels of the short first look, the converter options, and the simulator's counters."""
    steps = decks.schedule(convert_post.QUICK_LEVELS)
    lines = decks.pwl("srcp", "srcp", steps, 1) + decks.pwl("srcn", "srcn", steps, -1)
    return lines + [decks.OPTIONS, *decks.transient(STOP), ".control", "run", "rusage all", ".endc"]


def counters(log):
    """Transient iterations and accepted and rejected time points from ngspice's rusage."""
    found = {}
    for key, label in RUSAGE.items():
        match = re.search(rf"^{label} = (\d+)\s*$", log, re.MULTILINE)
        if not match:
            raise ValueError(f"the run printed no '{label}'")
        found[key] = int(match.group(1))
    return found


def cpu_seconds(text):
    """User plus system seconds from the last line of /usr/bin/time -f '%U %S'."""
    try:
        user, system = (float(word) for word in text.strip().splitlines()[-1].split())
    except (IndexError, ValueError):
        raise ValueError(f"no CPU time in {text[-200:]!r}") from None
    return user + system


def main():
    files = parallel.bench_files("cost")
    if files is None:
        return 2
    header, netlist, folder = files
    where = folder / "cost"
    where.mkdir(parents=True, exist_ok=True)
    text = parallel.deck("blapipe cost, first 300 ns of the short first look", header, netlist, body())
    (where / "run.sp").write_text(text)
    print("cost: running the converter for 300 ns", flush=True)
    result = subprocess.run(["/usr/bin/time", "-f", "%U %S", "ngspice", "-b", "run.sp"], cwd=where,
                            capture_output=True, text=True)
    (where / "run.log").write_text(result.stdout + result.stderr)
    try:
        if result.returncode or any(word in result.stdout for word in parallel.ERRORS):
            raise ValueError(f"ngspice failed with exit code {result.returncode}")
        count = counters(result.stdout)
        cpu = cpu_seconds(result.stderr)
        circuits = devices.read([netlist] + [parallel.ROOT / parent for parent in parallel.PARENTS])
        blocks, total = devices.by_block(circuits, "blapipe")
    except ValueError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    nanoseconds = STOP * 1e9
    print("cost: schematic of every block, tt")
    for name, number in blocks.items():
        print(f"devices {name}: {number}")
    print(f"mos = {total}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_ns = {cpu / nanoseconds:.4g}")
    print(f"iterations_per_ns = {count['iterations'] / nanoseconds:.4g}")
    print(f"points_per_tick = {count['accepted'] / (STOP / decks.TICK):.4g}")
    print(f"rejected_per_tick = {count['rejected'] / (STOP / decks.TICK):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
