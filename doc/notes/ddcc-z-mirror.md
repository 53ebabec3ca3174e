# Z mirror matching and pole

The Z output copies the follower current with a PMOS diode (xzd) and a mirror device (xzm), both 3u/0.3u. Their gain αz sets the excess gain ρ of the loop, so a mismatch between the two devices moves ρ. With 0.6 µA through the pair at code 0 the devices run in weak inversion, where gm/I is near its largest, and a threshold mismatch of a few millivolts becomes a gain error of several percent.

## 1 Measured gain

The zmirror bench drives one conveyor as ddcc5 of the integrator and divides its Z current by its X current. The table below gives the figures at 10 kHz and the phase at the running frequency that the bench estimates from the two X resistances and the loop capacitors.

| Run | Code | αz | σ(αz) | Phase at the running frequency |
|---|---|---|---|---|
| zmirror, tt, 30 samples | 0 | 1.00 to 1.24 | 0.063 | -1.9 to 0.2 degrees |
| zmirror, tt, 30 samples | 31 | 1.03 to 1.16 | 0.034 | -4.0 to -1.4 degrees |
| zmirror, tt | 0 | 1.141 | | -0.57 degrees at 1.75 MHz |
| zmirror, tt | 31 | 1.097 | | -2.87 degrees at 10.4 MHz |
| zmirror, ss_cold | 31 | 1.103 | | -2.51 degrees at 7.5 MHz |
| zmirror, ff_hot | 31 | 1.094 | | -3.15 degrees at 13.8 MHz |

αz is above 1 because xzm has its drain at VREF and xzd at D, about 0.45 V higher, and the short devices follow the drain voltage. The same offset appears in ddcc2 and ddcc5, whose Z nodes both sit near VREF, so it cancels in ρ.

## 2 Attempts

| Attempt | Change | Figures |
|---|---|---|
| 1 | 3u/0.3u pair (first cut) | σ(αz) 6.3 % and 3.4 % at tt, codes 0 and 31 (30 samples), phase -0.6 and -2.9 degrees at codes 0 and 31 |
| 2 | 3u/2u pair, about seven times the area | phase -5.6 degrees at code 0 (1.7 MHz) and -15.7 degrees at code 31 (9.6 MHz), tt |
| 3 | 5u/3u pair driven by an NMOS follower (4u/0.3u) biased at four times the tuning current by sink slices on TB and T0 to T4 | αz 0.86 and 0.90, phase -2.4 and -8.2 degrees at codes 0 and 31, tt; -2.0 to -9.3 degrees over the four corners |

A σ of 2 % at code 0 needs about 6 µm² per device at a W/L that still leaves D 0.1 V above X at code 31. The gate and switch capacitance on D then puts the mirror's pole near 17 MHz at code 0 and 34 MHz at code 31 (attempt 2). The lag does not stay constant over the code, because the switches' fixed capacitance on D does not scale with the current, so neither a fixed lead zero nor one that scales with the current cancels it. By a hand estimate, mirror slices at one current density give a pole that stays fixed near 25 MHz at typical and near 14 MHz at ss_cold, where the running frequency reaches 6.2 MHz at code 31.

## 3 Limit of a plain mirror

For a mirror device pair, σ(αz) falls as (gm/I)/sqrt(WL), while the pole gm/C falls as WL grows. At a fixed σ the pole is then proportional to the current through the pair divided by gm/I. With the 0.1 µA tuning unit and σ ≤ 2 % at code 0, the pole stays below about 25 MHz at typical for any size of plain PMOS mirror, and the D headroom at code 31 keeps gm/I above about 8 per volt.

A buffered mirror takes the pair's gate capacitance off D. An NMOS follower from D drives the common gate of xzd and xzm, so the pair can be sized for matching alone (about 15 µm² per device in weak inversion). D then carries only the switches and follower drains (about 25 fF), and its loop closes at gm(xzd)/C_D, near 95 MHz at code 0. The follower's own pole on the pair's gates (about 120 fF) must stay above that at every code, so its bias has to scale with the code as well, for example sink slices on the T lines at four times the tuning current (about 50 µW more at typical, code 16). Both poles then scale with the code, which leaves a lag of a few degrees that is constant in angle. Attempt 3 tried this arrangement with one set of sizes. Its lag came out larger than that of the first-cut pair and still grew with the code, so the follower and the D node need a closer study. The arrangement changes the conveyor's Z output, so it needs the same review as any other change of the architecture. The first-cut pair is kept until then.
