# Loop Gain at ff with Slow Passives

## 1 Failure

`make crossings` (commit a293884, table in the crossings document, section 1) found the loop decaying at ff, 1.32 V, 105 C with passives wcs (ff_wcs_hot): -17.5 %/cycle at code 31, with I down to 10 mV, and -1.5 %/cycle at code 16. tt at 1.08 V and 105 C was close at code 31 (-0.94 %/cycle). The macro therefore stops at a point of the specified range.

## 2 Cause

R1z (rppd, 7.5 kOhm at tt) in series with C1 gives the lead that cancels the lag of the drawn conveyors, and it also lowers the section's gain at the higher codes (note "All-pass section: macro frequency with the extracted section"). The lag follows the transistors and the temperature, R1z follows neither: rppd is 8.36 kOhm at wcs and 105 C and 8.17 kOhm at wcs and -40 C (ngspice, kit's res_wcs). At ff and 105 C the conveyors are fast and need the least lead, so 8.36 kOhm over-compensates and the loop gain falls below one. At ss_cold (wcs, -40 C) the conveyors are slow and the same value is what keeps code 31 above 6 MHz (6.14 MHz). One fixed resistor cannot serve both. The lead also grows with the code: omega R1z C1 is 0.43 rad (25 degrees) at 10 MHz with 8.36 kOhm and 0.82 pF, against 0.26 rad at ss_cold, code 31 (6.1 MHz). The conveyors' lag is about f over their unity-gain frequency, which scales with the code's current, so the lag stays near constant over the code while the lead rises with f; code 31 is the weakest code at every corner.

## 3 Attempts

Attempts 0 to 2 were single `signoff sim` osc runs per point (crossing points through benches/crossings.toml), with the section's merged extraction and R1z changed in it and in the schematic.

| Attempt | R1z | ff_wcs_hot, 31 | tt, 31 | ss_cold, 0 | ss_cold, 31 | ss_hot, 31 |
|---|---|---|---|---|---|---|
| 0 (drawn) | rppd 0.5u x 14.5u (7.5 kOhm at tt) | 10.05 MHz, 10.4 mV, -17.5 % | 9.20 MHz, 60.9 mV, +0.48 % | 1.13 MHz, 41.2 mV, -0.75 % | 6.14 MHz (before the kick change) | |
| 1 | rppd 0.5u x 11u (5.7 kOhm at tt) | 9.30 MHz, 88.3 mV, +1.20 % | 8.04 MHz, 101.0 mV, +0.48 % | 1.13 MHz, 44.3 mV, -0.26 % | not run; tt fell 13 %, so about 5.4 MHz, under 6 | |
| 2 | rppd 0.5u x 1.5u in series with rhigh 1u x 3.3u (rhigh falls 17 % from 27 to 105 C) | 9.14 MHz, 95.4 mV, +1.12 % | | | 6.22 MHz, 44.5 mV, -0.87 % | 8.28 MHz, 149.8 mV, +0.04 % |

Attempt 2 keeps code 31 above 6 MHz at ss_cold and revives ff_wcs_hot, but rhigh spreads by about -25 % at bcs, so at ss_hot (bcs, 105 C) R1z falls to about 4 kOhm and the amplitude of I reaches 150 mV, twice its window, with the conveyor margins at ss_hot already short. Neither attempt was kept.

Attempt 3 replaced R1z by the X terminal of a follower slice (section 4). Its size was found on copies of the osc run decks of the CI run of commit c4baac2 (ff_wcs_hot from a `signoff sim` run of benches/crossings.toml), in which R1z was deleted from the merged extraction and C1 returned to the slice, drawn as schematic devices. Each cell gives the frequency, the amplitude of I and the envelope growth.

| Attempt | Slice units | ff_wcs_hot, 31 | tt, 31 | ss_cold, 0 | ss_cold, 31 | ss_hot, 31 |
|---|---|---|---|---|---|---|
| 3a | 37 | 9.19 MHz, 88.8 mV, +0.61 % | 8.73 MHz, 74.7 mV, +0.36 % | 1.14 MHz, 40.7 mV, -0.52 % | 6.40 MHz, 28.3 mV, -4.39 % | 9.35 MHz, 108.4 mV, +0.24 % |
| 3b | 46 | 8.19 MHz, 128.4 mV, +0.52 % | | | 5.86 MHz, 56.8 mV, +0.04 % | |
| 3c | 42 | 8.57 MHz, 113.9 mV, +0.73 % | 8.20 MHz, 93.1 mV, +0.48 % | 1.13 MHz, 42.8 mV, -0.35 % | 6.10 MHz, 46.3 mV, -0.62 % | 8.88 MHz, 125.5 mV, +0.25 % |

