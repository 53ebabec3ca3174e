# Squarer Offset

## 1 Result

The comparator core is still the first cut's, with a 1 um by 0.13 um input pair and a latch of minimum devices. Thirty fixed-seed samples at tt (squarer bench with `--samples 30`, same netlist as the final cell) gave the switching errors below, taken from the 2.1 MHz duty cycle. The trip offset from the 150 kHz run could be read in 21 samples only, because in the other nine the offset exceeded the swing of the comparator input and the output did not toggle.

| Figure | Samples | Mean (mV) | Sigma (mV) |
|---|---|---|---|
| switch_error_mv | 30 | 5.2 | 22.2 |
| trip_offset_mv | 21 of 30 | 0.9 | 11.1 |

The limit is a sigma of 0.9 mV, so the offset is about 20 times too large. The latch alone accounts for most of it, because its 0.5 um by 0.13 um devices have about 15 mV of threshold sigma each and their gm is close to that of the pair.

## 2 Input capacitance against matching

The capacitance of a PMOS pair on IN was measured with an 8 MHz AC run at tt (2 uA per device, diode loads, the other gate at 0.35 V). For a pair of area WL per device it is about 3.3 fF/um2 with the well on the common source and 2 fF/um2 with the well driven from a node that follows IN. The pair's offset sigma is 3.1 mV um/sqrt(WL), so sigma squared times the capacitance stays near 19 mV2 fF whatever the width and length. A pair on IN that meets 0.5 mV needs about 80 fF, against the 60 fF limit, and a buffer in front of the comparator adds its own offset.

With the comparator on buf, the buffer's offset drops out and the pair can be made large, but its gate then loads the buffer. A 12 um by 1 um pair put about 40 fF on buf, and the buffer at 2 uA lagged IN by 2.2 ns. It also loaded the latch nodes, so the delay went to 13 ns (note "Squarer Delay"). The matching pair therefore needs a cascode or a preamplifier between it and the latch, and more buffer current.

## 3 Preamplifier ahead of the latch, first attempt

A PMOS pair of 20 um by 2 um per device (0.49 mV expected from its thresholds) was placed between buf and ref and the latch, with 130 kOhm rppd loads (gain about 4.7 at tt), a 4 uA tail and a 5 uA buffer. The latch (2 uA, 4 um by 0.5 um pair, 0.5 um by 0.5 um NMOS, ratio 1.1) fed two identical mirror stages and matched inverter and NOR paths, and the hysteresis current was switched into the preamplifier outputs. The netlist was kept outside the repository, because it fails the delay.

The squarer bench gave the figures below. The offset is from 30 fixed-seed samples at tt, all 30 of which gave a value.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| delay_ns | 17.7 to 18.0 | 17.4 to 18.0 | 18.0 to 18.1 |
| delay_skew_ns | 0.34 | 0.61 | 0.17 |
| hysteresis_mv | 5.8 | 5.7 | 5.3 |
| supply_ua | 12.4 to 13.1 | 12.0 to 12.5 | 13.2 to 15.1 |
| trip_offset_mv sigma | 1.81 | | |

The offset improved six times but is still the latch's, divided by the preamplifier gain. The sample sigma of the hysteresis (1.5 mV) shows the same thing, because the latch ratio varies with its own mismatch. The delay splits into 2.2 ns in the buffer, 7.6 ns in the preamplifier (about 50 fF on each 130 kOhm load, from the 20 um drains, the rppd and the latch pair), 4.8 ns in the latch and 2.7 ns in the output stage.

Two limits meet here. A resistive load gives a gain of about its voltage drop over I/gm (0.27 V over 55 mV), and the headroom at ss_cold keeps that near 5. A latch that regenerates in 2 ns has 10 to 20 mV of offset. Reaching 0.7 mV then needs a gain near 20 before the latch, so a second, smaller preamplifier stage, and the 150 fF of the first pair on buf needs the buffer's 5 uA. Within 14 uA and 8 ns this has not been shown. The options left are a second gain stage with the latch at minimum size, or an offset budget that moves part of the spacing margin from the squarer to the analog quadrature.
