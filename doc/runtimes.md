# Run times

Every ngspice run uses one thread. The machine has 8 cores, and runs made while other
simulations shared it are marked as loaded. All figures come from schematic simulations.

## Whole-converter cost

The cost of the whole converter is compared side by side, because absolute times here vary by
40 % between runs and with the load. `make cost` runs the first 300 ns of the short first look
(power-up, EN at 40 ns, levels 40 and 100 at tt) under `/usr/bin/time` and prints the CPU time
(user plus system), the Newton iterations per simulated ns and the accepted time points per
tick, with the MOS devices of each block of the top level. The three circuits below were run
with their own bench files at the same time, in one batch on a machine that also ran two other
converter runs: the cells of the previous release as landed, and the version-3 cells of this
release with and without the time points that the converter decks place while the latches
regenerate (`doc/failures.md`, converter).

| circuit | MOS | iterations / ns | points / tick | rejected / tick | CPU | against the landed circuit |
|---|---|---|---|---|---|---|
| previous release (set-reset comparators, dynamic counter, multiplexer decode) | 1,636 | 70.6 | 41.3 | 8.2 | 448.6 s | 1 |
| version-3 cells without the latch time points | 1,246 | 63.9 | 44.2 | 7.4 | 315.0 s | 0.70 |
| version-3 cells as in sign-off, with the latch time points | 1,246 | 73.9 | 58.5 | 6.4 | 365.8 s | 0.82 |

The ratio is the figure. The target is 0.5 (stretch 0.35), and it is missed: the device count
fell by 24 % and the iterations by 10 %, but the time points did not move, because they are set
by the pulse clock's breakpoints and the switching that follows each CLK edge, not by how many
devices switch. The latch time points add 14 points a tick and 16 % of CPU time; without them
the version-3 converter stops at an L1 rise. An earlier batch on a more loaded machine gave
0.71 for the version-3 cells without them (299.8 s against 420.1 s).

Devices by block of the version-3 cells (`make cost`):

| block | MOS |
|---|---|
| comparators, 27 x 16 (`subadc` x 2, `flash`) | 432 |
| MDACs, 2 x 208 | 416 |
| clock generator | 249 |
| OTA core (`ota`, `cmfb`, `biasdac`, VCMI switch) | 90 |
| sampling switches, 4 x 10 | 40 |
| steering (`share`) | 15 |
| ladder | 4 |
| total | 1,246 |

The clock generator alone (a cost bench of the version-3 generator against the earlier one,
tt, 300 ns, one batch on a loaded machine, not kept in this release) took 108.8 s of CPU in its earlier form (372 MOS, 40.6 points a tick,
68.4 iterations a ns) and 50.6 s in this one (249 MOS, 43.6 points a tick, 61.9 iterations a
ns; measured on a cut whose P1E and P2EB drivers were up to twice as wide). With a sine bench clock through 50 ohm and the converter's 1 ns maximum step the new
generator stops at 138.6 ns with 'timestep too small' (the earlier one at 44.5 ns); with a
0.1 ns maximum step it runs through at 36.0 points a tick and 55.1 iterations a ns (46.7 s).
The squaring buffer has no breakpoint to place its edges, so a step of about 0.3 ns crosses it
and the latches behind it at once. A whole converter with the earlier generator and the other
version-3 cells stopped at 9.7 ns with a sine clock, during the supply ramp (cost bench, tt). The converter benches therefore
keep the 100 ps pulse clock.

### Out of reach without a change of plan

The cost is the product of the device count, the Newton iterations per simulated ns and about
10 us of CPU per device and iteration. The version-3 cells reach 0.70 of the previous release
with 1,246 devices (the budget is 1,250) and 63.9 iterations a ns (budget 46), and 0.82 with
the latch time points that keep them from stopping. The three recorded
attempts at the iterations are: the sine bench clock, which stops at a 1 ns maximum step with
both clock generators and needs a 0.1 ns step, which costs more points than it saves; looser
truncation control (trtol, xmu, gear; table below), which stopped five of six runs within
300 ns; and the synchronous, then static, clock generator, whose carry chain adds about 3
points a tick. The figure of the circuit in sign-off, 0.82, is printed as unmet on the pending
list (convert_runtime).

The figures that `rusage all` prints as analysis time are elapsed time, not CPU time: on a
loaded machine they include the wait for a core. The tables below were made with it before
this was known, so their s/ns columns are elapsed seconds per simulated ns, and they compare
only with runs made at the same load.

### Earlier settings (elapsed time)

Each figure below is ngspice's analysis time (`rusage all`, elapsed) divided by the simulated
time, on a development deck of the earlier converter that runs 300 ns from power-up (EN rises at
40 ns) and converts a DC level at code 100.5, unless the row says otherwise.

