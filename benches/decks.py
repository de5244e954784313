"""Converter decks with DC input levels, for the convert and static benches."""
import sys
from pathlib import Path

from benches import convert_post
from model.recombine import VR

TICK = 3.125e-9
PERIOD = 32 * TICK
ENABLE = 40e-9
FIRST_TICK = ENABLE + 3 * TICK
WARM = 1
CHANGE_TICK = 7
CONVERT_LEVELS = list(range(8, 256, 16))
WARM_LEVEL = 128
OPTIONS = ".options method=trap reltol=1e-3 abstol=1e-9 vntol=1e-5 klu cshunt=1e-17"
MAX_STEP = "1n"


def differential(code):
    """Differential input at the centre of a code, in volts."""
    return ((code + 0.5) / 128 - 1) * VR


def schedule(levels, warm=WARM, beyond=()):
    """Times and differential levels of the input steps: one level a conversion after the warm-up.

    The levels are codes, converted at their centres; the inputs beyond them are in volts.
    """
    volts = [differential(code) for code in levels] + list(beyond)
    steps = [(0.0, differential(WARM_LEVEL))]
    for index, level in enumerate(volts):
        steps.append((FIRST_TICK + (warm + index) * PERIOD + CHANGE_TICK * TICK, level))
    return steps


def in_ns(time, edge):
    """A step time in seconds, and its end 100 ps later, as a PWL time."""
    return f"{time * 1e9 + 0.1 * edge:.3f}n"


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


def edges(levels, warm=WARM, beyond=()):
    """CKO edges to read: the last level's flash digit arrives two edges after it is applied."""
    return warm + len(levels) + len(beyond) + 2


def transient(stop):
    """Transient from zero to stop (seconds), with the converter decks' maximum step."""
    return f".tran 1n {stop * 1e9:.1f}n 0 {MAX_STEP} uic"


def capture(count, stop, decisions="decisions.txt"):
    """Analysis from zero, and the decisions at each of the first count CKO edges written to a file."""
    bits = convert_post.COLUMNS[4:]
    lines = [".save v(cko) v(srcp) v(srcn) v(pvdd) v(xdut.outp) v(xdut.outn)", ".save " + " ".join(f"v({name})" for name in bits),
             OPTIONS, transient(stop), ".control", "run", "echo figures from the schematic of every block",
             "let half = v(pvdd)[0] / 2", f"let tick = {TICK * 1e9:g}n", f"echo \"{' '.join(convert_post.COLUMNS)}\" > {decisions}",
             "let k = 1", f"while k <= {count}", "  meas tran tcko when v(cko)=$&half rise=$&k",
             "  let tsample = tcko - 8.5 * tick", "  let tread = tcko + 0.3n",
             "  meas tran vinp find v(srcp) at=$&tsample", "  meas tran vinn find v(srcn) at=$&tsample",
             "  let vin = vinp - vinn", "  meas tran vsup find v(pvdd) at=$&tread",
             "  set row = \"$&k $&tcko $&vin $&vsup\""]
    for name in bits:
        lines += [f"  meas tran b find v({name}) at=$&tread", "  set row = \"$row $&b\""]
    lines += [f"  echo $row >> {decisions}", "  let k = k + 1", "end",
              "meas tran outp_avg avg v(xdut.outp)", "meas tran outn_avg avg v(xdut.outn)",
              "echo \"$&outp_avg $&outn_avg\" > analog.txt", ".endc"]
    return lines


def stop_time(count):
    """End of a run that reads count CKO edges."""
    return FIRST_TICK + (count - 1) * PERIOD + 8 * TICK + 5e-9


def body(levels, warm=WARM, beyond=()):
    """Sources, analysis and capture of a converter run at DC levels (pins from benches/pins.inc)."""
    steps = schedule(levels, warm, beyond)
    count = edges(levels, warm, beyond)
    lines = [f"* differential input, one level a conversion from conversion {warm} on"]
    lines += pwl("srcp", "srcp", steps, 1) + pwl("srcn", "srcn", steps, -1) + [""]
    return lines + capture(count, stop_time(count))


RESIDUE_LEVELS = [52, 76, 84, 108, 116, 140, 148, 172]
RESIDUE_WARM = 2
SLOWER = 4
SLOWER_RUNS = 2
ENABLE_TICKS = ENABLE / TICK
SWITCH_TICK = 16 + 32 * RESIDUE_WARM


def clock_time(tick, clock):
    """Time of a point tick bench ticks after zero, on a clock that runs clock times slower from SWITCH_TICK on."""
    if tick <= SWITCH_TICK or clock == 1:
        return tick * TICK
    return (SWITCH_TICK + (tick - SWITCH_TICK) * clock) * TICK


