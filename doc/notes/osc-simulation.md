# Whole-macro simulation

The first whole-macro runs stopped at the operating point ("timestep too small" at VDD). Three causes were found and fixed in turn.

1. Some nodes had no DC path. Setting gmin to 1e-10 S and rshunt to 1e10 Ohm gives every node one. The load this puts on the integrator node is a loss of about 3e-5 rad, which is negligible.
2. At DC each squarer input equals its own mean, so its latch has three solutions and Newton could not pick one. The osc and spectrum benches set a nodeset on the four phase outputs, which picks one state.
3. During the transient, a latch flip inside one time step stopped the run (the failing points always showed the squarer latch nodes crossing and its output node rising by 0.3 V in one step). Holding the step to 2 ns at the low codes fixed some cases. Larger loads on the latch and output nodes of the squarer (6 fF and 10 fF) fixed the rest, and all 18 osc runs of a test set and 9 startup runs then completed.

The squarers also set the run time of the osc bench. Without them the transient of the macro took 13 s, with them 63 s, because their edges force small time steps (1441 rejected steps). With reltol = 1e-3 in place of 1e-4 the run took 32 s, and the figures moved by less than 0.2 degrees. The osc, spectrum and startup benches use reltol = 1e-3.
