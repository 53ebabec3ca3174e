# Squarer Delay

## 1 Slow latch in the first cut

The first cut put the reference buffer in the signal path and used 1 uA in the comparator, with load devices of L = 1 um. At 8.5 MHz and 80 mV it took 27 ns from the input crossing to OUT. The latch node that is off sits near VSS, held there by the cross-coupled device in triode. It must charge about 0.25 V from the small excess current of the pair before regeneration starts, so large gates on that node and a weak tail set the delay. The buffer added 2 ns through its own load (the rppd model puts about 29 fF on each terminal).

The fix drives the comparator pair from IN directly, so the buffer only feeds the low-pass. The latch and mirror gates are at minimum size, the pair is 1 um by 0.13 um and the tail carries 4 uA. The delay at tt fell to 4.7 to 5.4 ns (squarer bench, run 2).

## 2 Hysteresis against speed

With the pair driving the latch directly, hysteresis and regeneration both follow the cross-coupled ratio. A ratio of 1.2 gave 1.5 mV, 1.25 gave 3.6 mV and 1.3 gave 6.5 mV at tt. The hysteresis also moves strongly with the corner (1.1 mV at ff_hot and 6.9 mV at ss_cold with 1.25), so the ratio alone cannot hold 3 to 10 mV everywhere. A hysteresis set by a current switched from the output, independent of the latch ratio, is the next step.

## 3 Hysteresis from a switched current

A current of a few tens of nA from a 0.5 um by 20 um PMOS is steered into the latch node that holds the present state, through two minimum switches driven by p1 and p2. It adds about 2.5 mV at every corner, so with the 1.25 ratio the hysteresis is 5.5 mV at tt, 7.4 mV at ss_cold and 3.4 mV at ff_hot (squarer bench, run 3). The first attempt used 0.5 um by 4 um, which added 9.6 mV and about 2 ns of delay.

## 4 Delay at 60 mV and 7.8 MHz

The input slope at the crossing is 2.9 mV/ns at 60 mV and 7.8 MHz, against 4.3 mV/ns at 80 mV and 8.5 MHz. With this stimulus the first cut takes 6.1 ns (rise) and 5.3 ns (fall) at tt, in a separate ngspice run of the bench's 7.8 MHz case. The present cell adds the buffer lag (about 0.8 ns) and the larger hysteresis (about 0.7 ns). The squarer bench (run 2) gave the figures below.

| Corner | Rise (ns) | Fall (ns) | Skew (ns) |
|---|---|---|---|
| tt | 7.55 | 6.87 | 0.68 |
| ss_cold | 7.98 | 7.61 | 0.38 |
| ff_hot | 7.45 | 6.28 | 1.17 |

Two faster latches were tried at tt, both with the comparator on buf. A 12 um by 1 um pair on the latch nodes took 13 to 15 ns because its drain capacitance sits on those nodes. PMOS cascodes with their gates at VSS hid the drains, and bleed currents kept the off node above 0.2 V, but the delay stayed at 11 to 13 ns. In every case the off node is held far from the trip point and is charged by a small current difference once the input crosses. The next step is a preamplifier with diode loads of small swing ahead of the latch, so the large pair never sees the latch nodes, together with a faster buffer.

## 5 Switched hysteresis current removed

In the whole-macro runs the loop from the output inverters back through the hysteresis switches into the latch made the flip faster than ngspice could follow, and about one run in a hundred stopped with "timestep too small" (note "Whole-macro simulation"). The switched current was removed, and the latch ratio was raised from 1.25 to 1.3 to keep some of the hysteresis. The latch and output nodes also carry 6 fF and 10 fF of load for the same reason, which slows the squarer. Its delay in the macro is common to I and Q and does not move the spacing.
