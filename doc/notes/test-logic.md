# Test Logic

## 1 Capture wait

The first cut of gauq_test captured the PH0-domain results 64 clk_ref cycles after the window closed. The PH0 side can still change up to two PH0 periods after the gate falls, three if the first synchroniser stage goes metastable. At clk_ref = 50 MHz, the top rate the flow times, 63 cycles are 1.26 us, while two periods at ss_cold, code 0 (1.05 MHz in the osc bench) are 1.9 us, so the count could be captured short or torn. This was found by reading the RTL against the flow's clock. SETTLE is now 160 cycles, which covers three periods down to 0.94 MHz at 50 MHz, and the datasheet's test-mode timing gives the clk_ref range that follows.

## 2 Gate and unknown inputs

The window gate was a decode of the state register fed straight into the PH0 synchroniser, which is glitch-free only where synthesis happens to encode the state one-hot. It is now a register of its own.

The error flags were set with `if (ph90)`, which reads an unknown PH90 as no error, so a run on an unknown PH90 passed in simulation. The model's `running` signal was an `always @*` that is not evaluated at time 0, which is how the testbench first met such an input. The flags are now `rise_error | ph90` and `fall_error | ~ph90`, so an unknown input reaches pass, and the model's `running` is a continuous assignment.

## 3 Runs

After these changes the testbench gave logic_bench 0 and the reset test logic_reset 0, the planted fault (rise check on the falling edge) gave 7 failed checks, and the flow gave 7.82 ns setup slack, 0.099 ns hold slack and no routing violation (release run of commit 3efe68e).
