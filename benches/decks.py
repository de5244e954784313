"""Converter decks with DC input levels, for the convert and static benches."""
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


def schedule(levels, warm=WARM, beyond=(), warm_level=WARM_LEVEL):
    """Times and differential levels of the input steps: one level a conversion after the warm-up.

    The levels are codes, converted at their centres; the inputs beyond them are in volts.
    """
    volts = [differential(code) for code in levels] + list(beyond)
    steps = [(0.0, differential(warm_level))]
    for index, level in enumerate(volts):
        steps.append((FIRST_TICK + (warm + index) * PERIOD + CHANGE_TICK * TICK, level))
    return steps


def in_ns(time, edge):
    """A step time in seconds, and its end 100 ps later, as a PWL time."""
    return f"{time * 1e9 + 0.1 * edge:.3f}n"


def pwl(name, node, steps, sign):
    """One side of the differential input: sign * level / 2 about vcm, with 100 ps steps."""
    lines = [f"v{name} {node} 0 pwl(0 {{vcm{sign * steps[0][1] / 2:+.7f}}}"]
    previous = steps[0][1]
    for time, level in steps[1:]:
        lines.append(f"+ {in_ns(time, 0)} {{vcm{sign * previous / 2:+.7f}}}")
        lines.append(f"+ {in_ns(time, 1)} {{vcm{sign * level / 2:+.7f}}}")
        previous = level
    lines.append("+ )")
    return lines


def edges(levels, warm=WARM, beyond=()):
    """CKO edges to read: the last level's flash digit arrives two edges after it is applied."""
    return warm + len(levels) + len(beyond) + 2


# The clock generator's first tick 0 falls 15 CLK periods after the start of a run; L1 rises
# on the CLK falling edge at tick 31.5 of each conversion (the first one 1.5 ticks after EN)
# and L2 on the one at tick 15.5 + D.
FRAME_START = 15 * TICK
LATCH_WINDOW = (0.1e-9, 3.0e-9)
LATCH_SPACING = 50e-12


def latch_points(stop, duty=0):
    """A source that only places time points every 50 ps while the comparators regenerate.

    A trapezoidal step near twice a regenerating latch's time constant (about 40 ps) makes
    the Newton matrix singular, and the next iterate leaves the range of the device models,
    so the steps must stay short from each latch clock edge until the decisions are made.
    """
    count = round((LATCH_WINDOW[1] - LATCH_WINDOW[0]) / LATCH_SPACING)
    times = []
    start = FRAME_START - PERIOD
    while start < stop:
        for tick in (15.5 + duty, 31.5):
            edge = start + tick * TICK
            times += [edge + LATCH_WINDOW[0] + index * LATCH_SPACING for index in range(count + 1)]
        start += PERIOD
    points = [f"{time * 1e9:.3f}n {index % 2}u" for index, time in enumerate(sorted(t for t in times if 0 < t < stop))]
    lines = ["* time points while the latches regenerate", "vlatchpoints latchpoints 0 pwl(0 0"]
    lines += ["+ " + " ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return lines + ["+ )", "rlatchpoints latchpoints 0 1meg"]


def transient(stop, duty=0):
    """Transient from zero to stop (seconds), with the converter decks' maximum step."""
    return latch_points(stop, duty) + [f".tran 1n {stop * 1e9:.1f}n 0 {MAX_STEP} uic"]


def capture(count, stop, decisions="decisions.txt"):
    """Analysis from zero, and the decisions of each of the first count conversions written to a file.

    T1 and T3 are read 0.3 ns after CKO rises (tick 8) and T2 0.3 ns after it falls (tick 24).
    """
    bits = convert_post.COLUMNS[4:]
    lines = [".save v(cko) v(srcp) v(srcn) v(pvdd) v(xdut.outp) v(xdut.outn)", ".save " + " ".join(f"v({name})" for name in bits),
             OPTIONS, *transient(stop), ".control", "run", "echo figures from the schematic of every block",
             "let half = v(pvdd)[0] / 2", f"let tick = {TICK * 1e9:g}n", f"echo \"{' '.join(convert_post.COLUMNS)}\" > {decisions}",
             "let k = 1", f"while k <= {count}", "  meas tran tcko when v(cko)=$&half rise=$&k",
             "  meas tran tfall when v(cko)=$&half fall=$&k", "  let tsample = tcko - 8.5 * tick",
             "  let tread = tcko + 0.3n", "  let tlate = tfall + 0.3n",
             "  meas tran vinp find v(srcp) at=$&tsample", "  meas tran vinn find v(srcn) at=$&tsample",
             "  let vin = vinp - vinn", "  meas tran vsup find v(pvdd) at=$&tread",
             "  set row = \"$&k $&tcko $&vin $&vsup\""]
    for name in bits:
        when = "tlate" if name.startswith("t2") else "tread"
        lines += [f"  meas tran b find v({name}) at=$&{when}", "  set row = \"$row $&b\""]
    lines += [f"  echo $row >> {decisions}", "  let k = k + 1", "end",
              "meas tran outp_avg avg v(xdut.outp)", "meas tran outn_avg avg v(xdut.outn)",
              "echo \"$&outp_avg $&outn_avg\" > analog.txt", ".endc"]
    return lines


