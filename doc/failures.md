# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from
schematic simulations at the corner named.

## OTA core

- **Wide single-finger devices.** A 48 um single-finger PMOS carried about a sixth of the
  current its gm/ID point predicts. The PSP model misbehaves at large finger widths. Every device
  now has its finger count chosen so that a finger is at most 8 um wide, with the kit's
  junction-area formulas.
- **Loop bench injection.** An `alter` line setting both acmag and acphase dropped the phase,
  so the differential injection was in fact common mode. Each parameter now has its own `alter`
  line.
- **DC paths in the loop bench.** 1 GOhm resistors against gate leakage shifted the operating
  point by 20 to 35 mV. The summing nodes now get 100 MOhm and the CMFB servo 10 MOhm.
- **Low A0 (43 dB, tt).** The PMOS loads were in triode, the sinks near triode and the input
  pair's output resistance low. The sinks are now L = 2 um, the input pair L = 0.35 um, the output
  branch runs about 30 uA and VBPC is lower. A0 is 50.6 dB at tt.
- **Supply-ramp deadlock (slow).** A high VBPC held VBN and VBNC off, and they held VBPC high.
  The VBPC branch is now fed from the constant-gm core.
- **Power-down current of 40 uA.** The clamp of VBPC to ground drew current through the VBPC
  diode stack. VBPC is now clamped to VDD.
- **CMFB charge injection (+26 mV common-mode error).** L = 0.5 um, W = 1 um switches injected
  too much charge. The switches are now L = 0.35 um, W = 0.5 um, NMOS-only on the control-node
  side, and the sense and refresh capacitors were raised to 100 and 25 fF.
- **Leaky CMC clamp at 85 C.** A long-L clamp leaked and moved the common mode at fast by
  +18 mV. It is now a stacked pair of minimum-length devices.
- **VBN mirror error (about 17 %).** The replica cascode in the VBN branch ran near triode. The
  sink widths were trimmed by simulation at tt; the remaining spread over corners shows as the
  +-10 mV common-mode error listed as open.

- **Gain lost at the low output swing.** With the output at 0.30 V the folding node (0.23 V at
  tt, 0.30 V at fast) left the NMOS cascode almost no drain-source voltage: 37.9 dB at
  +-0.25 V a side at tt (loop bench DC sweep). Each folding node is now held by a boost
  amplifier at a reference VFR about 0.1 V lower, and the cascodes were widened for a lower
  gate-source voltage.
- **A0 capped near 50 dB by the NMOS side.** The NMOS cascode's gm ro was about 23, and the
  sink and control devices put about 56 uS on each folding node, so the NMOS side gave about
  0.33 MOhm against 4.3 MOhm on the PMOS side. The cascode gain boost fixed it (61.2 dB at tt).
- **First boost cut gave only about 4.5 times.** The boost input pair had 0.10 V of
  drain-source voltage, because its source-gate voltage was barely above the cascode's
  gate-source voltage. Wider cascodes, a 0.18 um boost pair and 2 um mirrors give a boost of
  about 14.
- **Loop bench plots.** DC sweeps placed between the AC runs renamed the AC plots, a `foreach`
  variable followed by `_` was read as a longer name, and measures from earlier sweeps were not
  visible from the last plot. The sweeps now run after every AC run, unrolled, and each measure
  is kept in a `set` variable.

- **Common-mode offset after the gain boost.** The output common mode sat 8.6, 1.8 and 13.6 mV
  above VCM at tt, slow and fast (loop bench). The CMFB reference's replica control device was a
  narrower finger with its drain at 0.21 V, while the folding nodes now sit at 0.08 to 0.17 V.
  The replica is now one finger of the control device's width, with a cascode that sets its
  drain near the folding node (3.8 mV worst).
- **Loop bench with the real loads never finishes.** No operating point charges the boost
  capacitors of the on-state bootstrapped switches, and the bistable comparators of the flash
  stall gmin stepping. The loop bench keeps its lumped loads for now; the real-load deck is
  not committed.
  In `benches/loop_loads.sp` the comparator outputs now go to ground through 10 kOhm, which
  removes the latches' metastable solution (all 30 sat at 0.48 V and drew 220 uA), and the
  gates of the on stage-2 sampling switches are held at vcm + 0.8 vdd through 1 MOhm. Every
  analysis still needs about 1,000 Newton iterations of gmin stepping (27 s at tt), DC sweeps
  with the MDACs present fall back to gmin or source stepping for reasons not found, and the
  slow operating point at b = 0 fails every stepping method. The deck keeps the AC part.
