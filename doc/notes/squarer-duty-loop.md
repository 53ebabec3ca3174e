# Duty-Locked Squarer, First to Third Cuts

## 1 Design tried

A duty-locked squarer was built as the fix for the offset of the mean-referenced squarer (note "Squarer Offset"), and simulated, but it is not in cells/squarer.spice. It compared a buffered IN against a reference node with a PMOS pair on an NMOS positive-feedback load of ratio 0.4, followed by a mirror stage and inverter and NOR outputs, with no latch. OUT and OUTB each fed a halving rhigh divider with cap_cmim (two 1.6 MOhm resistors, 0.62 pF, 0.5 us). A five-transistor transconductor of about 17 nA, with a 4 um by 4 um PMOS pair and a stacked 1 um by 3 um NMOS mirror, charged a 2.5 pF reference. While a timer made of a stack of VBC-copy devices ran (about 1.5 us after the bias arrived), a transmission gate held the comparator in unity feedback onto the reference. The load ratio of 0.4 let the macro's operating point converge with no .ic on the squarer.

## 2 Results

The squarer bench of that cut biased the squarers from iref and tdac, fed them around the real VREF through 10 kOhm and loaded them with sg13g2_inv_1 and 20 fF. At tt (`signoff sim signoff/gauq.toml squarer --corner tt --samples 0`, on that cut) it gave the figures below.

| Figure | tt | Budget |
|---|---|---|
| Mean delay, I and Q | 13.3, 13.4 ns | at most 5 ns |
| I-to-Q delay skew, no mismatch | 0.17 ns | at most 0.2 ns |
| Hysteresis difference | 0.25 mV | at most 0.5 mV |
| Buffer phase margin | 78.6 deg | at least 60 deg |
| Duty loop phase margin | at least 74.9 deg (no overshoot) | at least 60 deg |
| Settling after EN at 1 MHz | 9.0 us | at most 5 us |
| Supply, both squarers with iref and tdac | 35.2 uA | at most 25 uA |

Under mismatch, operating points of 24 of 30 seeds gave a duty error sigma of 1.49 % (0.98 % without one sample at 8.5 %) against 0.3 %, and a trip error sigma of 2.81 mV against 0.9 mV. The transconductor's 8 nA mirror devices set most of it. The bench's transient stalled at ss_cold and in mismatch samples at a 0.25 ns step.

In the whole macro, with the resized conveyor and the extracted all-pass section, osc gave spacings of 83.9 to 100.4 degrees at tt, code 16, and 83.6 to 92.5 degrees at ff_hot, code 0 (duty 51.2 %). The osc bench starts from the operating point with EN high, so the duty loop settles inside the measured cycles. With the first tdac (VREF 0.51 V at ff_hot) the transconductor's pair sources sat below the reference and the loop rested in a second state (duty 57 %). The present VREF of about 0.30 V at ff_hot removed that state.

## 3 Why it is not adopted yet

The delay, the settling and the supply miss their budgets, the bench stalls in CI's mismatch runs, and the osc spacings were no better than the mean-referenced squarer's. The next cut needs a transconductor whose sources stay above the reference and longer mirrors (offset), a low-swing stage in place of the rail-to-rail mirror output (delay), and an osc start with the duty loop already settled, since an osc run from EN would cost about three times the present CI time.

## 4 Second Cut

### 4.1 Design

The second cut keeps the mean-referenced latch comparator, its buffer and its two-section mean network, and adds a duty trim. Its netlist and bench are kept on the branch wt-squarer2, not in cells/squarer.spice or benches/squarer.sp. The comparator's reference input is now refc, which hangs from ref through a 750 kOhm rhigh (xrs). OUT and OUTB each drive a halving rhigh divider (two 1.2 MOhm), and a 0.25 pF cap_cmim across the two divider nodes filters their difference with 0.3 us. A PMOS pair of 4 um by 8 um on a 20 nA tail feeds NMOS diode loads of 4 um by 10 um with cross-coupled devices at 0.9 of their width, and a 0.5 pF cap_cmim across the two load nodes makes this first stage the loop's integrator. A second PMOS pair, whose tail has 1/12 of the buffer tail's W/L, puts the current difference into refc and takes the same difference out of ref through two matched sinks, so the trim drops across xrs alone and the mean network neither carries it nor sits inside the loop. The trim range is therefore bounded by the second tail, about +/-60 mV, and with no oscillation the mean network still sets ref. The operating point of the osc bench holds both divider nodes at VDD/4, so the trim starts at zero.

