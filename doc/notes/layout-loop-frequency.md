# All-pass section: macro frequency with the extracted section

## 1 Failure

With the extracted section in place of the schematic (signoff/gauq.toml gives
allpass its layout), the whole macro ran slower and with a larger amplitude.
The first figures were taken with the conveyor before its resizing for ss_hot,
by `signoff sim signoff/gauq.toml osc --corner CORNER --samples 0 --at code=N
-j 1` on the drawing of attempt 5 (pole of the drawn section).

| Corner, code | Figure | Schematic section | Extracted section | Limit |
|---|---|---|---|---|
| tt, 16 | freq_mhz | 5.68 MHz | 4.60 MHz | 3 to 6 MHz |
| tt, 16 | amp_i_mv | 60.5 mV | 100.5 mV | 48.4 to 72.6 mV |
| ss_cold, 31 | freq_mhz | 6.44 MHz | 5.02 MHz | at least 6 MHz |
| ss_cold, 31 | amp_i_mv | | 81.4 mV | 35.2 to 52.8 mV |

The section redrawn for the resized conveyor behaves the same way. With C1,
R1z and C2 as sized on the schematic it gave 4.80 MHz and 93.2 mV at tt, code
16, where the schematic gives 5.85 MHz and 56.8 mV.

## 2 Cause

The section's wiring adds about 77 fF to VC (C1 was 0.87 pF) and 50 fF to I,
which lies on C2 in the loop. It also adds about 31 fF to G, 64 fF to YF and
40 to 55 fF to NA, NB and D in each conveyor, where the schematic carried 2 to
3 fF of estimated load. The capacitance on VC and I scales both time
constants. The inner nodes add lag inside the section, so the loop runs below
the all-pass section's 90 degree point, where the integrator has more gain.
The excess gain rises, the amplitude grows, and the followers' compression
lowers the frequency further.

## 3 Fix

C1 and C2 are made smaller by about the wiring on VC and I, and R1z is raised
until its lead cancels the lag of the drawn conveyors. R1z also lowers the
section's gain at the higher codes, so C1 is then set for the growth of the
loop at ff_hot, code 0, which is the weakest point. The attempts below were run
with ngspice on a copy of the osc run deck of `signoff sim`, with the four
values changed in it and the extracted wiring of the redrawn section kept. C2
is 21.4 um square and Rz 6.7 um long from attempt 1 on. Each cell gives the
frequency, the amplitude of I and the envelope growth. The ff_hot and ss_cold
columns of attempts 4 to 9 ran at 1.2 V, because the copied deck kept the
supply of the tt run, so they show only the trend at those corners.

| Attempt | C1 side | R1z (w=1u) | tt, 16 | ff_hot, 0 | ss_cold, 31 |
|---|---|---|---|---|---|
| 0 | 24 um (C2 22.2 um) | 10.8 um | 4.80 MHz, 93.2 mV, 0.00 % | | |
| 1 | 22.9 um | 10.8 um | 5.17 MHz, 92.5 mV, 0.00 % | | |
| 2 | 22.9 um | 16 um | 5.34 MHz, 84.0 mV, 0.00 % | | |
| 3 | 22.9 um | 22 um | 5.58 MHz, 71.3 mV, -0.01 % | | |
| 4 | 22.0 um | 22 um | 6.21 MHz, 49.7 mV, -0.15 % | 3.11 MHz, 13.2 mV, -6.09 % | 7.11 MHz, 37.4 mV, -0.81 % |
| 5 | 22.9 um | 30 um | 5.96 MHz, 45.5 mV, -0.77 % | 2.96 MHz, 26.4 mV, -2.47 % | |
| 6 | 22.9 um | 26 um | 5.76 MHz, 60.1 mV, -0.11 % | | 6.88 MHz, 35.6 mV, -1.52 % |
| 7 | 24 um | 26 um | 4.97 MHz, 89.4 mV, 0.01 % | 2.56 MHz, 83.7 mV, -0.01 % | 5.98 MHz, 59.6 mV, -0.12 % |
| 8 | 24 um | 30 um | 5.19 MHz, 77.2 mV, -0.02 % | 2.59 MHz, 77.7 mV, -0.02 % | |
| 9 | 23.4 um | 26 um | | 2.77 MHz, 59.3 mV, -0.12 % | 6.49 MHz, 46.1 mV, -0.59 % |

Attempt 10 was drawn with C1 23.4 um square, R1z 13 um long and 0.5 um wide
(about 6.8 kOhm, so it fits beside C1) and C2 21.4 um square, and run through
`signoff sim` at the corner's own supply. It gave 1.74, 5.44 and 8.96 MHz with
45.9, 71.9 and 64.8 mV at tt (codes 0, 16, 31), 2.87 MHz and 61.6 mV at ff_hot,
code 0, and 1.15 MHz with an envelope growth of -0.98 % at ss_cold, code 0. At
ss_cold, code 31 the loop ran at 6.09 MHz (45.8 mV), read from the waveform,
because the bench's probe ended before the fourth rise of I and gave no
figure. Attempt 11 is the drawn state: C1 23.3 um square (0.82 pF), R1z 16 um
at 0.5 um (8.3 kOhm), C2 21 um square (0.66 pF) and Rz unchanged. C1 over C2
is 1.23 in area and with the wiring on VC and I. A copy of its ss_cold run
with R1z 13 um and C2 20.6 um square gave 5.52 MHz and 73.2 mV at code 31.

## 4 Result

The kept sizes were drawn, extracted and run with `signoff sim
signoff/gauq.toml osc --corner CORNER --samples 0 --at code=N -j 1`. The
table gives the frequency, the quadrature error, the amplitude of I and the
envelope growth.

| Corner | Code 0 | Code 16 | Code 31 |
|---|---|---|---|
| tt | 1.73 MHz, 0.63 deg, 52.5 mV, -0.24 % | 5.62 MHz, 0.40 deg, 66.1 mV, -0.11 % | 9.69 MHz, 0.54 deg, 33.1 mV, -2.32 % |
| ss_cold | 1.14 MHz, 0.83 deg, 39.4 mV, -0.83 % | 3.74 MHz, 0.72 deg, 50.0 mV, -0.45 % | 6.38 MHz, 0.05 deg, 32.9 mV, -2.99 % |
| ff_hot | 2.87 MHz, 0.33 deg, 67.3 mV, -0.05 % | 7.99 MHz, 0.30 deg, 96.7 mV, 0.04 % | 13.78 MHz, 1.28 deg, 55.9 mV, 3.60 % |
| ss_hot | 2.05 MHz, 0.67 deg, 56.4 mV, -0.32 % | 6.15 MHz, 0.32 deg, 93.8 mV, 0.01 % | 9.93 MHz, 0.55 deg, 89.0 mV, 0.57 % |

The frequency limits hold at every corner (2.87 MHz at ff_hot, code 0, and
6.38 MHz at ss_cold, code 31). The loop decays at code 31 at tt and ss_cold,
where R1z takes too much of the section's gain, and attempt 10 kept those
points growing but left code 0 weak. R1z between 13 and 16 um, with C1 set
again for ff_hot and ss_cold at code 0, has not been run yet.
