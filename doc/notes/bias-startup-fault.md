# iref without its start-up device

In weak inversion the zero-current state of the core is not stable, because M2 is eight times M1 and leakage alone is amplified until the core runs. Without the start-up device (the planted fault of iref) the core therefore still starts, but late. In bias_start case 1 it settled 5.96 us after EN at tt. At ss_cold neither case had started by the end of the run (settle_us = 999). At ff_hot the leakage started it 1.26 us after EN, which passes.

The fault is caught by the row at tt and ss_cold. The tt margin is small, and a change that raises leakage can hide the fault at tt as well. The ss_cold run then remains the one that catches it.
