# Start-up calibration

This is the description that the model's search and the SystemVerilog start-up engine are
built to. Neither is built yet; both are on the pending list.

## Gain measurement

Each stage gain is measured by forcing adjacent DAC codes on a held input and averaging 32
conversions while the bench dithers the held input over one output LSB.

| gain | held input | forcing |
|---|---|---|
| G2 | x_cal = 5/32 VR (78 mV) | d1 forced to 1 (r1 near -3/8 VR); d2 forced to -1 and -2 |
| G1 | x_cal | d1 forced to 0 and 1 (r1 near +5/8 and -3/8 VR), with G2 applied |

Every residue stays within +-0.7 VR. An average that contains d3 = 0 or d3 = 15 is rejected
and flagged. When a G2 average is rejected, the measurement is repeated with d1 forced to 0
and d2 forced to 2 and 3, which moves r2 by about half a flash range and brings it back inside
the flash for an OTA offset up to the budget. The OTA input offset is budgeted at the level
that keeps both forcing sets of one stage inside the flash range together.

## Search

The search runs at each full start-up only, on CKO.

1. Wait at least 10 CKO cycles after EN rises, so that the bias, the CMFB and the OTA have
   settled before the first conversion that is used.
2. Measure G1r and G2r at b = 7, D = 0.
3. Repeat: if G1/G1r < G2/G2r - 0.01 and D < 7, D += 1; else if b > 0, b -= 1; else if D < 7,
   D += 1; else stop (floor). Discard the first conversions after every bias, duty or force
   change, then measure both gains at the new pair.
4. Stop at the first pair where either gain is below 0.95 of its reference, and keep the last
   pair where both were within 5 %, with the gains measured there. At most 15 measurements.
   The stop reason (5 % or floor) is kept.

If EN falls during a search, the engine stops, and after the next EN rise it waits again and
restarts the search from b = 7, D = 0. Codes and gains from a finished search are kept through
power-down.

## Recombination

The output word is

    word = floor(4 (128 + 32 d1 + (32/G1) d2 + (16/(G1 G2)) (d3 - 7.5)))

clipped to 0..1023, and the 8-bit code is word >> 2. The weights 32/G1 and 16/(G1 G2) are
computed once after the search and applied by shift-and-add. The Python function
`model.recombine.word` is the reference for the logic.
