# blapipe

blapipe is an 8-bit, 10 MS/s pipelined ADC macro for the fast analog input of a microcontroller
on IHP SG13G2. Two 2.5-bit MDACs share one PMOS-input folded-cascode OTA, and a 4-bit flash
resolves the last residue (2 + 2 + 4 bits). The shared OTA runs from a 3-bit bias code and the
split of each conversion between the two stages from a 3-bit duty code. At a full start-up a
search lowers the bias code and moves the duty code toward stage 1 until a measured stage gain
falls 5 % below its value at full bias and 50 % duty, then keeps both codes and both gains
through power-down. The macro wakes from power-down and converts within 1.5 us.

Every analog block is a hand-written SPICE subcircuit on sg13_lv devices, cap_cmim and rppd,
sized from gm/ID tables swept at three corners (`make tables`). This release is the first
complete circuit: every block is a first cut, and the whole converter converts at the typical
corner with the bias and duty codes applied as pins, but it does not yet hold 1 LSB (see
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
   CLK, EN, D2..D0 --> clkgen --> phases P1 P1E P2 P2E G0 GR, latch clocks L1 L2, CR, CKO
```

## Views

| view | file |
|---|---|
| cells, one subcircuit each | `cells/*.spice` (`blapipe.spice` is the top level) |
| benches, plain ngspice decks | `benches/*.sp`, pin drive in `benches/pins.inc` |
| device tables | `tables/sweep.py` writes `tables/out/*.csv`; `tables/plot.py` draws `doc/gmid.png` |
| model and bench measurements | `model/` (Python, numpy) |
| tests of the model and measurements | `tests/` |
| sign-off configuration | `signoff/blapipe.toml`, the locked limits `signoff/blapipe.limits.toml`, open items `signoff/pending` |
| design review and failures | `doc/design_review.rst`, `doc/failures.md` |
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
latches half a tick before the end of phi1 and the flash half a tick before the end of phi2,
while the OTA still drives their inputs.

## Results

Figures come from the schematic (no block is drawn yet) and name the run that made them:
`signoff run signoff/blapipe.toml` is the CI run, `make NAME` runs the bench NAME of
`long/longruns.toml` outside CI. Tables per corner are written to
`build/signoff/blapipe/spec/table.md` by each run.

| row | limit | result | corner | run | status |
|---|---|---|---|---|---|
| function_tt, code error over 16 levels | <= 1 LSB | 2 LSB at 4 levels (codes 40, 100, 160, 220 read 40, 98, 160, 222) | tt | 4-level run of the convert deck (levels from conversion 0, reltol = 1e-4), 33 min | not met |
| stability_dm, phase margin, both stage configurations, b = 7 and 0 | >= 60 deg | 86.4 deg (worst) | slow | `signoff run` | met (schematic) |
| stability_cm | >= 45 deg | 78.2 deg (worst) | slow | `signoff run` | met (schematic) |
| OTA DC gain (loop bench a0_db, target) | >= 50 dB slow, >= 46 dB fast | 52.4 / 50.6 / 48.2 dB | slow / tt / fast | `signoff run` | met (schematic) |
| startup, bias to 95 % from EN step and supply ramp | <= 0.5 us | 0.034 us (worst) | slow | `signoff run` | met (schematic) |
| pd_current, EN low, CLK running | <= 10 uA | 2.32 uA, of which about 0.005 uA for the clock | fast | `signoff run` | met on the schematic without the retained logic, which is not built |
| power, b = 7, near-Nyquist sine, conversions 3 to 6 | <= 3.2 mW | 0.52 mW (0.49 supply, 0.03 references) | tt | `make power`, with the clock generator before its redraw | met on the schematic outside CI |
| residue, static, wake, agreement, sndr, logic and flow rows | | not measured | | | open (see Status) |

Block figures from the block benches, schematic, at tt unless stated: OTA unity-gain frequency
with the stage-1 load at b = 7 is 277 MHz (236 MHz at slow); comparator decision at 1 mV
overdrive 0.50 ns (0.97 ns at slow, `benches/comparator.sp`); sampling-switch distortion
at 4.88 MHz, -1 dBFS, -105 dB THD at tt and fast (`make bootsw`; a run at reltol = 1e-4 gave
-95 dB, so the bench's tolerance limits it, and the slow corner stops with a simulator
error).

## Status

The converter works on transistors at typical, but it does not yet meet the specification,
and `signoff run` ends in SIGNOFF OPEN: every failing row is listed in `signoff/pending` with
its figure and reason.

- **Whole-converter run time.** A transient of the whole converter (about 2,000 PSP devices
  at a 320 MHz clock) costs several minutes of CPU a conversion, so the convert and power
  benches take about an hour a run and the eight convert runs of the function rows (three
  corners and five mismatch samples) do not fit the CI time. They run as make targets
  (`make convert`, `make power`, `make residue`, `make static`, `make alternate`) and their
  rows stay open. `doc/runtimes.md` records the run times.
- **Code error.** See the function_tt row above and `doc/failures.md`: both stage gains read
  about 9 % low in the converter, and the flash's kickback compresses large stage-2 residues.
- **Not built yet.** The model's search, SNDR and agreement; the start-up logic with its bench
  and flow; the layout of `otacore`; the datasheet. The start-up calibration they implement is
  described in `doc/calibration.md`.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT` (ngspice models compiled), ngspice 45, Python 3
with venv, make, and `signoff`, the sign-off command installed on these machines. `signoff`
judges every bench against the locked limits of the specification; only a run whose last line
is `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means every failure is on the pending list).

Run the converter at the typical corner on its default input (16 DC levels) and print its
codes (well over an hour):

    make convert

Run the tests and the whole sign-off (the command CI runs):

    make test

`make tables` sweeps the device tables again.
