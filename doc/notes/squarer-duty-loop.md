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

## 5 Third Cut

### 5.1 Design

The third cut is the netlist in cells/squarer.spice. It has no latch and no mean network. A PMOS pair (2 um by 0.5 um, 2 uA tail) compares IN with VREF, which is now a port of the squarer, and drives an NMOS diode load (1 um by 0.5 um) with cross-coupled devices at 0.75 of its width. A mirror stage (3 um by 0.5 um) turns the load currents into a rail-to-rail node, and one inverter feeds the OUTB NOR gate while a second feeds the OUT NOR gate, so OUT and OUTB both follow one node. A trim pair (4 um by 1 um, 2 uA tail) sits in parallel with the input pair and moves the threshold.

OUT and OUTB steer a PMOS pump current into a lossy integrator made of NMOS diodes (3 um by 10 um) with cross-coupled devices at 0.97 of their width and 1 pF across. An rhigh and cap_cmim filter (300 kOhm each side, 0.1 pF across) passes the integrator's voltage to the trim pair and turns most of the pump's triangle into a small ripple that crosses zero near the edges. The pump current is (6 + CODE) NMOS units on TB and T0 to T4, so it follows the tuning current, and the charge per cycle, and with it the loop's gain per cycle, changes little with the code. A fixed pump current would change that gain 26 times between ss_cold at code 0 and ff_hot at code 31. The code lines therefore reach the squarer as ports, and the tdac needs no new output.

With no oscillation the duty loop is a DC loop around the comparator, so the operating point finds the trim that balances it, and the comparator needs no initial state. The osc bench then starts with the comparator's offset and the difference between VREF and the mean of its input already trimmed, and the loop only has to remove the duty error of the waveform itself (about 1.5 % for I at tt, code 16).

### 5.2 Attempts

Each attempt below was simulated at tt, code 16. The osc figures of attempts 1, 7 and 8 come from `signoff sim signoff/gauq.toml osc --corner tt --samples 0 --at code=16 -j 1`. Those of attempts 2 to 6 come from the same deck with the trim nodes saved, run outside signoff and kept outside the project.

| Attempt | Change | spacing_deg | duty_pct (I, Q) |
|---|---|---|---|
| 1 | Loads 1 um by 0.5 um, one mirror stage, trim pair at 1 uA, integrator ratio 0.95 with 0.5 pF, ripple filter 0.2 pF | 91.5, 85.7, 95.5, 87.2 | 49.1, 50.2 |
| 2 | Loads 0.5 um by 0.25 um, two mirror stages with crossed inputs for OUT and OUTB | 91.9, 85.3, 95.6, 87.3 | 50.3, 51.3 |
| 3 | Trim pair at 2 uA, integrator ratio 0.97 with 1 pF | 92.6, 85.0, 94.8, 87.7 | 50.4, 51.0 |
| 4 | One mirror stage again | 92.6, 85.5, 94.5, 87.4 | 49.3, 49.8 |
| 5 | Integrator ratio 0.99 | 93.2, 85.1, 94.4, 87.3 | 49.4, 49.8 |
| 6 | RC filter on the pump mirror | 93.4, 87.0, 93.8, 85.8 | 50.0, 50.1 |
| 7 | Mirror stage at 1.5 times the current, ratio 0.97, pump units 8 um long, ripple filter 0.1 pF | 92.8, 87.1, 94.1, 86.0 | 49.8, 50.2 |
| 8 | Preamplifier loads 1 um by 0.5 um and mirror stage 3 um by 0.5 um, for matching | 93.0, 86.9, 94.2, 85.9 | 49.9, 50.1 |

