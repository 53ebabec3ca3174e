# Loop Gain at ff with Slow Passives

## 1 Failure

`make crossings` (commit a293884, table in the crossings document, section 1) found the loop decaying at ff, 1.32 V, 105 C with passives wcs (ff_wcs_hot): -17.5 %/cycle at code 31, with I down to 10 mV, and -1.5 %/cycle at code 16. tt at 1.08 V and 105 C was close at code 31 (-0.94 %/cycle). The macro therefore stops at a point of the specified range.

## 2 Cause

R1z (rppd, 7.5 kOhm at tt) in series with C1 gives the lead that cancels the lag of the drawn conveyors, and it also lowers the section's gain at the higher codes (note "All-pass section: macro frequency with the extracted section"). The lag follows the transistors and the temperature, R1z follows neither: rppd is 8.36 kOhm at wcs and 105 C and 8.17 kOhm at wcs and -40 C (ngspice, kit's res_wcs). At ff and 105 C the conveyors are fast and need the least lead, so 8.36 kOhm over-compensates and the loop gain falls below one. At ss_cold (wcs, -40 C) the conveyors are slow and the same value is what keeps code 31 above 6 MHz (6.14 MHz). One fixed resistor cannot serve both. The lead also grows with the code: omega R1z C1 is 0.43 rad (25 degrees) at 10 MHz with 8.36 kOhm and 0.82 pF, against 0.26 rad at ss_cold, code 31 (6.1 MHz). The conveyors' lag is about f over their unity-gain frequency, which scales with the code's current, so the lag stays near constant over the code while the lead rises with f; code 31 is the weakest code at every corner.

## 3 Attempts

Each attempt was a single `signoff sim` osc run per point (crossing points through benches/crossings.toml), with the section's merged extraction and R1z changed in it and in the schematic.

| Attempt | R1z | ff_wcs_hot, 31 | tt, 31 | ss_cold, 0 | ss_cold, 31 | ss_hot, 31 |
|---|---|---|---|---|---|---|
| 0 (drawn) | rppd 0.5u x 14.5u (7.5 kOhm at tt) | 10.05 MHz, 10.4 mV, -17.5 % | 9.20 MHz, 60.9 mV, +0.48 % | 1.13 MHz, 41.2 mV, -0.75 % | 6.14 MHz (before the kick change) | |
| 1 | rppd 0.5u x 11u (5.7 kOhm at tt) | 9.30 MHz, 88.3 mV, +1.20 % | 8.04 MHz, 101.0 mV, +0.48 % | 1.13 MHz, 44.3 mV, -0.26 % | not run; tt fell 13 %, so about 5.4 MHz, under 6 | |
| 2 | rppd 0.5u x 1.5u in series with rhigh 1u x 3.3u (rhigh falls 17 % from 27 to 105 C) | 9.14 MHz, 95.4 mV, +1.12 % | | | 6.22 MHz, 44.5 mV, -0.87 % | 8.28 MHz, 149.8 mV, +0.04 % |

Attempt 2 keeps code 31 above 6 MHz at ss_cold and revives ff_wcs_hot, but rhigh spreads by about -25 % at bcs, so at ss_hot (bcs, 105 C) R1z falls to about 4 kOhm and the amplitude of I reaches 150 mV, twice its window, with the conveyor margins at ss_hot already short. Neither attempt was kept.

## 4 What would mend it

A zero whose resistor tracks the conveyors' transconductance rather than a passive corner: a triode device, or the X terminal of a conveyor slice fed from the same bias, so that R1z scales with 1/gm over process, temperature and code (the plan's zero that tracks the code). That is a change to the section and its layout, not made yet.
