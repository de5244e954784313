# blapipe

blapipe is an 8-bit, 10 MS/s pipelined ADC macro for the fast analog input of a microcontroller
on IHP SG13G2. Two 2.5-bit MDACs share one PMOS-input folded-cascode OTA, and a 4-bit flash
resolves the last residue (2 + 2 + 4 bits). The shared OTA runs from a 3-bit bias code and the
split of each conversion between the two stages from a 3-bit duty code. At a full start-up a
search lowers the bias code and moves the duty code toward stage 1 until a measured stage gain
falls 5 % below its value at full bias and 50 % duty, then keeps both codes and both gains
through power-down. The macro wakes from power-down and converts within 1.5 us.

Every analog block is a hand-written SPICE subcircuit on sg13_lv devices, cap_cmim and rppd,
sized from gm/ID tables swept at three corners (`make tables`). The OTA's NMOS cascodes are
gain-boosted, which keeps its gain near 60 dB over the output swing. The whole converter
holds every code at the typical corner with the bias and duty codes applied as pins (see
Results). The start-up search, its logic and the layout of the OTA core are not built yet
(see Status).

## Block diagram

```
            VINP/VINN                                           VREFP VREFN VCM
               |                                                      |
     +---------+----------+                                    +------+------+
     |                    |                                    |   ladder    |  16 x rppd,
  bootsw x2          subadc (stage 1)  <----- taps ----------- |   R1..R15   |  EN switch
     |                    | T1_1..6                            +------+------+
  mdac stage 1  <---------+  (DAC code, force F1)                     | taps
  8 x 40 fF a side, Cf 76 fF                                          |
     |  S1, F1                                                        |
   share  <----->  otacore (ota + cmfb + biasdac, VCMI)  <- B2..B0    |
     |  S2, F2          | OUTP/OUTN                                   |
  mdac stage 2  <- bootsw x2 <-+------> subadc (stage 2) T2_1..6 <----+
  8 x 20 fF a side, Cf 38 fF   +------> flash (15 comparators) T3_1..15
                                                    ^
   CLK, EN, D2..D0 --> clkgen --> phases P1 P1E P2 P2E PT2 G0 GR, latch clocks L1 L2, CR, CKO
```

## Views

| view | file |
|---|---|
| cells, one subcircuit each | `cells/*.spice` (`blapipe.spice` is the top level) |
| benches, plain ngspice decks | `benches/*.sp`, pin drive in `benches/pins.inc` |
| deck writers, parallel converter runs and bench measurements | `benches/*.py` (Python, numpy) |
| device tables | `tables/sweep.py` writes `tables/out/*.csv`; `tables/plot.py` draws `doc/gmid.png` |
| model: recombination and ideal pipeline | `model/` (Python, numpy) |
| tests of the model and measurements | `tests/` |
| planted fault, applied by signoff to a copy | `tests/faults/subadc_swapped_taps.patch` (a sub-ADC comparator with its taps swapped; it must fail function_tt) |
| sign-off configuration | `signoff/blapipe.toml`, the locked limits `signoff/blapipe.limits.toml`, open items `signoff/pending`; runs outside CI in `long/longruns.toml` |
| design review, failures and run times | `doc/design_review.rst`, `doc/failures.md`, `doc/runtimes.md` |
| start-up calibration (to be built) | `doc/calibration.md` |

The device tables drive every size in `cells/`; each sized device cites its table point in
a comment. The gm/ID curves at the three corners (`tables/plot.py`):

![gm/ID against current density](doc/gmid.png)

## Signals

