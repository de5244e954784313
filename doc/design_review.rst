Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through the plan and reported only faults they could show. The first review
(DR-1 to DR-11) was made on version 1 of the plan and fixed in version 2; the second (DR-12 to
DR-15) was made on version 2 by reading alone, and each of its cases was then checked against
the design as built. Status says what has been run so far; "open" means the covering test or
run does not exist yet or does not pass, and the item is on the pending list
(``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 22 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - Stage 2's sampling capacitors keep the previous DAC charge and load stage 1 with it at
       phi1. Near Nyquist stage 1 loses about 12 % of gain (40.9 dB SNDR instead of 45.6).
     - blocking
     - Stage 2's bottom plates are shorted differentially in tick 0 while its top plates are
       held at VCMI (the short alone moves no charge while the top plates float), the flash
       input is cleared in the other gap by the OTA reset, and the model carries the
       starting state.
     - Converter run with the input alternating +-0.6 FS between conversions, every code
       within 1 LSB of its steady DC code (``make alternate``). Model SNDR with the term.
     - met on the schematic at tt: every alternating code on its steady code (memory row,
       0 LSB, alternate bench); the model term is not built
   * - DR-2
     - With Cs/Cf = 4 the flash step is 1.12 output LSB at the stop gains and the floor to 8
       bits re-quantises (44.9 to 48.7 dB noise-free).
     - blocking
     - 10-bit output word with 2 fractional bits, 8-bit code from its top bits, Cs/Cf = 4.2.
     - ``tests/test_pipeline.py::test_stop_gains_word_and_code`` over stop gains 3.72 to 4.24;
       then the sndr row at every corner.
     - unit test passes (word 47.8 dB or more, model); sndr row open
   * - DR-3
     - Power-down at fast, 85 C with CLK running: clock pins of flops held in reset burn
       about 40 uA.
     - blocking
     - CLK gated at the pin by a static NAND released by an EN synchroniser; small logic;
       budget 4 + 0.5 + 4 + 1.5 uA.
     - pd bench at fast with CLK running, analog and clock currents printed apart, logic
       netlist included.
     - bench runs on the schematic; the logic netlist is not built, so open
   * - DR-4
     - Gain measurement with the held input on a stage-1 threshold puts a stage-2 residue at
       -VR: d3 = 0 always and G2 reads 3.75.
     - serious
     - Held input 5/32 VR with the forcing of the plan; averages containing d3 = 0 or 15 are
       rejected and flagged.
     - Model and logic tests at true gains 4.2, 3.92 and 3.68, and an input on a threshold
       raising the flag.
     - open: gain measurement not built
   * - DR-5
     - The flash latched as the OTA output steering switch opened; its charge kicks the held
       node by about one flash LSB.
     - serious
     - Comparators fed by the OTA latch half a tick before the end of the phase, while the
       OTA drives their node.
     - convert bench at slow; a run with the latch moved onto the steering edge.
     - open: timing built in clkgen; at tt every code is held (convert bench), at slow the
       flash saturates (8 LSB), cause open
   * - DR-6
     - After a long power-down the SC CMFB sense capacitors sit about 0.45 V off and gap-only
       refresh needs 17 gaps: wake 1.7 us.
     - serious
     - CMFB refreshed on every tick during the first 32 ticks after release (about 20 after
       the bias has started), then in each gap.
     - Wake run of the static bench from power-down with the sense capacitors preset to the
       power-down value and to the opposite rail, at slow and fast.
     - open: refresh built; the wake run (``make static``) is built without the preset and
       not run yet
   * - DR-7
     - CKO's phase was undefined; a capture while T1/T3 or T2 regenerate is off by 8 or 32
       LSB.
     - serious
     - CKO rises at tick 8; T1/T3 valid ticks 1-31, T2 17+D to 15+D; b and D change on CKO.
     - Whole converter with the logic co-simulated at slow and fast, D = 0 and 7.
     - open: logic not built; the convert bench captures on CKO
   * - DR-8
     - With a constant-gm bias the OTA current rises 1.9x from -40 to 85 C and A0 falls to
       39-42 dB at fast.
     - serious
     - A0 >= 46 dB also at fast; temperature tolerance of retained codes stated.
     - loop bench a0_db at every corner; convert at fast includes the end levels.
     - open: corners not closed
   * - DR-9
     - CI: the serial 64-level static run alone takes 10 to 21 minutes at slow.
     - serious
     - Static bench runs 4 parallel runs of 16 levels and the wake run; budget 180
       core-minutes.
     - Run time of each bench at typical, extrapolated to the CI total (``doc/runtimes.md``).
     - open: the whole converter costs 1.15 s of CPU per simulated ns; the convert, power,
       residue and alternating benches run in CI, the static bench does not fit
       (``doc/runtimes.md``)
   * - DR-10
     - I = I_full (2 + b) / 9 reaches the floor before the 5 % stop; ties steer D.
     - serious
     - I = I_full (1 + b) / 8; D moves only when G1/G1r is more than 1 % below G2/G2r; stop
       reason kept.
     - Model search at three corners over 20 seeds; the logic bench checks the sequence.
     - open: search not built; the bias DAC is (1 + b) / 8
   * - DR-11
     - SNDR budget left out the flash threshold error (8 mV sigma gives 46.7 dB).
     - minor
     - Comparator threshold sigma <= 5 mV, an explicit budget line.
     - Model sndr_stretch with mismatch offsets and with ideal thresholds.
     - open: model SNDR not built
   * - DR-12
     - A few mV of OTA offset push the G2 measurement below the last flash threshold, the
       average is rejected and calibration has no way on.
     - serious
     - On a rejected G2 average, repeat with d1 forced to 0 and d2 to 2 and 3; budget the
       OTA offset; run the search in the logic bench at both offset limits.
     - Logic bench at both offset limits.
     - open: rule written into the start-up description; engine not built
   * - DR-13
     - The start-up engine measures its reference gains before the OTA is biased (bias and
       CMFB need about 8 conversions), so G2r reads 14 % low.
     - serious
     - The engine takes EN, waits at least 10 CKO cycles after each EN rise, restarts an
       unfinished search from b = 7, D = 0, and discards the first conversions after every
       bias, duty or force change.
     - Logic bench with EN falling during a search; converter co-simulation from enable.
     - open: rule written into the start-up description; engine not built
   * - DR-14
     - The SNDR row leaves out the sampling switch, the main error near Nyquist.
     - serious
     - Simulate bootsw with its real load near 5 MHz at each corner and carry its
       amplitude- and slope-dependent error into the model.
     - bootsw distortion bench at every corner (``make bootsw``); model sndr_db with the term.
     - open: bench built and run at tt and fast (-105 dB THD, limited by the simulator
       tolerance); slow stops with a simulator error; model term not built
   * - DR-15
     - The wake row can pass with the OTA still off at mid-scale, where both residues are
       small.
     - serious
     - Wake is run at code 140 (r1 about 0.41 VR, r2 about -0.38 VR) from the operating
       point with EN low.
     - Wake run of the static bench at code 140 (``make static``).
     - open: wake run built at code 140 from power-down, not run yet

A review of the first whole circuit and of whole-converter runs at typical (R-1 to R-10)
followed. Its cases and their status:

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 22 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R-1
     - The OTA lost gain with output swing: at tt 38 dB at +-0.25 V a side, because the
       folding nodes left the NMOS cascodes no headroom. The error grows with the residue.
     - blocking
     - Gain-boosted NMOS cascodes, each folding node held at a reference about 0.1 V lower
       (VFR), wider cascodes.
     - Loop bench: ``a0_db`` at rest and ``a_125_db``, ``a_250_db`` at +-0.125 and +-0.25 V
       a side, worst over both configurations and bias codes, every corner (CI).
     - met on the schematic: 59.5, 59.4 and 50.4 dB at +-0.25 V a side at tt, slow and fast
       (targets 50 dB slow, 46 dB fast)
   * - R-2
     - Both stage gains read about 9 % low in the converter.
     - serious
     - A converter run on the first OTA read the stage-1 gain 4.08 (2.9 % low, not 9 %) with
       an in-circuit OTA gain of 334: the feedback factor (1/beta about 11) was the loss. The
       new OTA has 61 dB and half the input capacitance (48 fF a side).
     - Residue bench: ``gain1`` fitted to the residue 0.1 ns before P1E falls, and
       ``late_shift_mv`` against the read at P1's fall (slow, CI).
     - partly met: at slow the stage-1 gain reads 4.10 (2.3 % low) with a 5.6 mV shift at
       P1's fall (residue bench, schematic, this release; 4.00 and 20 mV on the previous
       cells), and the residue row reads 0.37 % against 0.25 %, which is open
   * - R-3
     - Comparator thresholds move with the input common mode (up to 2d near the outer taps),
       and the OTA output common mode sat 17 to 30 mV above VCM during the phases.
     - serious
     - The CMFB reference replica was redrawn to match the boosted folding nodes (common
       mode within 3.8 mV of VCM in the loop bench at every corner). A flash with input
       capacitors that store the taps in the gaps was drawn and not taken (see
       ``doc/failures.md``).
     - ``make comparator_cm``: each threshold bisected at input common modes of VCM -50,
       -30, 0, +30 and +50 mV on the real ladder, at tt, slow and fast.
     - open: the outer flash thresholds move 58, 60 and 48 mV for 30 mV of common mode at
       tt, slow and fast (the stage thresholds 51, 59 and 36 mV, the inner ones 10, 17 and
       9 mV), about 2 mV per mV, because the input devices at the 0.33 V outer taps are near
       their threshold voltage. Four comparator variants (no input-node precharge, a
       triode-input latch with and without a NAND latch, longer input devices) did not reach
       10 mV without missing the 1 ns decision at slow. The converter relies on the output
       common mode held within a few mV of VCM (loop bench, 3.8 mV worst); the convert bench
       prints it as ``ota_output_cm_mv``
   * - R-4
     - The loop bench is optimistic: lumped 80 fF for the comparators, ideal VCMI and an
       ideal common-mode servo.
     - moderate
     - Load the loop bench with the real cells in their amplify state.
     - ``make loop_loads``: the loop bench with share, both MDACs and bootstrapped
       switches, the sub-ADC, flash and ladder, wire loads and the VCMI divider in each
       stage configuration, AC part only.
     - partly answered: at tt the real loads lower the crossovers by 30 to 40 % and raise
       the margins to 76.1 deg differential and 60.5 deg common mode worst (67.9 and 53.9
       with the lumped loads), with A0 within 0.1 dB. At slow the operating point at b = 0
       fails every stepping method, fast was not run, and the DC swing sweeps take too long
       with the real loads, so the CI loop bench keeps its lumped loads
   * - R-5
     - Stage 2's top plates open through PT2, but L2 waited only for P1EB, so the stage-2
       sub-ADC's kick could land before stage 2 stops sampling.
     - moderate
     - PT2 is made inside the clock generator and L2 rises only after PT2 has fallen.
     - ``benches/clkgen.sp``: ``l2_after_pt2_ps`` at tt, slow and fast, D = 0 and 7.
     - met on the schematic: 353, 587 and 230 ps at tt, slow and fast with 30 fF on L2;
       616, 1002 and 408 ps at tt, slow and fast (D = 0 and 7 alike) with the bench's
       present loads of 240 fF on L1 and 90 fF on L2, nearer the 21 and 6 comparator clock
       pins they drive (``make clkgen``, clock generator bench)
   * - R-6
     - The converter never produces codes 0, 1, 254 and 255 at G1 = 4.2, and over-range
       inputs read 253 and 2.
     - serious
     - None in this release. With G1 above 4 every digit saturates before full scale, and
       with G1 G2 below 16 mid-range codes are skipped (9, 13, 242, 246 at G1 = G2 = 3.9), so
       no choice of the gains alone covers the search's landings from 3.9 to 4.2. A flash
       range beyond +-VR or a stage-1 gain of 4 with a stage-2 gain near 4.4 is needed, which
       is a change of the plan.
     - ``tests/test_pipeline.py``: every code over the search's gains and over-range reads,
       both kept as listed misses; the alternating run prints the codes of inputs 0.55 V
       beyond both ends (``overrange_low_code``, ``overrange_high_code``).
     - open: over-range inputs read 2 and 253 (alternate bench, tt); a change of the plan is
       needed
   * - R-7
     - The first code after EN rises is not valid (a mid-scale input read 162).
     - minor
     - The README names the first valid CKO edge; the level benches convert one warm-up
       conversion first.
     - Convert bench (tt, CI); the wake figure of the static bench.
     - answered: the conversion sampled at the end of the first conversion read 4 LSB high at
       tt, the next one its own code; the README names the fourth rising CKO edge after EN
       as the first valid code. The wake figure waits for the static bench
   * - R-8
     - Estimated wire loads stood only in share and mdac.
     - minor
     - Wire loads added on the comparator inputs (40 fF) and clock (20 fF) of the sub-ADCs,
       the ladder taps (30 fF), the OTA outputs (40 fF) and every clock and phase line of
       the clock generator (20 to 70 fF).
     - Every converter bench.
     - built
   * - R-9
     - model/ mixed the converter's model with bench scripts.
     - style
     - Deck writers and measurements moved to ``benches/``; ``model/`` holds the
       recombination and the ideal pipeline.
     - ``make pytest``.
     - done
   * - R-10
     - The README's main command took over an hour.
     - use
     - ``make quick`` converts four levels and prints their codes; the 16-level run is
       ``make convert``.
     - ``make quick``.
     - done

