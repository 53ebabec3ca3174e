# Squarer Reference Error

## 1 Buffer offset in the switching point

The first cut compared IN directly against a reference made by a unity-gain buffer and a 320 kOhm rppd with 2.5 pF. The buffer's error then added to the switching point. With a 5-transistor buffer it was 2.4 mV at tt and 3.8 mV at ss_cold and ff_hot, mostly the drain-voltage difference of its NMOS mirror, so the reference never came within the 2 mV settling window.

The fix moves the comparator input from IN to the buffer output. The comparator now sees buf against ref, and ref is the low-pass of buf, so any buffer offset reaches both inputs and drops out. The buffer keeps a systematic offset of -0.7 mV at tt, +4.7 mV at ss_cold and -7.5 mV at ff_hot, which no longer shows in the switching point. The price is the buffer's lag in the signal path (about 0.8 ns, see the note "Squarer Delay").

The low-pass is now 400 kOhm rhigh with 1.25 pF (0.5 us). rhigh puts about 6 fF on buf where the rppd put 29 fF. Its -2300 ppm/K coefficient makes the time constant about 15 % longer at -40 C, which the settling figure below still covers.

The squarer bench (run 1: EN at 1 us, 2.1 MHz, 60 mV around the corner's VREF) gave the figures below. The reference error is the mean of ref - buf over the last two periods, and the switching error is taken from the duty cycle, so it covers buffer, comparator and output stage together.

| Corner | ref_error_mv | switch_error_mv | settle_us |
|---|---|---|---|
| tt | -0.02 | 0.18 | 3.3 |
| ss_cold | -0.40 | -0.38 | 4.6 |
| ff_hot | -0.05 | 0.62 | 2.3 |

## 2 Gain error read as hysteresis

The hysteresis run first read the trip points on IN - ref. The buffer's finite loop gain moves buf - IN by about 2 mV between the two trips, which lie near the two ends of the 150 kHz test sine. That gave -1.5 mV of hysteresis at ff_hot. The bench now reads the trips on buf - ref, the comparator's own input. On a real 2.1 to 7.8 MHz signal both trips lie near the mean of IN, so the gain error does not move the switching point.