| signal | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VINP, VINN | in | differential input around VCM, 1 Vpp full scale |
| VREFP, VREFN, VCM | in | references 0.80, 0.30 and 0.55 V |
| CLK | in | 320 MHz clock, 32 ticks a conversion |
| EN | in | 1 = run, 0 = power-down (analog off, CLK gated at the pin) |
| B2 B1 B0 | in | OTA bias code b, I = I_full (1 + b) / 8 |
| D2 D1 D0 | in | duty code D, phi1 = 15 + D ticks |
| F1, F1T1..F1T6, F2, F2T1..F2T6 | in | force the stage 1 or stage 2 DAC to a thermometer code |
| T1_1..T1_6, T2_1..T2_6, T3_1..T3_15 | out | latched decisions of stage 1, stage 2 and the flash |
| CKO | out | 10 MHz conversion clock, rising at tick 8 |

The decisions are captured on the rising edge of CKO. At edge k, T1 holds the stage-1 digit of
sample k, and T2 and T3 hold the stage-2 and flash digits of sample k - 1. The output word is

    word = floor(4 (128 + 32 d1 + (32/G1) d2 + (16/(G1 G2)) (d3 - 7.5)))

with d1 and d2 the thermometer counts less 3, d3 the flash count and G1, G2 the stage gains
(4.2 by design), clipped to 0..1023. The 8-bit code is word >> 2.

## Timing

| ticks | phase | stage 1 | stage 2 |
|---|---|---|---|
| 0 | gap | hold; sub-ADC latched at the end of tick 31 | bottom plates shorted, top plates held; OTA reset |
| 1 .. 15+D | phi1 | amplify with the OTA | sample the OTA output |
| 16+D | gap | | hold; OTA reset |
| 17+D .. 31 | phi2 | sample the input | amplify with the OTA |

Top plates open half a tick (one CLK falling edge) before bottom plates. The stage-2 sub-ADC
latches half a tick before the end of phi1, once stage 2's top plates have opened, and the
stage-1 sub-ADC and the flash half a tick before the end of phi2, while the OTA still drives
their inputs. Every edge follows a CLK edge through a synchronous tick counter. The duty code
must change only on the rising CKO edge.

After EN rises the clock generator starts on the next falling CLK edge. The sample taken at
the end of the first conversion is not valid (a code read 4 LSB high at tt, while the common-mode
feedback is still refreshed on every tick), so the first valid code is the one completed at
the fourth rising CKO edge after EN rises, about 0.33 us later. The level benches convert one
mid-scale warm-up conversion before their levels.

## Results

Figures come from the schematic (no block is drawn yet). The table gives the figures of the
CI run of this release (`signoff run signoff/blapipe.toml` on a clean clone, 115 minutes on
8 cores, the planted fault included); `signoff sim` runs one bench at one corner, as the make targets do. Tables per corner are written to
`build/signoff/blapipe/spec/table.md` by each run.

| row | limit | result | corner | run | status |
|---|---|---|---|---|---|
| function_tt, code error over 16 levels | <= 1 LSB | 0 LSB | tt | convert bench | met (schematic) |
| function, every corner | <= 1 LSB | 0 / 8 / 1 LSB | tt / slow / fast | convert bench | missed at slow |
| function_mismatch, 5 samples, offset removed | <= 1 LSB | 0.69, 0.94, 0, 0 LSB; sample 5 stops with a simulator error at 398.3 ns | tt | convert bench | open |
| memory, input alternating +-0.6 FS (DR-1) | <= 1 LSB | 0 LSB | tt | alternate bench | met (schematic) |
| stability_dm | >= 60 deg | 67.9 / 68.4 / 66.7 deg | tt / slow / fast | loop bench | met (schematic) |
| stability_cm | >= 45 deg | 53.9 / 52.6 / 56.2 deg | tt / slow / fast | loop bench | met (schematic) |
| OTA gain at rest and at +-0.25 V a side (target) | >= 50 dB slow, >= 46 dB fast | 61.8, 59.4 / 61.2, 59.5 / 58.7, 50.4 dB | slow / tt / fast | loop bench | met (schematic) |
| startup | <= 0.5 us | 0.036 / 0.014 / 0.012 us | slow / tt / fast | startup bench | met (schematic) |
| pd_current, EN low, CLK running | <= 10 uA | 2.32 uA | fast | pd bench | met on the schematic without the retained logic, which is not built |
| power, b = 7, near-Nyquist sine | <= 3.2 mW | 0.516 mW (0.484 supply, 0.032 references) | tt | power bench | met (schematic) |
| residue | <= 0.25 % | not measured: both slower-clock runs stop with a simulator error at 621.5 ns | slow | residue bench | open |
| static, wake, agreement | | not in CI for its run time (`make static`) | | | open |
| sndr, logic and flow rows | | not built | | | open |