- **Stage bench post-processing.** ngspice has no `sum()` for vectors, and a failed `let` lost
  the fit. The bench uses `mean()`.

## Comparators and ladder

- **Decision repeated at 0.5 mV.** A NAND latch fed straight from the StrongARM nodes loaded
  the two sides differently with the stored state, so the comparator repeated its previous
  decision at 0.5 mV overdrive. Inverters now buffer both latch nodes.
- **Two-NOR set-reset latch too slow.** Two gate delays in series gave 1.14 ns at slow. The
  output is now a directly driven stage with a weak keeper.
- **Kickback from large input pairs.** Input pairs sized for 5 mV sigma (5/0.5 um) had 8 and
  29 fF of input capacitance; kickback pulled the taps down by 70 mV and gave 26 threshold
  errors at tt. The pairs are now 2/0.35 um and the tap capacitors 1.35 pF. The remaining
  errors on the OTA-output node and the 10 mV sigma are listed as open.
- **Switched-capacitor flash not taken.** A flash that stores each tap pair on 40 fF input
  capacitors in the gaps, so that its thresholds no longer follow the output common mode, was
  drawn with the stage-2 sub-ADC sharing six of its comparators. Its outer thresholds were
  still more than 8 mV off at tt and slow (the top plates were reset while the bottom plates
  were still moving), its estimated offset sigma was 6.5 mV, and it added 92 devices and 30
  capacitors. It was not taken into the converter; the separate-pair comparators stay.
- **Ratioed latch could not be written.** A 0.3/0.5 um keeper held against a 0.5 um
  transmission gate, so a decision latch stayed at 1 at slow. The keeper must be much weaker
  than the gate (0.15/1 um against 1 um).
- **Comparator bench steps.** `tran 10p` forced a 10 ps step (runs over 8 minutes); `>` in a
  control block is redirection (use `gt`); `max(a, b)` of two scalars is not their maximum.
- **Balanced keepers at the operating point.** The first cut of the sub-ADC threshold bench
  (`benches/subadc.sp`, 36 comparators) stopped with 'timestep too small' at 8.64 ns at slow,
  before its first clock edge. The operating point leaves every output keeper exactly
  balanced (QP = QN = 0.47 V), and over 0.5 ns steps the simulator turned that unstable
  balance into an oscillation that grew about four times a step on VDD until the node
  voltages were NaN. Four sub-ADCs (24 keepers) ran through and five stopped, and ideal
  resistors in place of the rppd ladder stopped at the same time. A 0.05 ns maximum step or
  trap ran through. The bench now latches 0.9 ns after its start, so that no keeper is held
  balanced, and reads the second decision 50 ns later (all three corners run through).

- **Held-line kick of a tail-switched held latch.** With 15 flash and 6 held comparators on a
  170 fF held line and a 1 ns clock edge, the line's difference moved 23 mV and its common mode
  109 mV within 1 ns at slow, and the flash read four steps toward mid-scale at +0.3 V. The
  input devices form their channels when the tail falls, and that charge comes from the line.
  Open.
- **Inputs on VSS behind two clocked switches.** This version-3 variant (the one assembled in
  commit 6044c91) keeps the input channels through precharge and hold, which brought the kick
  below 10 mV and the outer-tap shift to 44 to 52 mV for 30 mV at slow. Its threshold spread at
  tt was 15 mV with a 100 ps clock edge and 30 to 70 mV with 1 to 3 ns edges, because the
  latch conducts before the inputs have built a difference and the two switches' threshold
  mismatch acts as a skew on a slow edge. It needs latch edges near 100 ps.
- **Larger input pairs (4/1 um).** The spread fell to 5.2 mV (middle taps) and 9 mV (outer) at
  tt, but the pairs kicked the ladder taps (28 threshold errors at slow) and would put about
  48 fF a device on the OTA output while held. Not taken.
- **Source degeneration and tail size.** 1.5 and 3 kOhm rppd resistors on each input cut the
  outer shift at slow only from 60 to 58 and 55 mV and slowed the decision from 0.91 to 1.09
  and 1.24 ns. Tails of 8 to 16 um and inputs with L = 1 to 1.5 um left the shift at 60 mV.
  Not taken.