In attempt 1 the bench showed 9.2 ns of delay, and the pump's triangle reached 48 mV peak to peak on the trim gates at code 0 and 1.1 MHz. In attempt 2 the two mirror stages put OUT and OUTB on paths of different speed. The pump balanced the crossing of OUT and OUTB, while the output duty was 0.9 % away from it. Attempts 3 to 5 left I at 49.3 to 50.4 % and Q at 49.8 to 51.0 %, and a higher integrator ratio changed nothing, so the integrator's loss was not the cause. The cause was ripple on TB (2.7 mV peak to peak at tt, code 16) and on the pump mirror (5.3 mV), which the conveyors' sinks put on the code lines. A pump current that follows OUT shifts the balance. A 1 MOhm rhigh with 0.5 pF to VDD on the mirror's gate (attempt 6) brought both duties to 50.0 to 50.1 %. At ss_cold, code 31, attempt 6 with the stronger mirror stage rang (I at 40.7, 45.0, 50.3, 52.7, 52.1 and 50.7 % in its first cycles), because the loop's gain per cycle was near 1 at the small amplitude and the ripple filter's pole lay close to its crossover. Attempt 7 lowers the pump current by a quarter and raises the filter pole to about 2.6 MHz. Attempt 8 enlarges the preamplifier load and the mirror stage after the mismatch runs of attempt 7 (section 5.5), and is the netlist in cells/squarer.spice.

### 5.3 Squarer Bench

benches/squarer.sp holds two squarers on one input, with VREF as their reference and the code lines of the bias harness. Run 1 uses code 0 and a 1.1 MHz sine whose amplitude follows absolute temperature (41 mV at -40 C), enables the squarers at 1 us and steps a 3 mV second harmonic in after nine periods, as in the second cut. Run 2 uses code 31 and 7.8 MHz from the operating point, and reads duty, trip error, supply and the delays from the eighth period on. Mismatch rows set full = 0, which runs only run 2 and reads it from the sixth period on. The figures of attempt 7 are given in the table below (`signoff sim signoff/gauq.toml squarer --corner C --samples 0 -j 1`).

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| supply_ua, both squarers, code 0 | 22.4 | 14.3 | 38.6 | |
| supply_top_ua, both squarers, code 31 | 28.1 | 20.0 | 43.1 | |
| off_current_na | 1.7 | 0.0 | 199 | |
| settle_us (0.9 mV) | 3.41 | 2.95 | 6.59 | squarer_settling, max 5 |
| trim_overshoot_pct | 1.8 | 0.9 | 5.1 | |
| trim_phase_margin_deg | 69.4 | 71.2 | 64.5 | squarer_stability, min 60 |
| duty_error_pct | -0.06 | -0.15 | -0.09 | squarer_duty, +/-0.3 |
| trip_offset_mv | -0.12 | -0.22 | -0.23 | |
| delay_ns | 5.98 | 8.17 | 4.53 | squarer_delay, max 5 |
| in_cap_ff | 5.2 | 4.9 | 5.5 | |

At ff_hot the bench still drives code 0 at 1.1 MHz, where the macro runs at 2.8 MHz, so its settling figure is for a frequency that ff_hot never runs at that code. The supply at ff_hot was not broken down by branch. A mismatch sample costs about 50 s with run 2 alone (three samples at tt, `signoff sim signoff/gauq.toml squarer --corner tt --samples 3 --at full=0 -j 1`, while other simulations shared the machine), against 134 s for the mean-referenced squarer's bench. These three samples gave a trip error sigma of 1.29 mV (rows squarer_offset, max 0.9) and I-to-Q skews of 0.68, 0.72 and 0.07 ns (squarer_skew, max 0.2).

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

One startup run at tt, code 0, on attempt 7 (`signoff sim signoff/gauq.toml startup --corner tt --samples 0 --at code=0 -j 1`, 255 s) gave valid phases 4.64 us after EN. Main gave no run of valid cycles at that point. No other corner was run.

### 5.7 Status

The third cut brings every mean spacing of the five osc runs inside 85 to 95 degrees, with the duties within 49.4 to 50.3 %, where main spans 83.2 to 100.2 degrees. The operating point converges with no initial state, and no run stopped with "timestep too small". It is proposed in place of the mean-referenced squarer. Open are the delay at tt and ss_cold (5.98 and 8.17 ns against 5), the settling at ff_hot in the bench (6.59 us against 5), the trip error and skew under mismatch, which leave the spacing of one sample in three at 80.3 to 98.0 degrees, and single cycles at ss_hot, code 16, that fall to 84.6 degrees, so that only one valid cycle is counted there.