At the lowest frequencies the divider ripple (about +/-0.2 V at 1.1 MHz) overdrives the first stage, which lowers the loop gain where the duty is sampled most slowly and leaves full gain from about 5 MHz up.

### 4.2 Attempts

Each attempt below was simulated with `signoff sim` on one bench, one corner and no mismatch. Attempt 5 is the netlist kept on the branch.

| Attempt | Change | Figure |
|---|---|---|
| 1 | Trim current into refc through 800 kOhm, returning through the mean network, halving dividers of 2 MOhm with 0.75 pF to ground, 1.35 pF across the first stage | squarer bench, tt: duty 40.0 % (trip error -18.6 mV) 7 us after EN, still moving, because half of the trim passed the mean network's 0.12 MHz pole. osc tt code 16: spacing 83.4 to 97.8 deg |
| 2 | Trim into refc and out of ref across 1.5 MOhm, quarter dividers with 1 pF across, no capacitor across the first stage | 1.05 MHz, tt: duty rang between 36.3 % and 57.5 % with a period of about 3 us |
| 3 | Attempt 2 with 0.5 pF across the first stage | 1.05 MHz, tt: duty fell to 33 % at 4.7 us after EN and settled after about 8.5 us. osc tt code 16: 85.1 to 95.0 deg, 2 valid cycles. osc ss_cold code 0: 85.9 to 92.9 deg, 2 valid cycles, ringing with a period of about 5 us |
| 4 | Halving dividers with 0.5 pF across (0.6 us) | squarer bench, ss_cold: trim overshoot 31.9 % (37.5 deg). osc tt code 16: 86.6 to 94.5 deg |
| 5 | 0.25 pF across the dividers (0.3 us), xrs 750 kOhm with a 160 nA second tail | squarer bench, ss_cold: overshoot 0.8 % (71.4 deg). Whole-macro figures in 4.4 |
| 6 | Attempt 5 with 150 fF on refc against latch kickback | osc ff_hot code 31: 81.9 to 99.3 deg. osc tt code 16: 84.6 to 93.8 deg. Not kept |
| 7 | Attempt 6 with 0.25 pF across the first stage (twice the loop gain) | osc ff_hot code 31: 83.7 to 98.9 deg. osc tt code 16: 85.5 to 95.6 deg. Not kept |

### 4.3 Squarer Bench

The branch's benches/squarer.sp holds two squarers on one input, fed from the real VREF through 10 kOhm. Run 1 enables them at 1 us with a 60 mV sine at 1.05 MHz, reads the trip error of each period from its duty, and after eleven periods adds a 5 mV second harmonic in cosine phase. That harmonic moves the duty as a trip offset would and leaves the mean alone, so the overshoot of the trim (refc - ref) gives the loop's phase margin through the second-order relation. Run 2 reads the delays at 7.8 MHz from the operating point. The figures of attempt 5 are given in the table below (`signoff sim signoff/gauq.toml squarer --corner C --samples 0 -j 1`).

| Figure | tt | ss_cold | ff_hot | ss_hot | Row |
|---|---|---|---|---|---|
| supply_ua, both squarers, code 0 | 23.5 | 15.0 | 38.7 | 31.1 | |
| supply_top_ua, both squarers, code 31 | 29.7 | 21.0 | 45.6 | 37.0 | |
| off_current_na | 4.6 | 0.0 | 432 | 26.5 | |
| settle_us (0.9 mV) | 3.41 | 0.91 | 6.59 | 2.50 | squarer_settling, max 5 |
| trim_overshoot_pct | 0.9 | 0.7 | 5.6 | 2.6 | |
| trim_phase_margin_deg | 71.0 | 71.7 | 63.9 | 68.0 | squarer_stability, min 60 |
| duty_error_pct | -0.08 | -0.17 | -0.07 | -0.05 | squarer_duty, +/-0.3 |
| trip_offset_mv | -0.15 | -0.24 | -0.16 | -0.13 | |
| delay_ns | 9.04 | 11.61 | 7.36 | 7.87 | squarer_delay, max 5 |
| in_cap_ff | 5.1 | 4.9 | 5.4 | 5.1 | |