| circuit, clock and options | result | accepted / rejected points | iterations | load time | s/ns |
|---|---|---|---|---|---|
| first clock generator, 100 ps pulse, gear, reltol 1e-4 (150 ns) | runs | 30 / ns | 148 / ns | | 2.4 |
| first clock generator, pulse, gear, reltol 1e-3 (150 ns) | runs | 14 / ns | 69 / ns | | 1.0 |
| first clock generator, pulse, trap, reltol 1e-3, max step 0.2 ns | stopped at 146.6 ns | 1843 / 208 | 10135 | 175 s | 1.30 |
| first clock generator, sine clock, same options | stopped at 201.5 ns | 1176 / 208 | 11266 | 180 s | 0.96 |
| synchronous clock generator, sine clock, same options | runs, code 101 | 1996 / 496 | 17317 | 269 s | 0.97 |
| the same at slow | runs, code 104 | 2021 / 562 | 17259 | 278 s | 1.00 |
| the same at fast | stopped at 82.4 ns | 537 / 124 | 5133 | | |
| synchronous clock generator, pulse, trap, reltol 1e-3, abstol 1e-9, vntol 1e-5, klu | runs, code 101 | 3940 / 777 | 20939 | 315 s | 1.15 |
| the same at slow | runs, code 104 | 3773 / 754 | 21214 | 376 s | 1.37 |
| the same at fast | runs, code 102 | 3859 / 730 | 19939 | 357 s | 1.30 |
| the same, one run of the convert bench at tt, 650 ns (loaded) | stopped at 593.6 ns | | | | |
| the same with itl4 = 100 (loaded) | stopped at 593.6 ns | 7932 / 1594 | 87736 | 1545 s | 1.43 |
| the same with cshunt = 1e-17 (loaded) | runs 650 ns | 8707 / 1793 | 47216 | 825 s | 1.40 |

The converter benches use the last setting: `.options method=trap reltol=1e-3 abstol=1e-9
vntol=1e-5 klu cshunt=1e-17` with a 1 ns maximum step and the 100 ps pulse clock. The 0.01 fF
that cshunt adds to every node is far below the estimated wire loads. The power-down and AC
benches keep gear with reltol 1e-4, and klu stays out of them because it breaks `.noise`.

## Options that loosen the step control

Each row below ran the quick deck's first 300 ns at tt (power-up, EN at 40 ns, two
conversions) with the converter options plus the ones named, on a loaded machine, so compare
the iterations rather than the seconds. The deck was the earlier circuit's plain deck of the
short first look with its `.tran` cut to 300 ns and `rusage all` added.

| added to the converter options | result | iterations | accepted / rejected points |
|---|---|---|---|
| none | runs | 21,179 | 3,960 / 787 |
| xmu = 0.3 | runs | 19,165 | 3,793 / 562 |
| trtol = 12 | stopped at 266 ns | 18,905 | 3,118 / 487 |
| trtol = 20 | runs | 15,585 | 3,038 / 109 |
| trtol = 20, xmu = 0.3 | stopped at 197 ns | 13,635 | 1,991 / 147 |
| trtol = 20, xmu = 0.2 | stopped at 95 ns | 6,754 | 916 / 111 |
| trtol = 40 | stopped at 88 ns | 5,132 | 752 / 21 |
| method = gear | runs | 23,735 | 4,949 / 1,121 |
| method = gear, trtol = 20 | stopped at 94 ns | 6,599 | 1,049 / 182 |
| bench clock as a tanh of a sine (100 ps edges, no corners) | stopped at 46 ns | | |

A looser truncation-error test cuts the rejected points and up to a quarter of the
iterations, but five of the six loosened runs stopped within 300 ns, against about one stop in
8 us of simulated time with the converter options in CI. The stops that were examined (two
with `set ngdebug`, one saved up to its stop) were NaN Newton iterates, and the saved one
failed in a clock-generator edge taken in steps of 64 to 103 ps (`doc/failures.md`,
converter). The converter options therefore stay as they are. With them a tick takes about 41
accepted time points and 220 iterations (first row). In the saved run about two thirds of the
points fell in the eighth of a tick after each CLK edge, where the pulse's breakpoints restart
the step and the clock tree, counter and decode switch.

## Bench run times