## Clock generator

- **Slow-corner operating point failed** ("timestep too small" with parked flops at -40 C).
  The bench ramps VDD from 0.
- **Power-down current read high.** Averaging over a window of partial CLK periods kept the
  pin's coupling charge. The average now spans whole periods.
- **Run aborted 0.5 ns after EN fell on a CLK falling edge** ("timestep too small"). The bench
  moved that edge into CLK high; the cause is not explained yet.
- **Library flops dominate the converter's run time.** 23 library flops of 34 devices each
  made the clock generator 1,166 of the converter's 2,400 devices. A compact static flop of
  26 devices came first: its version with ratioed keepers at L = 0.5 um never toggled at slow,
  -40 C, because long devices have the lower threshold in this kit, and a version that reset
  only the slave took the master's value when the reset was released with CLK high. The clock
  generator was then redrawn around a ripple tick counter and two phase-state bits, with flops
  of 16 to 20 devices and clocked keepers: 480 devices, and about half the CPU time of a
  clock-generator-alone transient (245 s against 575 s for 260 ns at reltol = 1e-4, tt).
- **Power-down current of 42 uA in the redrawn clock generator.** A selector took its
  complement from a latch node that reset did not force, so both pass gates conducted. The
  complement now comes from an inverter (0.03 uA at tt).
- **CR never rose.** An internal net `cr` was the port `CR`, since SPICE names ignore case, and
  shorted an inverter onto the output. The net was renamed.

- **Dynamic-flop reset fought the running clock.** In the synchronous redraw the pin clock ran
  about 1.5 ticks before the release, and each slave's single reset device fought the slave's
  pass gate, so the count toggled while in reset and the converter stopped with "timestep too
  small" at 53.6 ns (gear, reltol 1e-4 and 1e-3). The counter clock is now gated by the
  release, so it stays parked low until then.
- **Release flop lost its state inside one long step.** With a sine bench clock a 0.2 ns step
  spanned a clock edge, the release flop's master flipped inside that step, and the run stopped
  at 47 ns. Every stop seen with the sine clock fell on a clock edge inside a step that began
  before it. The benches keep the 100 ps pulse clock, whose breakpoints put the edges at step
  starts.
- **CR would have stayed high while parked.** The counter parks at 7, so its bit 0 is high in
  reset. CR now takes the bit's complement, and the bench's parked-level check shows CR low.
- **Latch clocks driven by a NOR3.** The gate that times L1 also drives it, into 21 comparator
  tails and 60 fF of wire: L1 rose from 10 to 90 % in 3.07 ns at tt, and L2 (6 comparators)
  in 1.2 ns, against 0.17 ns for P1E (a converter run saved at tt). At slow L1 had reached
  only 0.59 V 2 ns into its edge and the flash's input nodes were falling on that ramp, where
  the slower-clock residue runs stopped with "timestep too small" at 621.5 ns. The clock
  generator's bench loaded L1 with 80 fF and did not show it; it now loads L1 with 240 fF and
  L2 with 90 fF, about 11 and 15 fF a comparator with its wire. Open.
- **Buffered latch clocks not taken.** A buffer after each gate (buf_8 for L1, buf_4 for L2)
  was run in the converter (`signoff sim`, schematic). The convert bench still read 0 LSB at
  tt and 1 LSB at fast, and the slower-clock residue runs at slow ran through (residue 4.245
  % of 1 V against 0.25). But the runs read worse, most likely because the sharp edges kick
  the OTA output harder (the kick itself was not measured): the alternating run's memory
  rose from 0 to 3 LSB at tt; four mismatch samples read inl 0.81 to 0.94 LSB where two had
  read 0; at slow the bench-clock stage-1 residues fell further short of the settled ones
  (-0.150 and -0.144 V against -0.179 and -0.178 V with the NOR3 drive, about -0.186 V at
  the slower clock), where the stage-2 sub-ADC latches on the OTA output half a tick before
  the residue bench reads stage 1's residue; and both slow convert runs and one mismatch
  sample stopped with "timestep too small" (843.6 ns, 1066.9 ns, 943.1 ns). The buffers were
  taken out. The slow latch edge seems to soften the comparators' kickback, so their
  kickback onto the OTA output is the part to measure and mend before the latch clocks are
  sharpened.

- **Internal nodes named like ports.** Two internal nodes of the static clock generator
  were called p1 and p2, and SPICE names ignore case, so they were the ports P1 and P2 and P1
  fell at tick 24. They were renamed.