At ss_cold the trip error was within 0.9 mV in every window. The first run printed -1e6 for it, and the bench now gives one period (0.91 us) in that case, from a second run with the same other figures. At ff_hot the bench still drives code 0 at 1.1 MHz, where the macro runs at 2.8 MHz, so its settling figure is for a frequency that ff_hot never runs at that code. The supply at ff_hot was not broken down by branch. Attempt 7, with the smaller preamplifier load and mirror stage, gave delays of 5.98, 8.17 and 4.53 ns at tt, ss_cold and ff_hot, so attempt 8 trades about 3 ns of delay for matching.

A mismatch sample costs 50 to 105 s with run 2 alone (three samples at tt, `signoff sim signoff/gauq.toml squarer --corner tt --samples 3 --at full=0 -j 1`, with two to three simulations sharing the machine with other work), against 134 s for the mean-referenced squarer's bench. On attempt 8 these three samples gave a trip error sigma of 1.10 mV (row squarer_offset, max 0.9) and I-to-Q skews of 0.64, 0.51 and 0.26 ns (row squarer_skew, max 0.2). Attempt 7 gave 1.29 mV and 0.68, 0.72 and 0.07 ns.

### 5.4 Whole Macro

The osc bench was run once at each of five points on attempt 8 (`signoff sim signoff/gauq.toml osc --corner C --samples 0 --at code=N -j 1`, the tt figure from the nominal run of `--samples 3`, one or two runs at a time on a machine shared with other work). Main's figures are those of the CI run of commit c4baac2 and were not rerun. Their run times come from that run, in which eight benches ran at once. The table below gives both. The spacings are PH0 to PH90, PH90 to PH180, PH180 to PH270 and PH270 to PH0.

| Point | Design | spacing_deg | duty_pct | valid_cycles | env_growth_pct | freq_mhz | Run time |
|---|---|---|---|---|---|---|---|
| tt, code 16 | third cut | 93.0, 86.9, 94.2, 85.9 | 49.9, 50.1 | 9 | 0.05 | 5.40 | 67 s |
| tt, code 16 | main | 86.6, 88.4, 100.2, 84.8 | 48.5, 52.2 | 0 | 0.08 | 5.45 | 84 s |
| ss_cold, code 0 | third cut | 92.1, 88.8, 92.2, 86.9 | 50.2, 50.2 | 10 | -0.41 | 1.12 | 131 s |
| ss_cold, code 0 | main | 89.4, 91.8, 95.6, 83.2 | 50.3, 52.0 | 0 | -0.51 | 1.14 | 124 s |
| ss_cold, code 31 | third cut | 92.9, 89.0, 92.0, 86.0 | 50.3, 50.1 | 7 | -0.82 | 6.14 | 64 s |
| ss_cold, code 31 | main | 89.5, 90.1, 96.1, 84.3 | 49.7, 51.5 | 0 | -0.67 | 6.18 | 81 s |
| ff_hot, code 31 | third cut | 90.6, 88.1, 94.5, 86.8 | 49.5, 50.4 | 5 | 2.96 | 12.53 | 48 s |
| ff_hot, code 31 | main | 86.5, 86.6, 99.0, 87.9 | 48.0, 51.4 | 0 | 3.01 | 12.63 | 55 s |
| ss_hot, code 16 | third cut | 93.6, 86.8, 94.1, 85.5 | 49.9, 50.0 | 9 | 0.01 | 5.95 | 58 s |
| ss_hot, code 16 | main | 89.4, 89.0, 97.8, 83.8 | 49.4, 51.7 | 0 | 0.02 | 6.02 | 87 s |

Every mean spacing of the five runs lies within 85 to 95 degrees, and no run reported "timestep too small". Attempt 7 gave mean spacings within 0.8 degrees of these at the same five points, but one valid cycle at ss_hot, code 16, and none at ff_hot, code 31. The power at tt, code 16, is 249.5 uW against 235.8 uW for main. At ss_cold, code 0, and ff_hot, code 31, the single-cycle spacings of attempt 7 were steady from the fourth cycle after the kick.

What remains is a lag of Q's edges against I's of 3.5 to 4.2 degrees, which moves the first and third spacings up and the other two down. Of this, 2.9 degrees at tt and 3.2 degrees at ss_hot are in the analog waveforms themselves (attempt 7): the centre of Q's half-cycle above its mean lags that of I by 92.9 and 93.2 degrees, while the fundamental's quadrature error is 0.2 and 0.3 degrees (odd harmonics of Q, design review finding R17). The rest is the squarer's longer delay on Q's smaller amplitude (0.4 ns at ss_hot, about 0.9 degrees). At ff_hot, code 31, the third spacing is close to 95 degrees because I's duty rests at 49.5 %. The cause of that residue was not examined.

