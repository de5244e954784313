# Run times

Bench run times at the typical corner, on an 8-core machine of this project, each ngspice run
on one thread. Runs made while other simulations shared the machine are marked as loaded.
The simulator options are those of `signoff/blapipe.toml` (method = gear, reltol = 1e-4)
where the note says reltol = 1e-4; the other runs used reltol = 2e-3, trtol = 20 and
chgtol = 1e-16, which proved less robust (`doc/failures.md`).

| bench | where it runs | simulated | run time | note |
|---|---|---|---|---|
| loop (AC, four cases) | CI | | 15 s | |
| startup | CI | 2 transients | 144 s | |
| pd (fast) | CI | 2 x 250 ns | within the CI run | |
| whole CI sign-off run (loop and startup at 3 corners, pd at fast) | CI | | 6 min | loaded; the whole of .ci/run took about 7 min |
| convert, 4 levels (development deck) | outside CI | 0.86 us, 8 conversions | 57 min | loaded; clock generator before its redraw |
| convert, 4 levels, reltol = 1e-4 | outside CI | 0.58 us, 6 conversions | 33 min | loaded; 91,000 iterations, 18,000 time points |
| convert, 16 levels | `make convert` | 1.78 us, 17 conversions | over 80 min, stopped unfinished | loaded; clock generator before its redraw |
| power | `make power` | 0.75 us | 40 min | loaded; clock generator before its redraw |
| bootsw | `make bootsw` | 256 samples | 7 min | bootsw and mdac only |
| comparator | outside the sign-off configurations | | 4 min 53 s | sub-ADCs, flash and ladder |
| clkgen | outside the sign-off configurations | 1.25 us | 28 min | clock generator before its redraw |
| clock generator alone, 260 ns, reltol = 1e-4 | development deck | 260 ns | 575 s before the redraw, 245 s after | 966 and 480 devices |

## Where the time goes

A whole-converter Newton iteration costs about 25 ms of device evaluation for about 2,200 PSP
devices (the matrix factor and solve take under a tenth of that), and the 320 MHz clock gives
about 15 time points and 70 iterations a nanosecond at reltol = 2e-3, and 31 time points and
160 iterations a nanosecond at reltol = 1e-4. The clock generator sets most of
the time points and was half of the devices before its redraw.

## The CI total

The plan budgets 180 core-minutes for CI on 8 cores. At about an hour a whole-converter run,
the function rows alone (three corners and five mismatch samples) would take about 8
core-hours, and the static bench (five runs at each of three corners) about 15 more. CI
therefore runs only the loop, startup and pd benches (about 6 minutes), and the
whole-converter benches are make targets until a run costs well under ten minutes.
