# Squarer Skew

## 1 Reference start-up read as skew

Run 2 of the squarer bench starts with EN high, so the operating point puts ref at the present value of buf. The steady ripple of ref lags buf by nearly 90 degrees, and ref then decays towards the ripple's own mean with the 0.5 us time constant of the low-pass. At the old window (4.25 periods, 0.55 us) about 1 mV of that error was left. It delays one edge and advances the other, so it was read as 0.4 to 0.5 ns of skew.

The fix is in the bench only. The sine of run 2 starts 2.3 degrees early (atan(1/(2 pi f tau)) at 7.8 MHz and 0.5 us), where the start-up error is zero, and the window opens after 7.25 periods. The run is 1.75 us long instead of 1.4 us. Holding the second-cut cell on the new bench against the old one gives the skew below (squarer bench, run 2).

| Corner | Old bench (ns) | New bench (ns) |
|---|---|---|
| tt | 0.68 | 0.13 |
| ss_cold | 0.38 | 0.33 |
| ff_hot | 1.17 | 0.77 |

A 3.4 us run with the window after 20 periods gave 0.21 ns at tt for the same cell, so the residue of the phase correction is below 0.1 ns there.

## 2 Remaining skew of the second cut

The skew left at ss_cold and ff_hot is the cell's own. OUT takes one more inverter than OUTB, and the output stage rises through its PMOS mirror but falls through a single NMOS. A symmetric output (two identical mirror stages with crossed inputs, each driving one inverter and one NOR gate) was built into the preamplifier attempt (note "Squarer Offset", section 3), where the skew came to 0.34, 0.61 and 0.17 ns at tt, ss_cold and ff_hot. The 0.61 ns at ss_cold there has not been traced yet.