### 5.5 Mismatch

Three fixed-seed samples of osc at tt, code 16 (`signoff sim signoff/gauq.toml osc --corner tt --samples 3 --at code=16 -j 1`, and `-j 2` for attempt 8) gave the spacings below. Main gave 12.0 to 165.6 degrees over 30 samples in CI.

| Sample | Attempt | spacing_deg | duty_pct (I, Q) | valid_cycles |
|---|---|---|---|---|
| 1 | 7 | 91.4, 89.1, 94.7, 84.8 | 50.0, 50.9 | 1 |
| 2 | 7 | 85.3, 98.0, 80.3, 96.3 | 50.8, 49.4 | 0 |
| 3 | 7 | 90.7, 92.4, 91.9, 84.9 | 50.7, 51.1 | 1 |
| 1 | 8 | 91.9, 89.6, 94.3, 84.2 | 50.3, 50.9 | 0 |
| 2 | 8 | 89.4, 92.9, 86.2, 91.6 | 50.5, 49.6 | 10 |
| 3 | 8 | 90.7, 92.9, 91.5, 84.9 | 50.8, 51.1 | 0 |

The trim removes the offsets, but not the change of delay that mismatch brings. In sample 2 of attempt 7 the I squarer's mean delay was 11.1 ns (9.4 ns rise, 12.9 ns fall) against 6.2 ns for Q, about 10 degrees at 5.4 MHz, while the analog waveforms were as in the nominal run (Q's centre 92.5 degrees behind I's). The preamplifier loads of 0.5 um by 0.25 um have about 11 mV of threshold sigma each. A likely cause is that the trim pair then feeds the two load nodes with unequal currents, which slows one edge of the mirror stage. This was not checked beyond the result of attempt 8, whose larger devices bring that sample inside 85 to 95 degrees. Samples 1 and 3 still fall to 84.2 and 84.9 degrees, because Q's duty rests at 50.9 to 51.1 %, so the loop leaves up to 1 % under mismatch. Its source was not found.

### 5.6 Start-Up

One startup run at tt, code 0 (`signoff sim signoff/gauq.toml startup --corner tt --samples 0 --at code=0 -j 1`) gave valid phases 4.64 us after EN on attempt 8 (187 s), as on attempt 7 (255 s). Main gave no run of valid cycles at that point. No other corner was run.

### 5.7 Status

The third cut brings every mean spacing of the five osc runs inside 85 to 95 degrees, with the duties within 49.5 to 50.4 %, where main spans 83.2 to 100.2 degrees. The function row's eight valid cycles are now met at tt and ss_hot, code 16. The operating point converges with no initial state, and no run stopped with "timestep too small". It is proposed in place of the mean-referenced squarer. Open are the delay (7.4 to 11.6 ns against 5), the bench's settling at ff_hot (6.59 us against 5), the trip error sigma (1.10 mV over three samples) and skew (up to 0.64 ns) under mismatch, the duty of up to 51.1 % that the loop leaves under mismatch, and the lag of Q's edges by 3.5 to 4.2 degrees, which leaves two of three mismatch samples at 84.2 and 84.9 degrees.

### 5.8 Q's Lag, Pump Current and the Operating Point in the Macro

The third cut was merged with the all-pass section whose lead zero is a follower slice (note "Loop Gain at ff with Slow Passives"). The amplitude of I rose from 76 to 92 mV at tt, code 16, and to 138 mV at ff_hot, code 16. With it, osc at tt, code 16, gave 93.5, 85.9, 95.4 and 85.2 degrees, with Q's edges 4.4 degrees behind I's, and I's duty rested at 48.9 % at ff_hot, code 16, because the pump's correction per cycle falls with the amplitude. The osc operating point also failed at ss_cold, codes 0 and 6, with gmin and source stepping in either order.

Q's lag is cancelled by interpolation. A fifth device on the preamplifier's IN side takes the other phase on a new AUX input, so the comparator sees I plus a small part of Q, which delays I's edges by a fixed angle at every code and frequency. A matching device on the REF side keeps the pair symmetric. Each run below is one `signoff sim signoff/gauq.toml osc --corner C --samples 0 --at code=N -j 1` on a copy of the merged netlist. The spacings are given as the four values in order.