Code 31 at ss_cold bounds the slice from both sides. Fewer units raise the zero's resistance, which lifts the frequency but takes the loop's excess gain (3a), and more units lower the frequency under 6 MHz (3b). The 42 units of 3c were drawn. Attempt 3d put a share of rppd back in series (rppd 0.5u x 5u with 64 slice units), so that the lead rises again at the hot corners. It gave 135.2 mV at ff_hot, code 16 against 143.1 mV for 3c and left code 31 at ss_cold at 6.07 MHz and -0.46 %, for 2.2 uA more, and was not kept.

## 4 Fix

C1 now returns to XZ, the source of an NMOS follower slice in the all-pass section, in place of R1z and VSS. The slice first had 42 follower units (0.15 um by 0.15 um, gate and drain on VDD) and 42 sink units (0.6 um by 3 um on TB), the units and current density of the conveyor's X stage. Its gate now sits on a stack to VSS and it has 46 units (section 6). The zero's resistance is then 1/gm of a follower at 4.2 uA, and it follows Rx2 and Rx3 over process and temperature. The sinks sit on TB and not on the code lines, so the zero stays fixed over the code as R1z did, and the macro's frequency at code 0 is kept. The slice adds 4.2 uA to the supply current.

The following table compares the zero's resistance with Rx of one conveyor at code 31 and with R1z. Rx and the slice were taken by ngspice at 10 kHz from the schematic, biased by iref and tdac at each corner, and R1z by an operating point of the rppd alone.

| Corner | Rx at code 31 | R1z | R1z / Rx | Slice | Slice / Rx |
|---|---|---|---|---|---|
| tt | 8.82 kOhm | 7.50 kOhm | 0.85 | 6.13 kOhm | 0.70 |
| ss_cold | 12.25 kOhm | 8.17 kOhm | 0.67 | 8.46 kOhm | 0.69 |
| ff_hot | 6.62 kOhm | 6.86 kOhm | 1.04 | 4.70 kOhm | 0.71 |
| ss_hot | 8.12 kOhm | 6.86 kOhm | 0.84 | 5.83 kOhm | 0.72 |
| ff_wcs_hot | 7.77 kOhm | 8.36 kOhm | 1.08 | 5.52 kOhm | 0.71 |

The ratio of the slice to Rx stays within 0.69 to 0.72, where R1z moved from 0.67 at ss_cold to 1.08 at ff_wcs_hot. At ff_wcs_hot the conveyors are fast and C1 is high, so they need the least lead of all points, and there the slice gives 0.71 where R1z gave 1.08.

## 5 Result

The slice was drawn (note "All-pass section: floorplan"), extracted with `make extract` and run with `signoff sim signoff/gauq.toml osc --corner CORNER --samples 0 --at code=N -j 1` (ff_wcs_hot through benches/crossings.toml). The table gives the frequency, the amplitude of I, the envelope growth and the quadrature error, against the CI run of commit c4baac2 with R1z. The R1z figure at ff_wcs_hot, code 31 is a `signoff sim` run of benches/crossings.toml on commit ee3c6d0.