Inputs 0.55 V beyond either end of the range read codes 2 and 253 (alternate bench at tt), and
at the design gains codes 0, 1, 254 and 255 are never produced (see Status). The stage-1 gain
fitted to the residue before P1E falls reads 4.00 at slow (residue bench, bench-clock run)
against Cs/Cf = 4.2, and read 4.08 at tt on the previous OTA. With the converter's own loads
in place of lumped ones, the loop gain's worst margins at tt rise to 76.1 deg differential and
60.5 deg common mode (`make loop_loads`, AC part only). The comparator thresholds move about
2 mV per mV of input common mode at the outer taps (`make comparator_cm`).

## Status

The converter meets function_tt in CI: every one of the 16 levels reads its own code at the
typical corner. It does not yet meet the specification, and `signoff run` ends in SIGNOFF
OPEN, with every failing row listed in `signoff/pending` with its figure and reason.

- **Slow corner.** At slow the flash saturates with the sign of the stage-2 digit in most
  conversions (8 LSB), as if stage 2 sampled about zero in place of the stage-1 residue.
  The cause is open.
- **Run time and simulator stops.** The whole converter costs about 1.15 s of CPU per
  simulated ns at tt against a target of 0.5 (`doc/runtimes.md`). The convert, power, residue
  and alternating benches run in CI; the static bench does not fit and runs as `make static`.
  Some converter runs stop with "timestep too small" when a Newton iterate turns NaN
  (`doc/failures.md`). Such a run fails its bench at once, because signoff takes no figure
  from a command that printed a stop: the fifth mismatch sample and both slower-clock residue
  runs at slow stop this way. The cost target is out of reach without a change of plan
  (`doc/runtimes.md`).
- **Latch clocks.** L1 and L2 are driven by the gates that time them, so L1 rises in about
  3 ns at tt into its 21 comparators. Buffered latch clocks were tried and taken out: with
  their sharp edges the alternating run read 3 LSB, most likely from a harder kick on the
  OTA output, which was not measured (`doc/failures.md`). The comparators' kickback is the
  part to measure and mend first.
- **End codes.** With stage gains above 4 the flash runs out before full scale, and with
  G1 G2 below 16 mid-range codes are skipped, so not every code is produced over the
  search's landings (`doc/design_review.rst`, R-6).
- **Not built yet.** The model's search, SNDR and agreement; the start-up logic with its bench
  and flow; the layout of `otacore`; the datasheet. The start-up calibration they implement is
  described in `doc/calibration.md`.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT` (ngspice models compiled), ngspice 45, Python 3
with venv, make, and `signoff`, the sign-off command installed on these machines. `signoff`
judges every bench against the locked limits of the specification; only a run whose last line
is `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means every failure is on the pending list).

Convert four DC levels (codes 40, 100, 160 and 220) at the typical corner and print their
codes, in about a quarter of an hour:

    make quick

The 16-level convert bench of the function rows runs at tt with `make convert` (two runs
side by side, about half an hour), and the static bench with its 64 levels and wake run at
every corner with `make static` (about 200 core-minutes a corner). `make comparator_cm`
prints the comparator thresholds against input common mode at every corner,
`make loop_loads` the loop gain with the converter's own loads at tt, and `make clkgen` the
clock generator's edge times and margins at every corner.

Run the tests and the whole sign-off (the command CI runs):

    make test

`make tables` sweeps the device tables again.
