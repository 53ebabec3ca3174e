# All-pass section: macro frequency with the extracted section

## 1 Failure

With the extracted section in place of the schematic (signoff/gauq.toml gives
allpass its layout), the whole macro runs slower and with a larger amplitude.
The runs were `signoff sim signoff/gauq.toml osc --corner CORNER --samples 0
--at code=N -j 1` on the drawing of attempt 5 (pole of the drawn section).

| Corner, code | Figure | Schematic section | Extracted section | Limit |
|---|---|---|---|---|
| tt, 16 | freq_mhz | 5.68 MHz | 4.60 MHz | 3 to 6 MHz |
| tt, 16 | amp_i_mv | 60.5 mV | 100.5 mV | 48.4 to 72.6 mV |
| tt, 16 | spacing_deg (worst) | 85.1 to 94.4 deg | 100.2 deg | 85 to 95 deg |
| tt, 16 | quad_err_deg | | 0.44 deg | at most 3 deg |
| tt, 16 | power_uw | 222 uW | 222.3 uW | at most 600 uW |
| ss_cold, 31 | freq_mhz | 6.44 MHz | 5.02 MHz | at least 6 MHz |
| ss_cold, 31 | amp_i_mv | | 81.4 mV | 35.2 to 52.8 mV |

The schematic column is from the whole sign-off run of commit aa46f96 recorded
in the README.

## 2 Cause

The section's wiring adds about 73 fF to VC (C1 is 0.87 pF) and 49 fF to I,
which lies on C2 (0.74 pF) in the loop, and 30 fF to G in each conveyor. C1 and
C2 and the series resistors were sized on the schematic with 10 fF and 15 fF
of estimated load, so both time constants grow and the excess gain rises. The
larger amplitude then lowers the frequency further through the followers'
compression.

## 3 Fix

Not made here, because the sizes of the section and the conveyor are set
elsewhere. C1, C2 and their series resistors must be sized for the extracted
wiring (C1 smaller by about the VC wiring), and the layout kept as it is drawn
now. The attempts at the section's own row are in the note on the pole of the
drawn section.
