# Bias line ratios

With NREF as a w=1u l=4u diode at 1 uA, the device sat near weak inversion and the tdac mirrors, whose drains are 0.3 V higher, copied it 5 % high. NREF is now w=1u l=10u, which runs in strong inversion, and the copy error is 1.4 %.

The first reference devices for VBP and VBN were quarter-width devices (w=0.5u l=1u) and gave consumer currents 6 % and 26 % off. They were replaced by series stacks of the consumer's own device (w=2u l=1u). The VBN line remains 9 % high (6.54 uA per gate at tt against 6 uA), because a stack of short devices is weaker than its length sum suggests. A quarter-width device and a two-device stack showed the same error, so the line is left as it is until the ddcc needs it closer.
