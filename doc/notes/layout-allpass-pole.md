# All-pass section: pole of the drawn section

## 1 Failure

The drawn all-pass section must hold the frequency at which Q lags I by 90
degrees (allpass.f90_mhz) to at least 6 MHz at code 31 at every corner. The
first drawing gave 4.63 MHz at ss_cold, against 6.74 MHz for the schematic in
the same bench.

## 2 Cause

Wire capacitance on three nodes sets most of the loss. Sensitivities were taken
on the schematic at tt, code 31 (9.54 MHz), by adding a capacitor at one node.

| Node added to | Capacitance | f90 |
|---|---|---|
| none | | 9.54 MHz |
| VC (C1 node) | 100 fF | 8.68 MHz |
| G of every conveyor | 80 fF | 7.98 MHz |
| YF of every conveyor | 90 fF | 10.02 MHz |
| J (X2 and X3) | 200 fF | 10.78 MHz |

VC adds directly to C1, and G is the high-impedance node of each conveyor's
replica loop. The first drawing ran every channel track across the whole
conveyor, so VC carried 483 fF (97 fF of it coupled to I) and G 129 fF.

## 3 Fix

Each attempt below was extracted and simulated with `signoff sim
signoff/allpass.toml allpass --corner CORNER --samples 0 --at code=31 -j 1`.

| Attempt | Change | VC | G (ddcc2) | tt | ss_cold |
|---|---|---|---|---|---|
| 1 | Rows with channel tracks over the whole conveyor | 483 fF | 129 fF | 6.33 MHz | 4.63 MHz |
| 2 | Long sink units stacked in columns, every row ending at the trunks | 109 fF | 79 fF | 7.89 MHz | 5.63 MHz |
| 3 | G lowest in its channel, switch row beside the followers, follower slices in fewer pieces | 88 fF | 42 fF | 8.37 MHz | 5.93 MHz |
| 4 | Free pitches between signal tracks, trunks and buses | 74 fF | 42 fF | 8.47 MHz | 6.00 MHz |
| 5 | One gate bar across the replica and follower slices | 73 fF | 30 fF | 8.52 MHz | 6.03 MHz |
| 6 | Redrawn for the resized conveyor, C1 and R1z unchanged | 77 fF | 32 fF | 8.96 MHz | 6.07 MHz |
| 7 | C1 23.3 um square, R1z 8.3 kOhm (macro frequency with the extracted section) | 77 fF | 32 fF | 10.04 MHz | 6.65 MHz |
| 8 | R1z replaced by the zero slice, C1 on XZ (note "Loop Gain at ff with Slow Passives") | 85 fF | 32 fF | 9.56 MHz | 6.49 MHz |

Attempts 1 to 4 ran the bench's integrator conveyors as schematic. From
attempt 4 on, the conveyor is also drawn alone and the bench's conveyors are
extracted too, which gave 5.96 MHz at ss_cold for attempt 4. Attempts 1 to 5
used the conveyor before its resizing for ss_hot. From attempt 7 on, the
bench's copy of the integrator carries the new C2 (21 um square) and an
rhigh of 14.8 um, which keeps it equal to the reactance of C2 at 6 MHz.

## 4 Result

With the drawing of attempt 8, `signoff run signoff/allpass.toml -j 2` passed
DRC, LVS, extraction, the planted fault and the row at every corner. The
following table gives f90 at code 31.

| Corner | f90 |
|---|---|
| tt | 9.56 MHz |
| ss_cold | 6.49 MHz |
| ff_hot | 13.51 MHz |
| ss_hot | 10.39 MHz |

The drawing of attempt 7 gave 10.04, 6.65, 14.54 and 10.76 MHz in the same
order. The slice with its gate on a stack to VSS and 46 units (note "Loop Gain
at ff with Slow Passives", section 6) gave 9.64, 6.49, 13.65 and 10.40 MHz in
`signoff run signoff/allpass.toml -j 2`, which passed.

Attempt 4 gave 5.01 MHz at ss_hot, where the schematic section itself gave
5.66 MHz, because the conveyors left their operating point at 1.08 V and 105 C.
The conveyor resized for headroom at ss_hot removed that case (9.78 MHz in
attempt 6).