def stop_time(count):
    """End of a run that reads count conversions, just after the last falling CKO edge."""
    return FIRST_TICK + (count - 1) * PERIOD + 24 * TICK + 5e-9


def body(levels, warm=WARM, beyond=(), warm_level=WARM_LEVEL):
    """Sources, analysis and capture of a converter run at DC levels (pins from benches/pins.inc)."""
    steps = schedule(levels, warm, beyond, warm_level)
    count = edges(levels, warm, beyond)
    lines = [f"* differential input, one level a conversion from conversion {warm} on"]
    lines += pwl("srcp", "srcp", steps, 1) + pwl("srcn", "srcn", steps, -1) + [""]
    return lines + capture(count, stop_time(count))


RESIDUE_LEVELS = [52, 76, 84, 108, 116, 140, 148, 172]
RESIDUE_WARM = 2
REFERENCE_DUTY = 7


def residue_reads(duty, count):
    """Control lines that append, for each level, the residue just before P1E falls and at P1's fall.

    P1E is found as its first fall in the three ticks before P1's, because counting its falls
    from the start read the previous conversion's residue with the version-3 clock generator.
    """
    lines = [f"let tick = {TICK * 1e9:g}n", "let half = v(pvdd)[0] / 2", "let k = 0",
             f"while k < {count}", f"  let fall = k + {RESIDUE_WARM + 2}",
             "  meas tran tlate when v(xdut.p1)=$&half fall=$&fall",
             "  let tstart = tlate - 3 * tick",
             "  meas tran tearly when v(xdut.p1e)=$&half fall=1 td=$&tstart",
             "  let tread = tearly - 0.1n", f"  let tsample = tlate - {16 + duty} * tick",
             "  meas tran earlyp find v(xdut.outp) at=$&tread", "  meas tran earlyn find v(xdut.outn) at=$&tread",
             "  meas tran latep find v(xdut.outp) at=$&tlate", "  meas tran laten find v(xdut.outn) at=$&tlate",
             "  let early = earlyp - earlyn", "  let late = latep - laten",
             "  meas tran vinp find v(srcp) at=$&tsample", "  meas tran vinn find v(srcn) at=$&tsample",
             "  let vin = vinp - vinn", f"  set row = \"{duty} $&vin\""]
    for index in range(1, 7):
        lines += [f"  meas tran b find v(t1_{index}) at=$&tread", "  set row = \"$row $&b\""]
    lines += ["  set row = \"$row $&early $&late\"", "  echo $row >> residue.txt", "  let k = k + 1", "end"]
    return lines


def residue_body(duty, levels=RESIDUE_LEVELS):
    """Sources, analysis and residue reads of one residue run at duty code duty (bias code 7).

    The input steps at tick 7 of each conversion, which lies in phi1 at every duty code.
    """
    steps = schedule(levels, warm=RESIDUE_WARM)
    falls = RESIDUE_WARM + len(levels) + 1
    stop = FIRST_TICK + falls * PERIOD + 5e-9
    lines = [f"v{name} {name} 0 {{vdd}}" for name, bit in (("d2", 4), ("d1", 2), ("d0", 1)) if duty & bit]
    lines += ["", "* input steps at tick 7 of each conversion"]
    lines += pwl("srcp", "srcp", steps, 1) + pwl("srcn", "srcn", steps, -1)
    bits = " ".join(f"v(t1_{index})" for index in range(1, 7))
    header = " ".join(["duty", "vin"] + [f"t1_{index}" for index in range(1, 7)] + ["early", "late"])
    lines += ["", f".save v(xdut.p1) v(xdut.p1e) v(xdut.outp) v(xdut.outn) v(srcp) v(srcn) v(pvdd) {bits}",
              OPTIONS, *transient(stop, duty), ".control", "run", "echo figures from the schematic of every block",
              f"echo \"{header}\" > residue.txt"]
    return lines + residue_reads(duty, len(levels)) + [".endc"]


HAND_DECK_STOP = 1e-6


def main():
    """Write the time points of the hand-written converter decks (duty code 0, one microsecond)."""
    target = Path(__file__).resolve().parent / "latch_points.inc"
    lines = ["* written by python3 -m benches.decks; edit the generator, not this file"]
    target.write_text("\n".join(lines + latch_points(HAND_DECK_STOP)) + "\n")
    print(f"decks: {target} written")


if __name__ == "__main__":
    main()