| Corner, code | With R1z | With the slice on VDD, 42 units |
|---|---|---|
| tt, 0 | 1.72 MHz, 55.4 mV, -0.23 %, 0.61 deg | 1.67 MHz, 64.5 mV, -0.04 %, 0.60 deg |
| tt, 16 | 5.45 MHz, 76.4 mV, +0.08 %, 0.35 deg | 5.03 MHz, 95.9 mV, +0.05 %, 0.18 deg |
| tt, 31 | 9.20 MHz, 60.9 mV, +0.48 %, 0.25 deg | 8.21 MHz, 92.8 mV, +0.46 %, 0.32 deg |
| ss_cold, 0 | 1.14 MHz, 40.9 mV, -0.51 %, 0.78 deg | 1.13 MHz, 43.4 mV, -0.31 %, 0.80 deg |
| ss_cold, 16 | 3.69 MHz, 55.3 mV, -0.03 %, 0.66 deg | 3.59 MHz, 59.2 mV, +0.06 %, 0.70 deg |
| ss_cold, 31 | 6.18 MHz, 46.2 mV, -0.67 %, 0.24 deg | 6.11 MHz, 46.1 mV, -0.64 %, 0.33 deg |
| ff_hot, 0 | 2.84 MHz, 72.8 mV, -0.07 %, 0.32 deg | 2.71 MHz, 92.1 mV, -0.00 %, 0.27 deg |
| ff_hot, 16 | 7.70 MHz, 110.7 mV, +0.06 %, 0.36 deg | 6.90 MHz, 143.1 mV, -0.00 %, 0.42 deg |
| ff_hot, 31 | 12.63 MHz, 96.5 mV, +3.01 %, 1.12 deg | 10.57 MHz, 152.1 mV, +0.37 %, 1.18 deg |
| ss_hot, 0 | 2.03 MHz, 60.4 mV, -0.43 %, 0.67 deg | 1.99 MHz, 70.8 mV, -0.13 %, 0.71 deg |
| ss_hot, 16 | 6.02 MHz, 102.7 mV, +0.02 %, 0.31 deg | 5.70 MHz, 118.0 mV, +0.02 %, 0.36 deg |
| ss_hot, 31 | 9.46 MHz, 107.9 mV, +0.45 %, 0.52 deg | 8.89 MHz, 125.3 mV, +0.24 %, 0.44 deg |
| ff_wcs_hot, 16 | -1.50 %, 0.75 deg (crossings document, section 1) | 5.33 MHz, 119.9 mV, +0.09 %, 0.54 deg |
| ff_wcs_hot, 31 | 10.06 MHz, 10.5 mV, -17.40 %, 2.27 deg | 8.58 MHz, 113.5 mV, +0.72 %, 0.30 deg |

The loop grows or holds at every point run, and tune_low and tune_high hold at the four corners. ff_wcs_hot now runs at 8.58 MHz and +0.72 %/cycle at code 31, and at +0.09 %/cycle at code 16. Code 31 at ss_cold keeps 6.11 MHz, 2 % above its limit, as before. The other crossings of benches/crossings.toml were run at one code each and also hold: tt_1v08_hot, code 31 gave 8.52 MHz and +0.54 %/cycle (-0.94 % with R1z), ss_1v32_cold, code 31 6.59 MHz and +0.20 %, ss_bcs_cold, code 31 7.48 MHz and +0.19 %, and ff_1v08_hot, code 0 2.58 MHz and -0.02 %.

