"""Converter decks with DC input levels, for the convert and static benches."""
import sys
from pathlib import Path

from model.convert_post import COLUMNS
from model.recombine import VR

TICK = 3.125e-9
PERIOD = 32 * TICK
ENABLE = 40e-9
FIRST_TICK = ENABLE + 3 * TICK
WARM = 0
CHANGE_TICK = 7
CONVERT_LEVELS = list(range(8, 256, 16))
WARM_LEVEL = 128


def differential(code):
    """Differential input at the centre of a code, in volts."""
    return ((code + 0.5) / 128 - 1) * VR


def schedule(levels, warm=WARM):
    """Times and differential levels of the input steps: one level a conversion after the warm-up."""
    steps = [(0.0, differential(WARM_LEVEL))]
    for index, code in enumerate(levels):
        steps.append((FIRST_TICK + (warm + index) * PERIOD + CHANGE_TICK * TICK, differential(code)))
    return steps


def in_ns(time, edge):
    """A step time in seconds, and its end 100 ps later, as a PWL time."""
    return f"{time * 1e9 + 0.1 * edge:.3f}n"


def in_ticks(tick, edge):
    """A step time in clock ticks after EN, and its end 100 ps later, following the param tick."""
    return f"{{{ENABLE * 1e9:g}n+{tick}*tick{'+100p' if edge else ''}}}"


def pwl(name, node, steps, sign, stamp=in_ns):
    """One side of the differential input: sign * level / 2 about vcm, with 100 ps steps."""
    lines = [f"v{name} {node} 0 pwl(0 {{vcm{sign * steps[0][1] / 2:+.7f}}}"]
    previous = steps[0][1]
    for time, level in steps[1:]:
        lines.append(f"+ {stamp(time, 0)} {{vcm{sign * previous / 2:+.7f}}}")
        lines.append(f"+ {stamp(time, 1)} {{vcm{sign * level / 2:+.7f}}}")
        previous = level
    lines.append("+ )")
    return lines


def edges(levels, warm=WARM):
    """CKO edges to read: the last level's flash digit arrives two edges after it is applied."""
    return warm + len(levels) + 2


def capture(count, stop, decisions="decisions.txt"):
    """Analysis from zero, and the decisions at each of the first count CKO edges written to a file."""
    bits = COLUMNS[4:]
    lines = [".save v(cko) v(srcp) v(srcn) v(pvdd)", ".save " + " ".join(f"v({name})" for name in bits),
             f".tran 1n {stop * 1e9:.1f}n 0 1n uic", ".control", "run", "echo figures from the schematic of every block",
             "let half = v(pvdd)[0] / 2", f"let tick = {TICK * 1e9:g}n", f"echo \"{' '.join(COLUMNS)}\" > {decisions}",
             "let k = 1", f"while k <= {count}", "  meas tran tcko when v(cko)=$&half rise=$&k",
             "  let tsample = tcko - 8.5 * tick", "  let tread = tcko + 0.3n",
             "  meas tran vinp find v(srcp) at=$&tsample", "  meas tran vinn find v(srcn) at=$&tsample",
             "  let vin = vinp - vinn", "  meas tran vsup find v(pvdd) at=$&tread",
             "  set row = \"$&k $&tcko $&vin $&vsup\""]
    for name in bits:
        lines += [f"  meas tran b find v({name}) at=$&tread", "  set row = \"$row $&b\""]
    lines += [f"  echo $row >> {decisions}", "  let k = k + 1", "end", ".endc"]
    return lines


def stop_time(count):
    """End of a run that reads count CKO edges."""
    return FIRST_TICK + (count - 1) * PERIOD + 8 * TICK + 5e-9


def body(levels, warm=WARM):
    """Sources, analysis and capture of a converter run at DC levels (pins from benches/pins.inc)."""
    steps = schedule(levels, warm)
    count = edges(levels, warm)
    lines = [f"* differential input, one level a conversion from conversion {warm} on"]
    lines += pwl("srcp", "srcp", steps, 1) + pwl("srcn", "srcn", steps, -1) + [""]
    return lines + capture(count, stop_time(count))


RESIDUE_LEVELS = [52, 76, 84, 108, 116, 140, 148, 172]
RESIDUE_WARM = 2
SLOWER = 4


def residue_deck():
    """Stage-1 residue at the end of phi1, at the bench clock and at a four times slower one."""
    lines = ["blapipe residue: stage-1 residue at the end of phi1 against a 4x slower clock, b = 7, D = 0",
             "* written by python3 -m model.decks residue; edit the generator, not this file",
             ".include benches/pins.inc", "", "* input steps at tick 7 of each conversion, in ticks so that they follow the clock"]
    steps = [(0, differential(WARM_LEVEL))]
    steps += [(3 + (RESIDUE_WARM + index) * 32 + CHANGE_TICK, differential(code)) for index, code in enumerate(RESIDUE_LEVELS)]
    lines += pwl("srcp", "srcp", steps, 1, in_ticks) + pwl("srcn", "srcn", steps, -1, in_ticks)
    falls = RESIDUE_WARM + len(RESIDUE_LEVELS) + 1
    stop = FIRST_TICK + falls * PERIOD + 5e-9
    lines += ["", ".save v(xdut.p1) v(xdut.outp) v(xdut.outn) v(pvdd)", f".tran 1n {stop * 1e9:.1f}n 0 1n uic",
              ".control", "run", "echo figures from the schematic of every block", "let half = v(pvdd)[0] / 2",
              f"let fast = vector({len(RESIDUE_LEVELS)})", "let k = 0", f"while k < {len(RESIDUE_LEVELS)}",
              f"  let fall = k + {RESIDUE_WARM + 2}", "  meas tran tend when v(xdut.p1)=$&half fall=$&fall",
              "  let tread = tend - 0.15n", "  meas tran r find v(xdut.outp)-v(xdut.outn) at=$&tread",
              "  let fast[k] = r", "  let k = k + 1", "end",
              f"alterparam tick={3.125 * SLOWER:g}n", "reset",
              f"tran 1n {stop * SLOWER * 1e9:.1f}n 0 1n uic", "let half = v(pvdd)[0] / 2",
              "let err = 0", "let k = 0", f"while k < {len(RESIDUE_LEVELS)}",
              f"  let fall = k + {RESIDUE_WARM + 2}", "  meas tran tend when v(xdut.p1)=$&half fall=$&fall",
              "  let tread = tend - 0.15n", "  meas tran r find v(xdut.outp)-v(xdut.outn) at=$&tread",
              "  let d = abs(r - tran1.fast[k])", "  if d > err", "    let err = d", "  end",
              "  let k = k + 1", "end",
              "let err_pct = err * 100", "print err_pct", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def convert_deck():
    lines = ["blapipe convert: 16 DC levels at code centres, b = 7, D = 0, design gains",
             "* written by python3 -m model.decks; edit the generator, not this file",
             ".include benches/pins.inc", ""]
    return "\n".join(lines + body(CONVERT_LEVELS) + [".end"]) + "\n"


WRITERS = {"convert": convert_deck, "residue": residue_deck}


def main(argv):
    if len(argv) != 2 or argv[1] not in WRITERS:
        print(f"usage: python3 -m model.decks {'|'.join(WRITERS)}", file=sys.stderr)
        return 2
    path = Path(__file__).resolve().parent.parent / "benches" / f"{argv[1]}.sp"
    path.write_text(WRITERS[argv[1]]())
    print(f"decks: {path} written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