- **Refresh lost at start-up.** The latch that ends the every-tick CMFB refresh was set while
  the counter rippled from 31 to 0 at start-up, because the count passed through 30, so the
  first conversion's refresh was lost (CR duty 0.075). CKO was added to its set path.
- **Latches open together on sine edges.** With the clock NAND driving latch gates directly, a
  sine bench clock's slow edges held neighbouring latches open at the same time. Both clock
  phases now come from inverters.
- **P1E and PT2 late at slow.** At slow and duty code 0 the ripple from 15 to 16 and the
  duty compare took more than half a tick, so P1E and PT2 fell after P1. Faster counter
  stages, lighter compare inputs and the top count bit moved next to the output fixed it
  (PT2 at tick 15.85, P1E at 16.02, P1 at 16.27, slow).
- **Slow phase edges.** Stacked gates drove 370 fF phase loads, and P1 rose 1.6 ns after its
  CLK edge at tt. The drivers were resized; P1 still rises 1.3 ns (tt) to 2.3 ns (slow) after
  its edge, which is open.
- **Floating keeper node.** The internal node of a clocked keeper was kicked to -0.39 V. A
  weak NOR keeper with the reset replaced it.
- **Power-down leakage.** The static generator draws 1.09 uA in power-down at fast, about
  twice its share, because it has twice the earlier generator's transistor width. Open.
- **Sine bench clock.** With a sine clock through 50 ohm and the converter's 1 ns maximum
  step, the clock generator alone stops at a CLK edge with 'timestep too small' (the static
  one at 138.6 ns, the earlier one at 44.5 ns), and a whole converter on the earlier generator
  stopped at 9.7 ns. Capacitance on stack nodes, a slower buffer, gear and a tighter trtol did
  not help. The sine has no breakpoints, so one step of about 0.3 ns crosses the squaring
  buffer and the latches behind it. It runs through with a 0.1 ns maximum step, which costs
  more points than the sine saves, so the benches keep the pulse clock.

## MDAC

