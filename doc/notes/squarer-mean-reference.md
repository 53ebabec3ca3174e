# Squarer reference ripple and waveform asymmetry

With the tuning range moved down to 1.1 MHz at code 0 (ss_cold), the one-section reference low-pass (0.5 us) left a ripple of about fc/f = 0.2 of the amplitude on ref, 90 degrees behind the input. A two-section low-pass (two 400 kOhm rhigh and 1.25 pF cmim sections) leaves its ripple near 180 degrees, where it does not move the crossings.

The spacing error that remained came mostly from the analog signals themselves. At typical, code 0, Q had a 2nd harmonic of -23 dBc and a duty of 52.2 % about its own mean, so a squarer that switches exactly at the mean still gives 52 %. The 2nd harmonic fell by 2 to 3 dB when the amplitude was lowered from 95 to 65 mV (smaller C1), and the spacing then fell within 85 to 95 degrees at tt and ff_hot. A squarer that holds its duty at 50 % by feedback would remove this error and the squarer's own offset. It is not built yet.
