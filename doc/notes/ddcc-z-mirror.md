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

Attempts 4 to 10 were single `signoff sim` runs (attempt 10a on plain ngspice copies of the benches) of the zmirror, ddcc_loop, ddcc_dc and osc benches on conveyor netlists that were not kept, so those netlists are not in the repository.

| Attempt | Change | Figures |
|---|---|---|
| 1 | 3u/0.3u pair (first cut) | σ(αz) 6.3 % and 3.4 % at tt, codes 0 and 31 (30 samples), phase -0.6 and -2.9 degrees at codes 0 and 31 |
| 2 | 3u/2u pair, about seven times the area | phase -5.6 degrees at code 0 (1.7 MHz) and -15.7 degrees at code 31 (9.6 MHz), tt |
| 3 | 5u/3u pair driven by an NMOS follower (4u/0.3u) biased at four times the tuning current by sink slices on TB and T0 to T4 | αz 0.86 and 0.90, phase -2.4 and -8.2 degrees at codes 0 and 31, tt; -2.0 to -9.3 degrees over the four corners |
| 4 | NMOS follower from D on the pair's gates, sink slices at four units a tuning unit; pairs from 1.5u/10u to 20u/2u with followers from 1u/4u to 8u/2u (zmirror and a DC copy of it, tt and ss_cold) | A weak-inversion pair has a Vsg near 0.4 V, below the follower's Vgs of 0.35 to 0.87 V with body effect, so the diode falls into triode (Vds - Vdsat -31 to -413 mV): αz 0.64 to 0.94, phase -4 to -28 degrees. A pair strong enough to keep the diode saturated has gm/I of only 2.3 to 7 at code 31. D then swings three to six times more, the X follower's drain conductance raises Rx, and the estimated running frequency at tt, code 31 falls from 10.45 MHz to 5.9 to 8.4 MHz. The D loop peaks by 2 to 31 |
| 5 | Unity-gain buffer from D to the pair's common gate DG (NMOS pair 4u/1u into a PMOS mirror 2u/0.5u, tail slices at four units a tuning unit), pair 20u/2u, 40 µm² a device | σ(αz) 1.70 % at code 0 and 0.90 % at code 31 (zmirror, tt, 30 samples); phase -0.60 and -2.75 degrees, running frequency as the first cut; the D loop peaks by 4.6 to 10 |
| 6 | As 5, pair 12u/6u | gm/I 8.7 at code 31, so the estimated running frequency at code 31 falls to 9.77 MHz at tt and 7.03 MHz at ss_cold (first cut 10.45 and 7.54 MHz), which tune_high at ss_cold cannot take. Not kept |
| 7 | As 6, with 300, 600 or 1000 fF from D to DG to damp the D loop | the peaking rises to 3.5 to 32 and the phase at code 31 reaches -26 to -106 degrees. Not kept |
| 8 | As 5, pair 30u/3u, 90 µm² a device | σ(αz) 1.48 % at code 0 and 0.85 % at code 31 (zmirror, tt, 30 samples). Phase over the four corners -0.92 to -1.21 degrees at code 0, -1.82 to -2.60 at code 16 and -2.68 to -4.19 at code 31 (first cut -0.48 to -0.70 and -2.51 to -3.15). D stays 368 mV above X at ss_cold and 295 mV at ss_hot, code 31, and power at tt, code 16 rises from 266 to 317 µW. ddcc_loop reads -286 and -289 degrees at ss_hot and ff_hot, code 31, and osc on the section's schematic gave no valid cycle at codes 0, 16 and 31 at any corner (tt, code 0: 1.60 MHz at 3.2 mV; tt, code 31: no operating point), because the D loop, which peaks by 2.2 to 4.2 in zmirror, is not damped inside the macro. Not kept |
| 9 | As 8, pair 60u/6u, 360 µm² a device; the same pair behind an ideal buffer | σ(αz) 1.30 % and 1.2 to 1.3 % at code 0 (zmirror, tt, 30 samples): a floor outside the pair, section 4 |
| 10a | Slices of a 0.5u/5u PMOS unit (gm/I 12.2) at one current density, switched by the code like the follower slices, every gate on DG behind the buffer of attempt 8 with its tail at 8 or 14 sink units a tuning unit | σ(αz) 0.0074 at code 0 and 0.0034 at code 31 (tt, 30 samples, corrected bench of section 4). The slice gates put 1.32 pF on DG at every code, and αz peaks by 22 dB at code 0. With 250 to 400 fF added on D the peaking goes, but the lag reaches -24 to -48 degrees. Not kept |
| 10b | Fixed 15u/2u pair (30 µm² a device) behind the buffer, tail 150 units on TB plus 6.5 a tuning unit; variants with 60 and 120 fF on D and with two and three times the tail | σ(αz) 0.0129 at code 0 and 0.0072 at code 31 (zmirror, tt, 30 samples, corrected bench). αz 1.047 against the first cut's 1.139, so osc on the section's schematic ran 9 % slow at code 0 (16 % at ff_hot). ddcc_loop fell to 43.7 to 54.9 degrees at code 31, and at tt, codes 16 and 31 the macro oscillated near 60 MHz. With 120 fF on D it ran at all three codes at tt but 32 % slow at code 0, with 6.4 to 9.2 degrees of quadrature error and 452 µW at code 16. Two and three times the tail moved the peaking at code 31 only from 10.6 to 8.0 dB. Not kept |

