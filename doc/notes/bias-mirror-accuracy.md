# Bias line ratios

With NREF as a w=1u l=4u diode at 1 uA, the device sat near weak inversion and the tdac mirrors, whose drains are 0.3 V higher, copied it 5 % high. NREF is now w=1u l=10u, which runs in strong inversion, and the copy error is 1.4 %.

The first reference devices for VBP and VBN were quarter-width devices (w=0.5u l=1u) and gave consumer currents 6 % and 26 % off. They were replaced by series stacks of the consumer's own device length (l=1u). The VBN line remains 9 % high (6.54 uA per gate at tt against 6 uA), because a stack of short devices is weaker than its length sum suggests. A quarter-width device and a two-device stack showed the same error, so the line is left as it is until the ddcc needs it closer.

The input tails and fold sinks were later widened for headroom at 1.08 V and 105 C (see the note on headroom at ss_hot). The stacks followed them, so their fingers stay near the consumers' own.

| Line | Consumer | Reference stack |
|---|---|---|
| VBP | input tail w=7u l=1u, 4 fingers | 8 x w=8u l=1u, 4 fingers |
| VBN | fold sink w=6.8u l=1u, 2 fingers | 4 x w=4u l=1u, 2 fingers |
| VBCP | PMOS cascode w=16u l=0.3u at 6.6 uA | w=2.4u l=0.3u at 1 uA |
| TB | sink unit w=0.6u l=3u | 30 units w=0.6u l=3u |