- **Force multiplexers as transmission gates not taken.** Replacing the six library
  multiplexers of each MDAC by transmission gates would remove 92 devices (5.6 % of the
  converter). With them, two of three converter runs at tt stopped with "timestep too small"
  within 400 ns (the convert bench's first run at 298 ns, the alternating run at 394 ns), and an earlier
  try stopped at 46 ns with gear and reltol 1e-3, where the converter otherwise stops about
  once in 8 us of simulated time. The cause is not shown,
  but the library multiplexers stay.

## Sampling switch bench

- **Sampling switch on the converter's phases (R-11, R-14).** The pass gate was held off from
  the top plate by a G-gated device, which stayed on while CK rose and charged the floating
  bottom plate through the turn-on device, and left the pass gate low at turn-off. A pull-up
  from VDD gated by CK alone turned both sizes on but put 1.44 V across a device pair at slow.
  With a G-gated device in series the pass device stays on until G has fallen with the top
  plate, and the pass gate then returns to VDD (version-3 switch, 10 MOS, worst terminal
  voltage 1.41 V at fast).
- **Slow-corner abort.** The bootsw distortion bench stops at slow with "timestep too small"
  on the supply node, about 2 ns after the bottom-plate short opens. Holding the DAC switches
  still did not help. The cause is open (see the converter entries below, which show the same
  symptom).
- **Measure on an expression.** `meas ... find v(sp)-v(sn)` is refused; two measures are taken
  instead.
- **Six-digit echo.** `echo $&vec` prints six digits, too few for sampling instants; the record
  is written with `wrdata` at 12 digits.

## Converter

- **Operating point of the whole converter.** With EN low most nodes of the converter sit
  between switches that are off, and ngspice's operating point (gmin and source stepping) did
  not converge in several minutes. The converter benches start from zero (`uic`) with the supply
  and references ramping up in 20 ns and EN rising at 40 ns, as a power-up does.
- **Run time.** A whole-converter transient with `.tran 50p` capped the time step at 50 ps and
  took about 110 ms a time point. The benches now give the step (1 ns) and the maximum step
  (1 ns) and let the truncation error set the step near clock edges.
- **Stage gains about 9 % low.** A 4-level converter run at tt (levels at codes 40, 100, 160
  and 220) read 40, 98, 160 and 222. The saved waveforms showed stage gains of about 3.84
  instead of 4.2 and an OTA input error of 0.5 mV for a 68 mV output, an in-circuit gain of
  43 dB against 50.6 dB in the loop bench. The clock generator then refreshed the CMFB on
  every tick for the first 8 conversions, and refresh capacitors switched at 160 MHz load each
  output like about 250 kOhm, so the window was cut to the 32 ticks after release (the plan
  asks for about 20 ticks after the bias has started). A rerun with that change, the redrawn
  clock generator and reltol = 1e-4 read the same four codes, so the refresh was not the
  cause. Open.
  A later converter run at tt (residue read 0.1 ns before P1E falls, first OTA) fitted the
  stage-1 gain at 4.08, 2.9 % low, with an in-circuit OTA gain of 334 (50.5 dB, as in the loop
  bench) and a feedback factor near 1/11: the 9 % was not seen again, and the loss was the
  OTA's input capacitance. The gain-boosted OTA with half that capacitance holds every code at
  tt (convert bench).
- **First conversion after enable.** The sample taken at the end of the first conversion read
  4 LSB high at tt, while the next conversions read their own codes. The level benches now
  convert one mid-scale warm-up conversion first, and the README names the first valid code.
- **Slow corner: stage 2 reads about zero.** The convert bench at slow reads up to 8 LSB off.
  The flash saturates with the sign of d2 in most conversions, as if stage 2 had sampled about
  zero in place of the stage-1 residue, and the stage-1 gain reads 4.00 (residue bench, bench
  clock). Open.
- **Flash compression by kickback.** In the same run the differential OTA output moved about
  30 mV toward zero within 0.3 ns of the flash clock rising (15 comparators deciding on one
  node), and the flash read up to two steps toward mid-scale at large stage-2 residues. Open.
- **"Timestep too small" on the supply node.** With the default tolerances, and more often with
  relaxed ones (reltol = 2e-3, trtol = 20), ngspice stops a few ns to a few hundred ns after EN
  rises, naming the supply node, in the whole converter and in the clock generator alone. A
  1 mOhm supply, a 10 pF supply capacitor, removing the clock drivers' pass gates and raising
  itl4 did not remove it; reltol = 1e-4, or a charge tolerance of 1e-16 C, did, at two to three
  times the run time. A converter run with the redrawn clock generator still stopped at
  346 ns with chgtol = 1e-16, reltol = 2e-3 and trtol = 20, so the benches now use the kit's
  remedy, method = gear with reltol = 1e-4, which ran a 6-conversion converter deck through.
  The cause is open. With the synchronous clock generator, trap with reltol 1e-3, abstol 1e-9,
  vntol 1e-5 and klu ran 300 ns at every corner, but a convert run at tt stopped at 593.6 ns
  with those options and with itl4 = 100, and gear with reltol 1e-3 at 93 ns. Adding
  cshunt = 1e-17 (0.01 fF on every node) carried the same deck through, and every converter
  bench now uses it. In the CI run three runs still stopped: the slower-clock residue run 14 ns
  after power-up at slow, the fifth mismatch sample of the convert bench at 398 ns, and the
  alternating run at 1.198 us.
  The cause was then found with `set ngdebug`: at every stop the node voltages are NaN. A
  Newton iterate leaves the range in which the PSP and r3_cmc models return numbers (the
  ladder's rppd warned of terminal voltages beyond vmax, and KLU reported a singular matrix at
  a PSP internal gate node), and ngspice's OSDI devices take the last iterate, not a predicted
  point, as the start of the next attempt, so every smaller step starts from NaN until the step
  reaches 1.25e-21 s. The same deck stops at the same time with the sparse solver in place of
  KLU and with gmin or itl4 raised. In a run saved up to its stop the iterate failed 0.5 ns
  after a CLK edge while the clock generator's counter switched in steps of 64 to 103 ps. A
  converter bench that stopped this way was then run again from the start with a 0.7 ns and
  then a 0.5 ns maximum step. That was taken out again: signoff takes no figure from a command
  bench that printed a stop, so a run that went through only on its second attempt left its
  row without a value (the fifth mismatch sample in CI) and cost CI up to three runs' time. A
  stopped run now fails its bench at once. The slower-clock residue runs run their power-up and
  warm-up at the bench clock and slow down only for the converted levels.
- **Held latches fired together.** Every converter bench of the assembled version-3 cells
  (commit 6044c91) stopped with 'timestep too small' at the same point of a conversion, 146.2,
  246.2, 346.2, 446.3, 546.7, 646.2 or 746.2 ns into the run (tt, mismatch samples at tt, and the
  residue run at slow). At tt that point lies 0.9 ns after the CLK edge on which L1 rises
  (tick 31.5, CKO at tick 8.18), while 21 latches regenerate at once. Replayed on the nominal
  tt run and on two mismatch samples: 2 fF on each latch node and 1 fF on each switch node
  carried one sample past its stop at 146 ns but stopped the nominal run at 146.2 ns; 5 fF and
  3 fF stopped it at 346.2 ns and the other run at 646.2 ns; gear stopped it and a sample at
  346.2 ns; xmu = 0.3 at 246.3 ns; cshunt = 1e-16 at 46.5 ns; a 0.5 ns maximum step at 146.2 ns.
  Each remedy moved the stop to another conversion.
  The cause was found in the nominal run saved up to its stop. All 21 comparators on L1
  regenerated in the same step: their latch nodes fell from 1.2 V to about 0.8 V over the last
  two accepted steps (90 and 96 ps), and the difference between the nodes grew twelvefold in
  the last one, a time constant near 40 ps. A trapezoidal step near twice a cross-coupled
  pair's regeneration time constant makes its Newton matrix singular (gear at 1.5 times), so
  the next iterate leaves the models' range and turns into NaN as described above. The steps
  were that long because L1 rose slowly (0.55 ns with 8 um pull-ups): the latch switches move
  each latch source, precharged to about 0.95 V, onto the input drains along the ramp, and the
  latch goes from off to full gain inside one step. Four or more comparators on one ideal
  clock stop the same way; one or two ran 1 us through, and the earlier comparator stops too.
  The sub-ADC threshold bench showed the same singularity on a latch held balanced by the
  operating point (entry of that name, comparators).
  Two changes were taken. L1's pull-up devices are 24 um (0.39 ns edge at tt), which carried
  the first convert run and the four-level run at every corner through, but not the second
  convert run (stopped at 1046.1 ns). The converter decks also place a time point every 50 ps
  from 0.1 to 3.0 ns after each CLK edge on which L1 or L2 rises (`benches/decks.py`, and the
  generated `benches/latch_points.inc` for the power deck), so that no step inside a
  regeneration exceeds about 20 ps. With the 8 um pull-ups and these time points alone, the
  nominal run ran past its 146.2 ns stop at the same CPU time a ns (191 s for 170 ns), and
  the four-level run read every code at slow and fast.
- **Earlier cuts in the converter.** An earlier cut of the static clock generator stopped the
  300 ns cost deck at 146.3 ns, and at 246 ns with the earlier OTA core; the earlier circuit
  itself stopped the flash-margin run at 1.294 us (tt). These are the same stop as above.
- **Residue read one conversion early.** With the version-3 clock generator, the residue
  bench's read 0.1 ns before P1E falls, found by counting P1E's falls from the start, fell one
  conversion before the read at P1's fall (CI run at slow: each row's early residue and stage-1
  digits belonged to the previous level), so the stage-1 gain fitted to them read 0.10. The
  bench now takes P1E's first fall within three ticks before P1's.
- **Mismatch samples 3 and 4.** In the CI run of this release (tt, fixed seeds) sample 3 read
  level 24 as 34 with every other level within one code (inl 9.81 LSB), and sample 4 read inl
  2.25 LSB, where the previous cells read 0 and 0. The decisions of sample 3 show the cause of
  its error: the stage-1 comparator of the -5/8 VR threshold (taps R3 and R13) decided high at
  -0.404 V and -0.342 V and low at -0.467 V, so its threshold lay 92 to 155 mV below its design,
  beyond the 62 mV redundancy, and level 24 left a residue beyond the stage-2 range. At that
  threshold its threshold-pair device sits at the 0.39 V tap, near its threshold voltage (R-3).
  Sample 4 is not traced. Open.
- **L1 rises during the supply ramp.** With the static clock generator, L1 rises once at about
  11 ns, while the supply ramps up with EN low, and then on every conversion from 45.9 ns. The
  flash margin bench counted L1's rises from the start and missed the last level's rise at
  every corner. It now counts them from EN, and reads one rise more, because the last level's
  window also needs the rise after it.
