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
gain-boosted, which keeps its gain near 60 dB over the output swing. At the typical corner
the whole converter reads each of the convert bench's 16 levels (codes 8 to 248 in steps of
16) at its own code, with the bias and duty codes applied as pins (see Results). The
comparators hold their decisions in their own latches, and the clock generator is static. The
start-up search, its logic and the layout of the OTA core are not built yet (see Status).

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
| planted fault, applied by signoff to a copy | `tests/faults/subadc_swapped_taps.patch` (a sub-ADC comparator with its taps swapped; it must fail subadc_thresholds) |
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
| CKO | out | 10 MHz conversion clock, rising at tick 8 and falling at tick 24 |

T1 and T3 are captured on the rising edge of CKO and T2 on its falling edge. At rising edge
k, T1 holds the stage-1 digit of sample k and T3 the flash digit of sample k - 1; at the falling
edge that follows, T2 holds the stage-2 digit of sample k. The output word is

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

Top plates open half a tick (one CLK falling edge) before bottom plates. Each comparator
precharges while its latch clock is low and holds its decision in its own latch while the clock
is high. L1 (stage-1 sub-ADC and flash) rises half a tick before the end of phi2, while the OTA
still drives the flash, and falls in the gap after phi1, so d1 holds through stage 1's amplify
phase and the flash decision through CKO's rise. L2 (stage-2 sub-ADC) rises half a tick before
the end of phi1, after stage 2's top plates have opened (PT2), and falls in the gap at tick 0.
Every edge follows a CLK edge through the clock generator's static counter and phase latches.
The duty code must change only on the rising CKO edge.

After EN rises the clock generator starts on the next falling CLK edge. The sample taken at
the end of the first conversion is not valid (a code read 4 LSB high at tt, while the common-mode
feedback is still refreshed on every tick), so the first valid code is the one completed at
the fourth rising CKO edge after EN rises, about 0.33 us later. The level benches convert one
mid-scale warm-up conversion before their levels.

## Results

Figures come from the schematic (no block is drawn yet) of the cells in `cells/`. Unless a row
says otherwise they are those of the CI run of this release (`signoff run
signoff/blapipe.toml` on a clean clone, 75 minutes on 8 cores with the planted fault). Tables
per corner are written to `build/signoff/blapipe/spec/table.md` by each run, and
`signoff/pending` lists every open row with its figure and reason.

| row | limit | result | corner | run | status |
|---|---|---|---|---|---|
| function_tt, code error over 16 levels | <= 1 LSB | 0 LSB on codes 8 to 248 in steps of 16 | tt | convert bench | met (schematic) |
| function, 64 levels at every corner | <= 1 LSB | not in CI for its run time; the four-level run reads every code at slow and fast | slow / fast | `make quick`, `signoff sim` | open |
| function_mismatch, 5 samples, offset removed | <= 1 LSB | 0.88, 0.81, 9.81, 2.25, 0.69 LSB | tt | convert bench | missed (samples 3 and 4) |
| subadc_thresholds, stage sub-ADC threshold error at VCM | <= 62 mV (VR/8) | 2.0 / 1.8 / 3.8 mV without mismatch | tt / slow / fast | subadc bench | met (schematic) |
| memory, input alternating +-0.6 FS (DR-1) | <= 1 LSB | 0 LSB | tt | alternate bench | met (schematic) |
| residue, duty code 0 against duty code 7 | <= 0.25 % | 0.37 % of 1 V; stage-1 gain fitted at 4.10 (residue bench after its read was mended) | slow | residue bench | missed |
| stability_dm | >= 60 deg | 68.4 / 69.0 / 67.4 deg | tt / slow / fast | loop bench | met (schematic) |
| stability_cm | >= 45 deg | 51.1 / 50.2 / 52.3 deg | tt / slow / fast | loop bench | met (schematic) |
| OTA gain at rest (target) | >= 50 dB slow, >= 46 dB fast | 60.9 / 61.6 / 58.3 dB | tt / slow / fast | loop bench | met (schematic) |
| startup | <= 0.5 us | 0.028 / 0.091 / 0.015 us | tt / slow / fast | startup bench | met (schematic) |
| pd_current, EN low, CLK running | <= 10 uA | 2.27 uA | fast | pd bench | met on the schematic without the retained logic, which is not built |
| power, b = 7, near-Nyquist sine | <= 3.2 mW | 0.552 mW (0.520 supply, 0.032 references) | tt | power bench | met (schematic) |
| static, wake, agreement | | not in CI for its run time (`make static`) | | | open |
| sndr, logic and flow rows | | not built | | | open |

Inputs 0.55 V beyond either end of the range read codes 2 and 253 (alternate bench at tt), and
at the design gains codes 0, 1, 254 and 255 are never produced (see Status). The whole
converter has 1,246 MOS devices and costs 0.82 of the previous release's CPU time on the same
deck (`make cost`, one batch, `doc/runtimes.md`). With the converter's own loads in place of
lumped ones, the previous release's loop gain had worst margins of 76.1 deg differential and
60.5 deg common mode at tt (`make loop_loads`, AC part only, not rerun on this release).

## Status

The converter meets function_tt in CI: every one of the 16 levels reads its own code at the
typical corner. It does not yet meet the specification, and `signoff run` ends in SIGNOFF
OPEN, with every failing row listed in `signoff/pending` with its figure and reason.

- **Mismatch.** Two of the five mismatch samples miss function_mismatch. In sample 3 the
  stage-1 comparator of the outer threshold at -5/8 VR sits 92 to 155 mV below its design,
  beyond the stage redundancy, so one level reads 10 codes high (`doc/failures.md`,
  converter). Its threshold-pair device sits at the 0.39 V tap, near its threshold voltage.
- **Residue settling at slow.** The stage-1 residue at the end of phi1 at duty code 0 differs
  from the one at duty code 7 by up to 3.7 mV (0.37 % of 1 V against 0.25 %), and the stage-1
  gain fits at 4.10 against 4.2.
- **Run time.** The converter costs 0.82 of the previous release against a target of 0.5. The
  device count fell by 24 %, but the time points, which follow the pulse clock's edges, did
  not, and the time points that the converter decks place while the latches regenerate add
  16 % (`doc/runtimes.md`). The static bench therefore stays outside CI.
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
codes, in about 13 minutes on an idle machine. It is the convert bench's own command with four
levels in one run, so it has the same circuit, options and capture:

    make quick

The 16-level convert bench of function_tt runs at tt with `make convert` (two runs side by
side, about 20 minutes), and the static bench with its 64 levels and wake hold at every corner
with `make static` (four runs a corner, the longest 3.7 us of simulated time). `make cost`
times the first 300 ns of the short run and prints the devices of each block, `make flash`
checks the flash decisions of levels placed 10 to 40 mV from their thresholds at every corner,
`make subadc` bisects the six stage sub-ADC thresholds on the ladder at every corner (about
4 minutes a corner), `make comparator_cm` prints the comparator thresholds against input
common mode at every corner, `make loop_loads` the loop gain with the converter's own loads at tt, and
`make clkgen` the clock generator's edge times and margins at every corner.

Run the tests and the whole sign-off (the command CI runs):

    make test

`make tables` sweeps the device tables again.
