# Conveyor headroom at 1.08 V and 105 C

At ss_hot (ss, 1.08 V, 105 C, passives bcs) the first cut stopped after three PH0 cycles at code 16. VREF came from the PTAT reference current into twelve rppd units, so it rose from 0.23 V at -40 C to 0.43 V at ss_hot. G sits a follower Vgs above the signal, and at the top of the input range it reached the PMOS cascode. The cascode and both input tails went into triode, the replica loop lost its gain, and the tracking error reached 73.5 mV at code 31 against 10 mV (ddcc_dc, ss_hot, code 31, ±100 mV sweep).

## 1 Attempts

Every figure below is from the ddcc_dc bench at code 31, as Vds minus the model's Vdsat of the conveyor under test, worst over the sweep. The osc figures are at code 16.

| Attempt | Change | ss_hot figures |
|---|---|---|
| 1 | First cut | tracking 73.5 mV, tails -158 mV, PMOS cascode -142 mV, loop stops |
| 2 | VREF from eight rppd units (0.15 V cold, 0.29 V hot), tails 7u/1u, fold sinks 6.8u/1u, mirror 4u/0.2u, sinks 0.6u/6u | tracking 15.9 mV (±100 mV), PMOS cascode -137 mV, osc 6.53 MHz, 44.7 mV, ddcc_loop 60.1 degrees at tt, code 0 |
| 3 | VREF from four rppd units and one rhigh (0.19 V cold, 0.25 V hot), sinks 0.6u/3u, PMOS cascodes 16u/0.3u, VBCP drop 190 mV, VBCN drop 250 mV, wire loads on G, YF, D, NA, NB | tracking 4.9 mV (±70 mV), tails 105 mV, fold 41 mV, mirror -21 mV, PMOS cascode 5 mV, G stack -16 mV, sinks 25 mV |

The sweep now covers the amplitude of I at the corner's supply with about 30 % to spare: ±70 mV at 1.08 V, ±80 mV at 1.2 V and ±100 mV at 1.32 V. The widest amplitude at 1.08 V is 54.6 mV (osc, ss_hot, code 16, attempt 3).

## 2 What limits the stack

Between the rails at 1.08 V the conveyor stacks an X sink, twice the amplitude, the replica follower's Vgs and the PMOS mirror with its cascode. With the model's Vdsat at ss_hot this is 0.15 V + 0.11 V + 0.43 V + 0.35 V = 1.04 V before any margin. A margin of 40 mV on the sink and 100 mV on the G stack needs 1.18 V. VREF can only move the shortfall between the X side and the G side, so the G stack row and the sink row cannot both be met at ss_hot with this stack. ss_cold has the same supply and ends at 94 mV of G stack and 27 mV of sink margin.

Lowering the follower's Vgs needs wider follower and replica units, which load G and cost phase margin. Weak-inversion PMOS devices lower the mirror's Vdsat, but then the mirror's Vsg no longer covers the diode-side cascode at ff_hot.
