# Integrator lag of the first conveyor

The first conveyor had a Z mirror of 4u/2u PMOS and gate-switched follower slices of 0.4u/0.5u. In the first whole-loop run at typical, code 16, I led Q by 78 degrees instead of 90, and the loop grew to 170 mV even with C1 below C2. An AC run of the integrator alone (ddcc4 and ddcc5 into a held I node) showed 12 degrees of lag at 5 MHz: 8 degrees from the Z mirror pole (the large PMOS gates on D), and 2.5 and 2 degrees from the G node and the X junction.

Any delay in the loop acts as negative damping, so it raised the effective excess gain as well as the quadrature error. The fix has three parts: a 1u/0.3u Z mirror, 0.15u/0.15u follower units in weak inversion (less gate load on G), and a lead zero in the integrator (rppd in series with C2) whose time constant equals the remaining delay of about 1.5 ns.
