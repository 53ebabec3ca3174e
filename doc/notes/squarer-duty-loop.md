# Duty-Locked Squarer, First Cut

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