def clock_source(stop, clock):
    """The bench clock as PWL corners: 100 ps edges, high for the first half of each tick.

    The warm-up conversions run at the bench tick and the clock slows at the start of the
    conversion in which the first level is applied.
    """
    corners = []
    tick = 0
    while clock_time(tick, clock) < stop:
        start, length = clock_time(tick, clock), clock_time(tick + 1, clock) - clock_time(tick, clock)
        corners += [(start, "0"), (start + 100e-12, "{clkhigh}"), (start + length / 2, "{clkhigh}"),
                    (start + length / 2 + 100e-12, "0")]
        tick += 1
    lines = ["vclk clks 0 pwl("]
    lines += [f"+ {time * 1e9:.4f}n {value}" for time, value in corners]
    return lines + ["+ )"]


def residue_reads(clock, count):
    """Control lines that append, for each level, the residue just before P1E falls and at P1's fall."""
    lines = [f"let tick = {TICK * clock * 1e9:g}n", "let half = v(pvdd)[0] / 2", "let k = 0",
             f"while k < {count}", f"  let fall = k + {RESIDUE_WARM + 2}",
             "  meas tran tearly when v(xdut.p1e)=$&half fall=$&fall",
             "  meas tran tlate when v(xdut.p1)=$&half fall=$&fall",
             "  let tread = tearly - 0.1n", "  let tsample = tlate - 16 * tick",
             "  meas tran earlyp find v(xdut.outp) at=$&tread", "  meas tran earlyn find v(xdut.outn) at=$&tread",
             "  meas tran latep find v(xdut.outp) at=$&tlate", "  meas tran laten find v(xdut.outn) at=$&tlate",
             "  let early = earlyp - earlyn", "  let late = latep - laten",
             "  meas tran vinp find v(srcp) at=$&tsample", "  meas tran vinn find v(srcn) at=$&tsample",
             "  let vin = vinp - vinn", f"  set row = \"{clock} $&vin\""]
    for index in range(1, 7):
        lines += [f"  meas tran b find v(t1_{index}) at=$&tread", "  set row = \"$row $&b\""]
    lines += ["  set row = \"$row $&early $&late\"", "  echo $row >> residue.txt", "  let k = k + 1", "end"]
    return lines


def residue_body(clock, levels=RESIDUE_LEVELS):
    """Sources, analysis and residue reads of one residue run; a slower clock replaces the pins' clock."""
    def stamp(tick, edge):
        return f"{(clock_time(ENABLE_TICKS + tick, clock) + 0.1e-9 * edge) * 1e9:.4f}n"

    steps = [(0, differential(WARM_LEVEL))]
    steps += [(3 + (RESIDUE_WARM + index) * 32 + CHANGE_TICK, differential(code)) for index, code in enumerate(levels)]
    falls = RESIDUE_WARM + len(levels) + 1
    stop = clock_time(ENABLE_TICKS + 3 + falls * 32, clock) + 5e-9
    lines = clock_source(stop, clock) if clock != 1 else []
    lines += ["", "* input steps at tick 7 of each conversion"]
    lines += pwl("srcp", "srcp", steps, 1, stamp) + pwl("srcn", "srcn", steps, -1, stamp)
    bits = " ".join(f"v(t1_{index})" for index in range(1, 7))
    header = " ".join(["clock", "vin"] + [f"t1_{index}" for index in range(1, 7)] + ["early", "late"])
    lines += ["", f".save v(xdut.p1) v(xdut.p1e) v(xdut.outp) v(xdut.outn) v(srcp) v(srcn) v(pvdd) {bits}",
              OPTIONS, transient(stop), ".control", "run", "echo figures from the schematic of every block",
              f"echo \"{header}\" > residue.txt"]
    return lines + residue_reads(clock, len(levels)) + [".endc"]


def quick_deck():
    lines = ["blapipe quick: 4 DC levels at code centres, b = 7, D = 0, design gains",
             "* written by python3 -m benches.decks quick; edit the generator, not this file",
             ".include benches/pins.inc", ""]
    return "\n".join(lines + body(convert_post.QUICK_LEVELS) + [".end"]) + "\n"


WRITERS = {"quick": quick_deck}


def main(argv):
    if len(argv) != 2 or argv[1] not in WRITERS:
        print(f"usage: python3 -m benches.decks {'|'.join(WRITERS)}", file=sys.stderr)
        return 2
    path = Path(__file__).resolve().parent.parent / "benches" / f"{argv[1]}.sp"
    path.write_text(WRITERS[argv[1]]())
    print(f"decks: {path} written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