| bench | where it runs | simulated | CPU time | note |
|---|---|---|---|---|
| loop (AC, eight runs, DC sweeps) | CI, 3 corners | | about 30 s a corner | |
| startup | CI, 3 corners | 2 transients | about 2 min a corner | |
| pd | CI, fast | 2 x 250 ns, gear 1e-4 | 8 min in CI (loaded) | 2.27 uA |
| subadc, 12 bisection passes of six thresholds | CI, 3 corners, and again under the planted fault | 12 x 56 ns | about 4 min a corner | 17.9 / 16.3 / 20.2 mV at tt / slow / fast |
| convert, two runs of 8 levels side by side | CI, tt and 5 mismatch samples | 2 x 1.13 us | 43 min a set in CI with 15 runs sharing 8 cores | T2 read at tick 24 adds 50 ns |
| power | CI, tt | 0.75 us | 29 min in CI (loaded) | 0.552 mW |
| residue, 8 levels at duty code 0 and at duty code 7 side by side | CI, slow | 2 x 1.15 us | 44 min in CI (loaded) | replaces the slower-clock runs, which stopped in every attempt |
| alternate, the alternating run and a run beyond both ends side by side | CI, tt | 1.28 us and 0.48 us | 28 min in CI, with 5 other runs on the machine | |
| static, a wake run and three runs of 16 levels side by side | `make static` | 3.7 us and 3 x 2.2 us a corner | about 180 core-minutes a corner, estimated | too long for CI |
| comparator_cm, 12 bisection passes | `make comparator_cm` | 12 x 115 ns | 150 to 230 s a corner | |
| loop_loads, AC part | `make loop_loads`, tt | | about 5 min | |
| quick, 4 levels, the convert bench's command | `make quick` | 0.73 us | about 13 min | |
| cost, 300 ns of the quick levels | `make cost` | 0.3 us | about 5 min | |
| flash, 16 levels near flash thresholds | `make flash`, 3 corners | 1.9 us | about 35 min a corner | stopped at 1.294 us at tt |
| bootsw | `make bootsw` | 256 samples | 7 min | bootsw and mdac only |

## The CI total

The whole of `.ci/run` on a clean clone of this release, with an empty HOME and 8 cores, took
75 minutes (19:54 to 21:09): 407 core-minutes of CPU (user and system time of the whole run
from `/usr/bin/time`), 5.4 cores on average. The spec check took 4,293 s and the planted
fault 139 s after it. signoff first ran the residue runs, the six convert sets (tt and five
mismatch samples), power and pd, with up to 15 ngspice runs sharing the cores, so each 1.13 us
convert run took 43 minutes; the alternating run started only when the convert sets had ended
(38 minutes later than its first possible start) and ended the spec check. The planted fault
now reruns the sub-ADC threshold bench at its three corners (about 4 minutes each) in place of
the convert bench at tt (28 minutes in an earlier CI run). The configuration before this one,
estimated at 90 to 100 minutes, did not finish its CI run within the 120-minute limit.

The static bench would add about 600 core-minutes at the present cost (about 30 us of
simulated time at 1.2 s of CPU a ns on a loaded machine), which takes CI past its 120-minute
limit, so it runs as `make static` and its rows stay on the pending list.

### Earlier CI runs

The plan budgets 180 core-minutes. At the cost above, the whole-converter benches in CI take
about 500 core-minutes: 8 convert sets of about 45 core-minutes, the residue bench's three
runs (the slower-clock ones stop at 621.5 ns), and the alternating and power runs. A run that
stops is no longer run again, which took up to three runs' time in the CI run below. The
static bench would add 600 to 650 core-minutes at its three corners and take CI well past 100
minutes, so it runs as `make static` and its rows stay on the pending list. The planted fault
of function_tt (a sub-ADC comparator with its taps swapped) reruns the convert bench at tt
after every other check: 24 minutes on an otherwise idle machine, where it read 11 LSB
(`signoff sim` on a patched copy, schematic).

The whole of `.ci/run` on a clean clone with an empty HOME took 115 minutes on 8 cores (05:14
to 07:08), against the 60-minute limit and the 30-minute aim: the spec check 86 minutes and
the planted fault 28 minutes after it. signoff ran eight bench jobs at once, each of two or
three ngspice runs, and took the convert sets (three corners, then the five samples) before
the alternating run, which started 56 minutes in and ended the spec check. The slower-clock
residue runs and the fifth mismatch sample stopped once each and were not run again.

The CI run before it took 92 minutes (00:26 to 01:58), without the planted fault and with
stopped runs run again. The convert sets ran with up to 19 ngspice runs sharing the cores.
The residue bench's slower-clock runs stopped in all three attempts each, and the fifth
mismatch sample's second run, queued behind the convert sets and run again after
its stop at 398 ns, ended last. The run before that, with the alternating run in one piece and
the slower-clock residue run stopping at 14 ns, took 80 minutes.
