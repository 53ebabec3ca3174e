# Conveyor headroom at 1.08 V and 105 C

At ss_hot (ss, 1.08 V, 105 C, passives bcs) the first cut stopped after three PH0 cycles at code 16. VREF came from the PTAT reference current into twelve rppd units, so it rose from 0.23 V at -40 C to 0.43 V at ss_hot. G sits a follower Vgs above the signal, and at the top of the input range it reached the PMOS cascode. The cascode and both input tails went into triode, the replica loop lost its gain, and the tracking error reached 73.5 mV at code 31 against 10 mV (ddcc_dc, ss_hot, code 31, ±100 mV sweep).

## 1 Design

VREF is now made by the PTAT current in four rppd units and one rhigh resistor. rhigh falls with temperature, so VREF rises only from 0.19 V at ss_cold to 0.25 V at ss_hot, which is what the X sinks need at each end. The sink units are 0.6u/3u, with the gate area of the old 0.3u/6u unit and a Vdsat about 45 mV lower when hot. The input tails, fold sinks and PMOS cascodes are wider for a lower Vdsat, and the cascode replicas in tdac were resized to keep the conveyor's current density.

The ddcc_dc bench judges every margin as Vds minus the model's Vdsat on the conveyor under test. Its sweep covers the largest amplitude of I over all codes at the corner's supply and temperature: ±60 mV at 1.08 V and -40 C, ±90 mV at 1.08 V and 105 C, ±80 mV at 1.2 V and ±100 mV at 1.32 V.

## 2 Attempts

Every figure below is from the ddcc_dc bench at code 31. The osc figures are at code 16.

| Attempt | Change | Figures |
|---|---|---|
| 1 | First cut | ss_hot: tracking 73.5 mV, tails -158 mV, PMOS cascode -142 mV, loop stops |
| 2 | VREF from eight rppd units (0.15 V cold, 0.29 V hot), tails 7u/1u, fold sinks 6.8u/1u, mirror 4u/0.2u, sinks 0.6u/6u | ss_hot: tracking 15.9 mV (±100 mV), PMOS cascode -137 mV, osc 6.53 MHz and 44.7 mV; ddcc_loop 60.1 degrees at tt, code 0 |
| 3 | VREF from four rppd units and one rhigh, sinks 0.6u/3u, PMOS cascodes 16u/0.3u, VBCP drop 190 mV, VBCN drop 250 mV, wire loads on G, YF, D, NA, NB | ss_hot (±90 mV): tracking 6.5 mV, tails 85 mV, fold 41 mV, mirror -22 mV, PMOS cascode -16 mV, G stack -39 mV, sinks 5.5 mV; ss_cold (±60 mV): G stack 102 mV, sinks 40 mV |
| 4 | Follower and replica units twice as wide | G stack +18 mV at ss_cold and +29 mV at ss_hot, NMOS cascode at ff_hot -7 mV, f_u down to 86 MHz at ss_cold; not kept |
| 5 | Mirror 3u/0.3u, 3u/0.5u, 4u/0.5u or 2u/0.5u instead of 4u/0.2u | ff_hot mirror plus diode-side cascode margin rises from 51 to 78 to 125 mV, but the mirror's Vdsat costs the G stack at ss_cold; not kept |

## 3 What limits the stack

Between the rails at 1.08 V the conveyor stacks an X sink, twice the amplitude, the replica follower's Vgs and the PMOS mirror with its cascode. With the model's Vdsat at ss_hot this is 0.15 V + 0.17 V + 0.43 V + 0.35 V = 1.10 V before any margin, and the rows ask for 40 mV on the sink and 100 mV on the G stack on top. VREF only moves the shortfall between the X side and the G side. At ss_cold the two rows are met with 0.2 mV and 1.6 mV to spare.

At ff_hot the mirror and the diode-side PMOS cascode share the mirror's Vsg, so their two margins add up to Vsg minus both Vdsat, 51 mV with the 4u/0.2u mirror. A longer mirror raises that sum, but its higher Vdsat is taken from the G stack at ss_cold.

Lowering the follower's Vgs needs wider follower and replica units, which load G, lower f_u and take the NMOS cascode under G out of saturation at ff_hot.