| Attempt | Change | tt, code 16 | ss_hot, code 16 | ff_hot, code 16 | ss_cold, code 31 |
|---|---|---|---|---|---|
| 0 | merged, no AUX | 93.5, 85.9, 95.4, 85.2 | 94.4, 85.3, 95.7, 84.6 | 91.4, 85.1, 97.2, 86.2 | 93.6, 88.2, 92.7, 85.5 |
| 1 | AUX 0.15u/1u in both squarers (I takes Q, Q takes I) | 86.0, 93.4, 87.6, 93.0 | 88.9, 91.0, 89.8, 90.3 | 83.0, 93.5, 87.6, 95.9 | |
| 2 | Input pair 28 fingers of 0.15u/0.5u, AUX one such finger, both squarers | 86.9, 91.9, 89.1, 92.1 | 88.2, 91.0, 89.7, 91.1 | 84.1, 90.9, 90.7, 94.2 | |
| 3 | Attempt 2 with AUX in I's squarer only | 90.9, 87.7, 93.9, 87.4 | 91.3, 87.8, 93.3, 87.6 | 88.7, 86.3, 96.9, 88.2 | 91.4, 91.0, 90.0, 87.6 |
| 4 | Attempt 3 with the pump mirror at 1.5 times | 91.4, 87.9, 93.4, 87.3 | 92.1, 87.9, 93.0, 87.1 | 90.1, 86.9, 95.2, 87.8 | op failed |
| 5 | Input pair 14 fingers (2.1u/0.5u), AUX 0.15u/1u in I's squarer only, pump at 1.5 times, transient operating point as fallback | 91.2, 88.4, 92.7, 87.7 | 92.1, 87.7, 93.0, 87.1 | 90.7, 87.1, 94.6, 87.6 | 90.0, 90.8, 90.0, 89.2 |

Attempt 1 overcorrected by about twice the estimate, because the 0.15 um device is relatively stronger than its W/L (narrow-width effect) and the ratio moved with the corner (5.6 to 9 degrees). Fingers of one width make the ratio follow geometry (attempt 2). The 28-finger pair doubled the capacitance on I and Q, and at ss_cold, code 31, the loop's envelope then fell by 1.17 % a cycle. Attempt 5 keeps the pair's 2 fF. Its AUX device is twice the finger's length, so its share is about 1/28 by W/L and less certain than attempt 2's. The 1.5 times pump current brought I's duty at ff_hot, code 16, from 48.5 % to 49.1 to 49.3 %. Attempt 5 also gave ss_cold codes 2 and 6 at 88.5 to 92.0 and 88.3 to 91.5 degrees with 9 and 10 valid cycles, and ff_hot, code 31, at 87.8 to 94.0 degrees. Attempt 5 is the netlist in cells/squarer.spice.

The operating point of the macro with both duty loops balanced at mid-rail is a high-gain state. Gmin and source stepping failed at ss_cold, codes 0 and 6, in either order, and with larger iteration limits. osc and spectrum now set `optran 1 1 1 1n 4u 2u`, so that when stepping fails the transient operating point ramps the supplies over 2 us with a 1 ns step; that converged at code 6. Where stepping converges nothing changes.

The clean-clone CI run of commit 24d72ff (attempt 5 in the macro) put every spacing at tt, ss_cold and ss_hot inside 85 to 95 degrees, at every code. At ff_hot the third spacing reached 95.0 to 95.7 degrees at the low codes. The duty of PH0 there (code 4, read cycle by cycle from that run's waveforms) rose from 42.9 % after the kick to 48.9 % within 2.5 us and then stayed at 48.7 to 48.9 %, while PH90 stayed at 50.8 %. The loop has therefore settled, and the residue is the loop's own: the lossy integrator keeps about 3 % of its diode conductance, so a trim held against a large offset needs a standing duty error, and at ff_hot the amplitude (138 mV) and the even-order asymmetry are largest while the pump current at the low codes is smallest (6 units at code 0). The 1.5 times pump current of attempt 4 halved it. A higher cross-coupled ratio or a larger base current of the pump are the next steps; both lower the margin (the first against latching under mismatch, the second the loop's phase margin at ss_cold), and neither has been tried.