A σ of 2 % at code 0 needs about 6 µm² per device at a W/L that still leaves D 0.1 V above X at code 31. The gate and switch capacitance on D then puts the mirror's pole near 17 MHz at code 0 and 34 MHz at code 31 (attempt 2). The lag does not stay constant over the code, because the switches' fixed capacitance on D does not scale with the current, so neither a fixed lead zero nor one that scales with the current cancels it. By a hand estimate, mirror slices at one current density give a pole that stays fixed near 25 MHz at typical and near 14 MHz at ss_cold, where the running frequency reaches 6.2 MHz at code 31.

## 3 Limit of a plain mirror

For a mirror device pair, σ(αz) falls as (gm/I)/sqrt(WL), while the pole gm/C falls as WL grows. At a fixed σ the pole is then proportional to the current through the pair divided by gm/I. With the 0.1 µA tuning unit and σ ≤ 2 % at code 0, the pole stays below about 25 MHz at typical for any size of plain PMOS mirror, and the D headroom at code 31 keeps gm/I above about 8 per volt.

A buffered mirror takes the pair's gate capacitance off D. An NMOS follower from D drives the common gate of xzd and xzm, so the pair can be sized for matching alone (about 15 µm² per device in weak inversion). D then carries only the switches and follower drains (about 25 fF), and its loop closes at gm(xzd)/C_D, near 95 MHz at code 0. The follower's own pole on the pair's gates (about 120 fF) must stay above that at every code, so its bias has to scale with the code as well, for example sink slices on the T lines at four times the tuning current (about 50 µW more at typical, code 16). Both poles then scale with the code, which leaves a lag of a few degrees that is constant in angle. Attempt 3 tried this arrangement with one set of sizes. Its lag came out larger than that of the first-cut pair and still grew with the code, so the follower and the D node need a closer study. The arrangement changes the conveyor's Z output, so it needs the same review as any other change of the architecture. The first-cut pair is kept until then.

## 4 The bench's DC condition

The zmirror bench divides the Z current by the current in the conveyor's X terminal. Part of that current is the signal lost in the conveyor's own X sinks, gds(sink) times the swing of X, and X is held by the load conveyor's follower, so the reading carries a term gds(X sinks)/gm(load follower). A copy of the bench that printed this term on its own (tt, code 0, 30 samples, the pair of attempt 8) gave 1.27 to 6.77 % with σ 1.40 %, where the pair's own gain ratio had σ 0.73 %. The term spreads with the DC split of the junction current between the two conveyors: with both inputs held at VREF, the follower under test carried 0.15 to 1.52 times its sink current at code 0, because the two conveyors' offsets differ (the 0.9u/0.15u base follower alone has a threshold σ of 10.6 mV).

In the loop the Z node of ddcc2 (C1) and of ddcc5 (C2) is a capacitor node, so its DC current is zero, and the follower carries the Z sink current over αz whatever the offsets. An operating point of the whole macro with EN high (tt, code 0, 30 samples, schematic section) gave 0.72 to 1.14 for ddcc2 and ddcc5. The bench now offsets the conveyor's input at DC by secant steps until its Z current is below 10 pA (it prints z_residual_na and y_offset_mv), and the follower then carries 0.81 to 1.03. The AC measurement is unchanged. The table below compares the two conditions on the same netlists (tt, 30 samples).

| Pair | Code | σ(αz), inputs at VREF | σ(αz), Z current nulled |
|---|---|---|---|
| First cut 3u/0.3u | 0 | 0.063 | 0.0598 |
| First cut 3u/0.3u | 31 | 0.034 | 0.0323 |
| Attempt 8, 30u/3u behind the buffer | 0 | 0.0148 | 0.0058 |
| Attempt 10b, 15u/2u behind the buffer | 0 | 0.0265 | 0.0129 |
| Attempt 10b | 31 | 0.0182 | 0.0072 |

The first cut's own mismatch dominates its figure, and the correction moves it little. With the first cut the nulled bench gives 0.1 to 0.25 degree more lag than before and a running frequency about 1 % lower. The row's figures are from `signoff sim signoff/gauq.toml zmirror --corner tt --samples 30 --at code=0,31` on the present conveyor (0.0598 and 0.0323).

