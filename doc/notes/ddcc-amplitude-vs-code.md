# Amplitude that grew with the code

With the follower slices switched at their gates, the load on the conveyor's G node grew from 55 to 86 follower units between code 0 and code 31. The replica loop's delay then grew with the code, while the lead zero R_z C2 is fixed. At typical the residual delay raised the loop's effective excess gain at high codes, and the amplitude of I rose from 61 mV (code 0) to 133 mV (code 31). The frequency at code 31 fell to 6.1 MHz through the stronger compression.

The slices are now enabled at their drains by PMOS switches, and every follower gate stays on G. The load on G and the delay are the same at every code, so one lead zero serves all codes. The all-pass section also got a series rppd with C1. Its loss grows with the code in the same way as the section's own delay, so the two cancel in the excess gain. With both, the amplitude at typical is 82 mV at code 0 and 85 mV at code 31 (osc bench, tt).