The price is amplitude. The slice gives less lead than R1z at the fast and hot corners, so the excess gain rises there. The amplitude of I grows from 76.4 to 95.9 mV at tt, code 16, and the largest harmonic (`signoff sim signoff/gauq.toml spectrum --corner CORNER --samples 0 --at code=16 -j 1`) rises from -26.95 to -25.73 dBc at tt, from -25.39 to -24.67 dBc at ff_hot and from -27.90 to -27.23 dBc at ss_cold. ff_hot misses the project's harmonics_corners row (at most -25 dBc). A copy of the CI run's spectrum deck at ff_hot with R1z shortened to 9.93 um (4.70 kOhm, the slice's value there) gave -24.91 dBc, so the slice's own nonlinearity adds only 0.24 dB and the rest comes from the lower resistance. A zero that held the harmonics at ff_hot would need a lead that also tracks C1, because ff_hot and ff_wcs_hot differ only in their passives. At code 16 R1z gave ff_hot -25.39 dBc and ff_wcs_hot -1.5 %/cycle, so no resistor that follows the transistors holds both. The power at tt, code 16 rises from 235.8 to 242.1 uW.

## 6 Quiet Return

### 6.1 Failure

With its gate and drain on VDD, the slice held XZ at VDD - Vgs, so XZ followed VDD one to one, and C1 carried every supply step into VC and from there into Q = 2 VC - I. The macro clocks a buck controller, whose switching puts ripple on VDD at the oscillator's own frequency, so the supply would pull and modulate the oscillator. R1z returned C1 to VSS, the reference of the whole loop.

The transfer from VDD to Q was taken at tt on the schematic section with a copy of benches/allpass.sp (not kept) whose AC source was moved from I to the bench's supply source, which feeds VDD through 2 ohm. Each figure is read at the macro's running frequency for that design and code.

| Return of C1 | Code 16 | Code 31 |
|---|---|---|
| R1z to VSS (commit ee3c6d0) | -24.5 dB at 5.45 MHz | -20.8 dB at 9.20 MHz |
| Slice, gate and drain on VDD (commit bdf2a4b) | -0.2 dB at 5.03 MHz | -0.3 dB at 8.21 MHz |
| Slice, gate on ZG (section 6.3) | -21.0 dB at 5.06 MHz | -19.1 dB at 8.52 MHz |

### 6.2 Attempts

Attempts 4a to 4d were taken in the same copy of the bench at tt, code 16, 5.0 MHz, with the macro not run.

| Attempt | Gate bias | VDD to Q | Note |
|---|---|---|---|
| 4a | Stack fed by one PMOS unit on VBP, MOS capacitor on ZG of 4 um by 4 um | -17.7 dB | VBP follows VDD only to within -24.3 dB, and the feed turns the difference into current, so ZG was at -23.3 dB |
| 4b | Stack fed by a PMOS mirror from two sink units on TB, 4 um by 4 um | -19.0 dB | ZG at -26.2 dB |
| 4c | As 4b, 8 um by 8 um | -21.3 dB | ZG at -35.0 dB and XZ at -31.4 dB, now set mostly by the follower's drain conductance |
| 4d | Cascode on the follower's drain, gate on ZG (1 um and 2 um long) | | operating points only: the follower lost saturation at ff_hot, ff_wcs_hot and ff_1v08_hot (-44 to -11 mV of margin), not kept |
| 4e | One PMOS unit on VBP, 8 um by 8 um, 42 units | -21.1 dB | code 31: ss_cold 6.32 MHz, 32.6 mV, -3.09 %/cycle, ff_wcs_hot 9.68 MHz, 63.7 mV, +0.05 %/cycle |
| 4f | As 4e, 46 units | -21.0 dB | kept (section 6.4) |

With 4b and 4c close to 4e, the simpler VBP feed was kept. Attempt 4e missed loop_growth at ss_cold, code 31, because the slice's resistance rose. Its sinks now run at about the Vds of the conveyors' X sinks, where they carry less current than at the 0.5 to 0.96 V of the slice on VDD (0.105 against 0.127 uA a unit at tt, 0.167 against 0.210 at ff_hot). With 42 units the zero rose by 8 % at ss_cold and by 22 % at ff_wcs_hot. 46 units bring ss_cold back to the value of the slice on VDD.

### 6.3 Fix

The slice's gate now sits on ZG, the top of a stack to VSS. Six follower units (xzr) stand above two sink units wired as a diode (xzn), fed by one PMOS unit of the VBP reference (xzp, 0.56 uA at tt). The replica runs near the slice's current density, so XZ sits at the drop across xzn. The following table gives the operating points (schematic, code 31) with the sink margin of the slice and the feed's margin, each taken as Vds - Vdsat.

| Corner | ZG | XZ | Sink margin | Feed margin |
|---|---|---|---|---|
| tt | 0.70 V | 0.30 V | 0.18 V | 0.35 V |
| ss_cold | 0.88 V | 0.35 V | 0.26 V | 0.09 V |
| ss_bcs_cold | 0.90 V | 0.36 V | 0.27 V | 0.07 V |
| ss_hot | 0.76 V | 0.32 V | 0.17 V | 0.13 V |
| ff_hot | 0.52 V | 0.26 V | 0.10 V | 0.61 V |
| ff_wcs_hot | 0.49 V | 0.24 V | 0.09 V | 0.65 V |
| ff_1v08_hot | 0.51 V | 0.25 V | 0.10 V | 0.38 V |

An NMOS capacitor (xzc, 8 um by 8 um) holds ZG against the feed's ripple and the slice's Cgs. ZG measures 0.75 to 0.78 pF at 50 MHz over the corners. The slice has 46 follower and 46 sink units and draws 4.8 uA at tt, and the stack 0.56 uA more. The drain stays on VDD, so what reaches XZ is mostly the follower's drain conductance (gds over gm + gmb near -35 dB at tt), as at the conveyors' own X followers. Against Rx of one conveyor at code 31 (section 4) the zero is 6.50 kOhm at tt (0.74), 8.34 kOhm at ss_cold (0.68), 5.09 kOhm at ff_hot (0.77), 5.78 kOhm at ss_hot (0.71) and 6.14 kOhm at ff_wcs_hot (0.79). This spread is wider than the 0.69 to 0.72 of the slice on VDD but still tracks where R1z moved from 0.67 to 1.08.

### 6.4 Result

The section was drawn again (note "All-pass section: floorplan") and extracted with `make extract`. `signoff run signoff/allpass.toml -j 2` passed DRC, LVS, the planted fault and both rows. The project's row allpass_supply (at least 10 dB, code 31) reads Q in benches/allpass.sp with the AC source on the supply at f90, and gave 14.1 dB at tt, 14.8 dB at ss_cold, 13.1 dB at ff_hot and 12.3 dB at ss_hot. The macro was run as in section 5. Each cell gives the frequency, the amplitude of I, the envelope growth and the quadrature error.

| Corner, code | Slice on VDD, 42 units | Slice on ZG, 46 units |
|---|---|---|
| tt, 16 | 5.03 MHz, 95.9 mV, +0.05 %, 0.18 deg | 5.06 MHz, 92.4 mV, +0.08 %, 0.33 deg |
| tt, 31 | 8.21 MHz, 92.8 mV, +0.46 %, 0.32 deg | 8.52 MHz, 81.3 mV, +0.51 %, 0.15 deg |
| ss_cold, 0 | 1.13 MHz, 43.4 mV, -0.31 %, 0.80 deg | 1.04 MHz, 57.4 mV, +0.13 %, 0.82 deg |
| ss_cold, 31 | 6.11 MHz, 46.1 mV, -0.64 %, 0.33 deg | 6.10 MHz, 45.2 mV, -0.80 %, 0.38 deg |
| ff_hot, 16 | 6.90 MHz, 143.1 mV, -0.00 %, 0.42 deg | 6.98 MHz, 137.7 mV, +0.02 %, 0.33 deg |
| ff_hot, 31 | 10.57 MHz, 152.1 mV, +0.37 %, 1.18 deg | 11.02 MHz, 138.4 mV, +0.25 %, 1.16 deg |
| ss_hot, 31 | 8.89 MHz, 125.3 mV, +0.24 %, 0.44 deg | 8.89 MHz, 124.0 mV, +0.25 %, 0.41 deg |
| ff_wcs_hot, 31 | 8.58 MHz, 113.5 mV, +0.72 %, 0.30 deg | 9.19 MHz, 87.4 mV, +0.52 %, 0.51 deg |

Code 31 at ss_cold keeps 6.10 MHz, and its growth of -0.80 %/cycle is 0.2 % inside loop_growth (at least -1 %/cycle). ff_wcs_hot holds at +0.52 %/cycle. Code 0 at ss_cold runs 8 % lower with a larger amplitude, which tune_low allows. The schematic section shows 2.6 % of it (`signoff sim ... --schematic`, 1.197 MHz and 41.4 mV for the slice on VDD, 1.166 MHz and 46.0 mV now), and the extracted wire capacitances of XZ and VC are within 3 fF of the former drawing apart from XZ to VDD (22.2 against 8.3 fF), so the rest was not explained. The largest harmonic at code 16 (the second in each case) is -25.61 dBc at tt (-25.73 with the slice on VDD), -26.92 dBc at ss_cold (-27.23) and -24.47 dBc at ff_hot (-24.67), so ff_hot still misses the project's harmonics_corners row. The amplitude at ff_hot fell and the harmonic still rose. The slice's sinks now carry 13 % less current in all at ff_hot, which deepens the modulation of the slice by C1's current, but this reason was not checked by a run. The power at tt, code 16 is 242.2 uW. The other crossings of benches/crossings.toml hold as before: tt_1v08_hot, code 31 gave 8.71 MHz, 102.7 mV and +0.58 %/cycle, ss_1v32_cold, code 31 6.85 MHz, 49.0 mV and -0.20 %, ss_bcs_cold, code 31 7.43 MHz, 77.0 mV and +0.18 %, and ff_1v08_hot, code 0 2.46 MHz, 92.8 mV and -0.01 %. The other codes were not run with this drawing.