The loop's DC split still spreads (σ 0.08 to 0.11 of the sink current over the samples above), and two weak-inversion followers in series have Rx2 + Rx3 proportional to 1/I_a + 1/I_b, so the follower offsets reach the running frequency and the amplitude through Rx as well as through αz. No run has yet separated the two in the 30 samples of the osc bench.

## 5 Pole of the first-cut pair

The first-cut pair stays in the conveyor, so its pole is the one the loop carries. The table below gives its lag at the running frequency that the bench estimates, from single nominal runs of the zmirror bench at codes 0, 16 and 31 (`signoff sim signoff/gauq.toml zmirror --samples 0 --at code=0,16,31`, conveyor and bench of commit 40b9db1, inputs at VREF). The bench of section 4 reads 0.1 to 0.25 degree more lag at every corner.

| Corner | Code 0 | Code 16 | Code 31 | Delay at code 31 |
|---|---|---|---|---|
| tt | -0.57 deg at 1.75 MHz | -1.70 deg at 6.29 MHz | -2.87 deg at 10.45 MHz | 0.76 ns |
| ss_cold | -0.48 deg at 1.26 MHz | -1.47 deg at 4.53 MHz | -2.51 deg at 7.54 MHz | 0.93 ns |
| ff_hot | -0.70 deg at 2.65 MHz | -1.92 deg at 8.50 MHz | -3.15 deg at 13.85 MHz | 0.63 ns |
| ss_hot | -0.59 deg at 1.92 MHz | -1.73 deg at 6.76 MHz | -2.84 deg at 11.13 MHz | 0.71 ns |

The lag grows in proportion to the frequency, so the small pair behaves as a delay of 0.6 to 1.1 ns at every code (0.90 ns at tt, code 0, and 1.06 ns at ss_cold, code 0). A fixed lead cancels a fixed delay, and the integrator's lead zero (R_z C2 = 1.2 ns) takes this delay together with ddcc4's lag. The quadrature row, which holds the sum, gave 0.01 to 1.60 degrees in the runs from EN listed in the note "Whole-Macro Simulation", section "Operating Point with EN Low"), within the plan's 2 degrees. A zero that tracks the code is needed only for a large pair whose pole scales with the current, as in attempts 2 and 3.

## 6 What a buffered pair would cost

A hand estimate, not simulated, sizes the buffer that attempts 5 to 8 lacked. With the pair's gates buffered, the D node closes a loop at gm(xzd)/C_D, and the buffer, which drives the pair's gates (about 0.5 pF for 90 µm² devices), must be at least twice as fast for 60 degrees of margin. Capacitance added on D can hold that loop near 20 times the running frequency, where its lag is about 3 degrees. The buffer's transconductance is then about 2π · 40 f · 0.5 pF, or 1.4 mS at 11 MHz, about 50 µA of weak-inversion tail current in each of five conveyors at code 31 and 30 µA at code 16. At tt, code 16 that is about 180 µW more than the 256 µW of the first cut, within the plan's 450 µW. The tail has to follow the code, the D node's added capacitance has to scale with it too, and the pair's layout has to be redrawn in the all-pass section. Attempt 10 tried it and found the pair's own transit frequency to be the limit (section 7).

## 7 Limit of a matched pair

Attempt 10 shows why no buffered pair met the row and the loop together. The pair's transit frequency at a given σ(αz) is

f_T = gm / (2π Cgg) = I σ² / (2π c_g (gm/I) (3.1 mV·µm)²)

where c_g is the gate capacitance per area, which rises with the inversion level (2.5 fF/µm² at gm/I of 30 and 7.1 fF/µm² at 12, PMOS units at 0.1 µA, tt). At code 0 (0.6 µA) and σ = 1 % this gives 10 to 14 MHz over the gm/I of 10 to 30 that the D headroom allows, against 1.75 MHz of running frequency at tt. A buffer takes the pair's gate capacitance off D but not the pair's own transit, so the loop around D can be neither damped nor much faster than f_T: the 15u/2u pair of attempt 10b has an f_T of 18.5 MHz at code 0 and 44 MHz at code 31, 10.6 and 4.3 times the running frequency. A bias current added at D and Z would raise f_T, but the pair's ratio error would then apply to that bias as a DC current at Z, which moves Rx2 and Rx5 by more than the gain error it removes. Strong inversion is ruled out by D, which sits a pair Vsg below VDD and must stay 0.1 V above X at 1.08 V.

Within the power the plan allows, σ(αz) of 1.2 % therefore cannot be had from a mirror at the tuning current with the D loop damped and its lag near the first cut's. The row stays in signoff/pending with the first cut's figures. Meeting the loop budget under mismatch needs another way to hold ρ, for example a ratio that does not rest on two conveyors' mirrors.

