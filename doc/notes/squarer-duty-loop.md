# Duty-Locked Squarer, First and Second Cuts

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

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| supply_ua, both squarers | 16.4 | 9.8 | 26.3 | |
| off_current_na | 0.83 | -0.02 | 88.8 | |
| settle_us (0.9 mV) | 8.8 | not settled at 9.3 | not settled at 9.3 | squarer_settling, max 5 |
| duty_error_pct after 10.5 us | -0.61 | -4.10 | 1.42 | squarer_duty, +/-0.3 |
| trip_offset_mv after 10.5 us | -1.15 | -7.71 | 2.68 | |
| trim_overshoot_pct | 15.8 | 0.8 | 1.2 | |
| trim_phase_margin_deg | 52.3 | 71.4 | 70.4 | squarer_stability, min 60 |
| delay_ns | 13.0 (13.1 with the present edge search) | 18.5 | 10.1 | squarer_delay, max 5 |
| in_cap_ff | 3.0 | | 3.3 | |

Thirty fixed-seed mismatch samples at tt (`signoff sim signoff/gauq.toml squarer --corner tt --samples 30 -j 2`, 62 minutes on a shared machine) gave the figures below, pooled over both squarers of each sample (60 values). They were read after 10.5 us, before the loop had settled in most samples, so they include the nominal -0.6 % of unsettled duty.

| Figure | Mean | Sigma | Range | Budget |
|---|---|---|---|---|
| duty_error_pct | -0.64 | 0.66 | -3.09 to 1.53 | sigma 0.3 |
| trip_offset_mv | -1.20 | 1.25 | -5.81 to 2.89 | sigma 0.9 |
| trim_phase_margin_deg (I squarer) | | 6.8 | 27.7 to 68.6 | at least 60 |
| supply_ua, both squarers | | 1.11 | 14.9 to 19.0 | |

The trip error sigma fell from 15.6 mV (note "Squarer Offset") to 1.25 mV. In that run the two statistic rows gave no value, because the bench printed both squarers' duty and trip figures under one name and a statistic takes one value a sample. The branch's bench now prints the Q squarer's under duty_error_q_pct and trip_offset_q_mv, and has not been rerun under mismatch since. The I-to-Q skew of the same run (0.30 to 49.3 ns) is not a valid figure: at 7.8 MHz the untrimmed offset put some output edges ahead of their input crossing, and the measure took the next period's edge. Taken modulo the period, the skew still had a median of 2.6 ns and a maximum of 14.8 ns, because the delay depends on the overdrive that the untrimmed offset leaves. The branch's bench now searches each output edge from a quarter period before its input crossing. The skew budget needs the delays read after the trim has settled.

The reference starts from VSS when EN rises, so the duty stays at 100 % for 2.8 us at tt and 3.8 us at ss_cold while the mean network charges. The trim winds up to its limit in that time and its recovery, at the first stage's slew rate, sets the settling time. At ss_cold the loop is still settling when the step is applied, so its phase margin there is approximate.

### 4.4 Whole Macro

The osc bench was run once at each of four points on attempt 5 and on main at commit 171afea (`signoff sim signoff/gauq.toml osc --corner C --samples 0 --at code=N -j 1`). The table below gives both. Main's tt figure is the one recorded for that commit and was not rerun.

| Point | Design | spacing_deg | duty_pct | valid_cycles | env_growth_pct | freq_mhz | Run time |
|---|---|---|---|---|---|---|---|
| tt, code 16 | attempt 5 | 92.7, 89.0, 93.1, 85.2 | 50.3, 50.3 | 0 | -0.05 | 5.44 | 137 s |
| tt, code 16 | main | 84.8 to 99.8 | | | | | |
| ss_cold, code 0 | attempt 5 | 92.6, 88.1, 92.3, 87.0 | 50.1, 50.2 | 7 | -1.28 | 1.13 | 262 s |
| ss_cold, code 0 | main | 90.3, 92.4, 94.6, 82.7 | 50.7, 51.9 | 0 | -1.29 | 1.13 | 297 s |
| ff_hot, code 31 | attempt 5 | 86.3, 92.7, 99.3, 81.6 | 49.5, 52.9 | 0 | 4.54 | 12.75 | 113 s |
| ff_hot, code 31 | main | 86.9, 86.9, 98.7, 87.5 | 48.2, 51.4 | 0 | 4.57 | 12.75 | 121 s |
| ss_hot, code 16 | attempt 5 | 90.8, 89.1, 96.0, 84.2 | 49.8, 51.1 | 0 | 0.07 | 6.01 | 151 s |
| ss_hot, code 16 | main | 88.8, 88.7, 98.3, 84.2 | 49.2, 51.8 | 0 | 0.08 | 6.01 | 138 s |

The trim settles within the run only at ss_cold, code 0, where the run is about 10 us long. At tt the osc record holds 13 cycles (2.5 us). A copy of the osc deck that ran four times longer and saved the trim nodes (kept outside the project) showed the trim still moving until about 4.5 us. Over the 15 cycles after that the duties stayed within 49.6 to 50.7 %, the mean spacings were 93.3, 87.0, 93.8 and 85.9 deg, and single cycles ranged from 84.8 to 95.4 deg. What remains is a lag of Q's two edges by about 3.5 deg against I's, which no duty loop can remove, because it moves both edges of Q together (Q's odd harmonics and its longer comparator delay at the smaller amplitude). At ff_hot, code 31, the first cycles after the kick leave both duties at 56 to 58 %, where main's return to 49 to 50 % within a cycle, and the trim has only about 1 us to pull them back. The cause of that start was not found. A likely one is the difference that the divider capacitor collects between release and the first flip, while OUT and OUTB are static, which the first stage then integrates for about 0.3 us. It was not tested.

### 4.5 Status

The trim removes the duty error where it has time to settle: at ss_cold, code 0, the spacings fell from 82.7 to 94.6 deg to 87.0 to 92.6 deg. The osc runs of the other corners are too short for any loop that keeps 60 deg of margin at 1.1 MHz, and ff_hot at code 31 is worse than main's. The cut is therefore not adopted in its present form. Delay, settling after EN, the supply at ff_hot, the skew and the phase margin at tt also miss their budgets. Under mismatch the trip error sigma is 1.25 mV, twelve times lower than the mean-referenced squarer's, but still above 0.9 mV. No mismatch osc run was made.
