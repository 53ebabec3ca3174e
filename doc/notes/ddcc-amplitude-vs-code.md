# Amplitude that grew with the code

With the follower slices switched at their gates, the load on the conveyor's G node grew from 55 to 86 follower units between code 0 and code 31. The replica loop's delay then grew with the code, while the lead zero R_z C2 is fixed. At typical the residual delay raised the loop's effective excess gain at high codes, and the amplitude of I rose from 61 mV (code 0) to 133 mV (code 31). The frequency at code 31 fell to 6.1 MHz through the stronger compression.

The slices are now enabled at their drains by PMOS switches, and every follower gate stays on G. The load on G and the delay are the same at every code, so one lead zero serves all codes. The all-pass section also got a series rppd with C1. Its loss grows with the code in the same way as the section's own delay, so the two cancel in the excess gain. With both, the amplitude at typical is 82 mV at code 0 and 85 mV at code 31 (osc bench, tt).

## Amplitude at the hot corners

After the headroom changes for ss_hot, the amplitude of I still grows with the code at 105 C. At ss_hot it is 51.9, 66.9 and 84.7 mV at codes 0, 16 and 31, and at ff_hot 69.5, 83.8 and 98.1 mV (osc, timed from the measured period). At tt and ss_cold it stays within 20 % of the code-16 value.

| Attempt | Change | Figures |
|---|---|---|
| 1 | R1z 2.9 kOhm | ss_hot 51.9 and 84.7 mV at codes 0 and 31 |
| 2 | R1z 3.8 kOhm | ss_hot 47.7 and 60.0 mV, but tt falls to 41.1 mV at code 31 and ss_cold decays at code 31 (envelope -2.1 % per cycle, 32.1 mV); not kept |

The loss of R1z scales with the frequency at every corner, while the excess gain at the top codes rises only when hot, so one fixed resistor cannot flatten both ends of the temperature range.