A review of the landed netlists, with blocks replayed at slow on the converter's own waveforms
and whole-converter runs at tt on inputs the benches did not use (R-11 to R-17), and a review
of version 3 of the plan (V-1 to V-5) followed. Version 3 holds every fix, and the sign-off runs
the version-3 cells. Figures named CI come from the CI run of this release (schematic).

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 22 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R-11
     - Stage 2's bootstrapped switch (cb 9u) did not turn on after the first conversion at
       slow: gate minus input read -0.63 V 0.3 ns before PT2 fell. The turn-on device pulled
       the pass gate toward the boost capacitor's bottom plate, which floats once the
       discharge phase has ended, and the hold-off device charged that plate instead.
     - blocking
     - The pass gate is held off from VDD through a CK device and a G device in series, so
       nothing feeds the floating bottom plate while the turn-on device starts the gate.
     - ``make bootsw_phases``: gate minus input 0.3 ns before the phase falls in every
       conversion, both switch sizes, phases from the clock generator, stage-2 load, every
       corner.
     - met by the switch in sign-off, on the schematic: gate minus input 0.3 ns before the phase falls 0.82, 0.90 and 0.96 V for stage 2 (0.94, 1.04 and 1.12 V for stage 1) at slow, tt and fast, on the previous clock generator's phases with both MDACs as loads (a phase bench of the version-3 work, not kept in this release)
   * - R-12
     - The OTA output common mode sat 100 to 130 mV above VCM at slow and fell about 40 mV a
       conversion, so the stage-2 sub-ADC read d2 = -2 for -1 and the flash saturated.
     - blocking at slow
     - Refresh capacitors as large as the sense capacitors, so each refresh halves the error; output-side refresh switches led by wide PMOS, so their charge stays off CMC; a dummy on CMC that takes back the control-side switch charge; control devices at L = 0.5 um, whose smaller gate capacitance on CMC no longer multiplies a change of the control voltage by 2.6.
     - Output common mode against time from EN in the converter, every corner; the first
       valid code at every corner.
     - open: the converter reads the short run's four levels exactly at slow (``make quick``, schematic), where the previous cells read 8 LSB off; the common mode against time is not run. A trial that also held each refresh four ticks past the gap (a local copy of the clock generator, not assembled) kept it within 10 mV from 225, 200 and 180 ns after EN at slow, tt and fast
   * - R-13
     - PT2 = OR(P1E, G0) dropped for 0.85 ns (tt) and 1.40 ns (slow) after each G0 fall, with
       P1 rising inside it, so stage 2's bottom plates picked up part of the previous
       stage-2 output.
     - serious
     - PT2 is decoded from the phase state, high from tick 0 through phi1.
     - ``make clkgen``: no low pulse on PT2 from tick 0 to the end of phi1, every corner,
       D = 0 and 7.
     - met by the clock generator on the schematic: PT2 stays above 1.06 V from tick 1 to tick 15.2 + D at every corner and duty codes 0 and 7 (``make clkgen``, pulse and sine clock, run on a cut of the generator whose P1E and P2EB drivers were up to twice as wide)
   * - R-14
     - The same switch did not turn off cleanly at slow: the boost node dropped to 0.6 V and
       VDD reached G for about 10 ns.
     - moderate
     - With R-11: the hold-off path now lifts the pass gate from VDD, not from the sagging top
       plate.
     - With R-11: G back at VSS in every off phase.
     - met by the switch in sign-off: G within 1.7 mV of VSS in every off phase, worst terminal voltage 1.41 V at fast (same bench)
   * - R-15
     - The flash read one step toward mid-scale with its residue 20 to 40 mV past a
       threshold, after L1's slow rise into 21 comparators pulled the OTA output down.
     - serious
     - Comparators that hold their decision in their own latch, with input devices that keep
       their channels through the clock edge; the flash latches before CKO and holds.
     - ``make flash``: 16 levels whose stage-2 residue lies 10 to 40 mV either side of a flash
       threshold, the residue read 0.1 ns before L1 rises, every corner.
     - open: on the cells of this release ``make flash`` ran through at every corner, and for 15 of its 16 levels (the bench's L1 count missed the last one, since mended and not rerun) the flash misread 1 bit at tt, 11.7 mV past its threshold, and none at slow and fast (schematic)
   * - R-16
     - A run that powered down for 300 ns and woke stopped with 'timestep too small' 6.3 ns
       after EN rose, at the first L1 edge.
     - moderate
     - The cause is a trapezoidal step near twice the regeneration time constant of latches
       that turn on together along a slow L1 edge. L1's pull-up devices are 24 um, and the
       converter decks place a time point every 50 ps from 0.1 to 3 ns after each CLK edge on
       which L1 or L2 rises, the first L1 edge after EN included.
     - The wake run of the static bench at every corner.
     - cause found and repaired in the benches (``doc/failures.md``, converter); the wake run is part of ``make static`` and was not run in this release
   * - R-17
     - ``make quick`` printed signoff's figure line but not the codes, and its deck read
       101 and 221 where the convert bench read its levels exactly.
     - use
     - The short run is the convert bench's own command with four levels (same circuit,
       options and capture), and ``make quick`` prints its codes.
     - ``make quick`` on a fresh clone.
     - done: ``make quick`` prints the codes from the convert bench's command; it printed 40, 100, 160 and 220 at slow and fast on the cells of this release (schematic), and the convert bench reads its 16 levels exactly at tt in CI
   * - V-1
     - With held latches a capture of T2 at tick 8 reads the precharged comparators (d2 = -3).
     - blocking
     - T1 and T3 are captured on CKO's rising edge (tick 8), T2 on its falling edge (tick 24).
     - Convert, static and alternating benches read T2 after CKO falls; the logic bench with
       every D.
     - met in the benches: they read T2 0.3 ns after CKO falls, and function_tt and memory are met in CI; the logic is not built
   * - V-2
     - L2 rising before stage 2's top plates open lets the tails' channel charge leave the
       OTA output while stage 2 still samples.
     - serious
     - L2 rises only after PT2 has fallen, on the half-tick edge.
     - ``make clkgen``: margin of L2 after PT2 at every corner; convert at every corner.
     - met by the clock generator on the schematic: L2 rises 317, 513 and 214 ps after PT2 falls at tt, slow and fast (``make clkgen`` on a cut before L1's pull-ups were widened; L2's driver is unchanged)
   * - V-3
     - Static segments that start from power-down convert their first levels while the
       converter still wakes.
     - serious
     - One run a corner holds code 140 from EN for 1.5 us and three conversions (the wake
       figure), the other three start their levels after three warm-up conversions.
     - Static bench.
     - built in the static bench, which runs as ``make static`` and was not run in this release
   * - V-4
     - At half cost a 90-minute CI does not close.
     - serious
     - CI budget 100 minutes (hard 120); function at every corner from the static bench;
       faults aimed at short benches; residue reference at duty code 7.
     - ``doc/runtimes.md``, CI total and core use.
     - open: CI took 75 minutes (407 core-minutes, 5.4 cores on average) with the planted fault, which now aims at subadc_thresholds (139 s in place of the convert bench's 28-minute rerun); the converter costs 0.82 of the previous release (``doc/runtimes.md``), so the static bench stays outside CI
   * - V-5
     - The device budget did not add up, and an MDAC with static gate drives needs more than
       170 devices.
     - moderate
     - MDAC up to 225, every block listed, 1,250 in all, 46 iterations a ns.
     - Device count by block in ``doc/runtimes.md``.
     - met: 1,246 MOS (comparators 27 x 16, MDACs 2 x 208, clock generator 249, OTA core 90, switches 4 x 10, steering 15, ladder 4; ``make cost``); 64.5 iterations a ns against 46 is open
