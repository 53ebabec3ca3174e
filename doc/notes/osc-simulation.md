# Whole-macro simulation

The first whole-macro runs stopped at the operating point ("timestep too small" at VDD). Three causes were found and fixed in turn.

1. Some nodes had no DC path. Setting gmin to 1e-10 S and rshunt to 1e10 Ohm gives every node one. The load this puts on the integrator node is a loss of about 3e-5 rad, which is negligible. The operating point is still fragile at ss_cold: in the CI run of commit dd95a8a the osc run at ss_cold, code 24 failed in gmin stepping, source stepping and the transient fallback ("timestep too small"), and 24 other ss_cold runs needed source stepping. At DC the integrator node is held only by rshunt inside the loop. Raising gminsteps and srcsteps to 100, itl1 and itl6 to 500, or gmin to 1e-9 S did not help that run. rshunt at 1e9 Ohm let it converge, but in the CI run of commit f44bf9c the failure moved to ss_cold, code 6, and the squared spacings at ss_cold moved by up to 9 degrees (84.3 to 75.5 degrees worst at code 31), which shows a node that depends on the shunt; it was set back to 1e10 Ohm and the cause is not found. The quadrature row, which only that run leaves unmeasured, stands in signoff/pending.
2. At DC each squarer input equals its own mean, so its latch had three solutions and Newton could not pick one. The bench harness of osc and spectrum held the latch and output nodes of both squarers with .ic in the state with PH0 and PH90 low, and released them at the start of the transient.
3. During the transient, a latch flip inside one time step stopped the run (the failing points always showed the squarer latch nodes crossing and its output node rising by 0.3 V in one step). Holding the step to 2 ns at the low codes fixed some cases. Larger loads on the latch and output nodes of the squarer (6 fF and 10 fF) fixed the rest.

The squarers also set the run time of the osc bench. Without them the transient of the macro took 13 s, with them 63 s, because their edges force small time steps (1441 rejected steps). With reltol = 1e-3 in place of 1e-4 the run took 32 s, and the figures moved by less than 0.2 degrees. The osc, spectrum and startup benches use reltol = 1e-3.

## Run length

The first osc deck timed its run from a frequency estimate keyed on the supply alone. At ss, 1.32 V and -40 C that estimate was 35 % high, the run held 7 whole cycles and gave no figure. osc and spectrum now probe the first periods of the slowest estimate (three for osc, four and a half for spectrum), measure the period of I in the run itself, and run on for 9 (osc) or 17 (spectrum) measured periods. The figures are taken over the last 8 (osc) or 16 (spectrum) whole cycles, so the kick has settled at every corner. The time step is 1/60 (osc) or 1/100 (spectrum) of the estimated period at the corner's temperature, at most 2 ns. The osc step was coarsened and its run shortened because the extracted all-pass section made each run 2 to 3 times slower; the effect of that change on the figures was not compared. At tt, code 16 a step of 1/150 gave the same figures within 0.01 degree of quadrature and 0.2 degree of spacing, and took 70 s against 59 s (two single runs on a shared machine).

## Kick

The kick was a fixed 56 fC into C2, about 70 mV on I. At ss, -40 C, code 0 the final amplitude is about 41 mV peak, so I started far above it and its swing was still settling (by about a third per cycle) inside the measured cycles: env_growth_pct read -1.29 %/cycle, past the -1 limit, on a loop that holds its amplitude. The charge now follows absolute temperature and rises with the code (39 fC at code 0 to 56 fC at code 31, at 27 C). Single runs (`signoff sim signoff/gauq.toml osc --corner C --samples 0 --at code=N`) gave -0.75 %/cycle at ss_cold, code 0 (swing 89.5 mV peak to peak in the third cycle, 82.1 mV in the last) and +0.45 %/cycle at tt, code 31 (60.7 mV). The period probe now takes the rises of I after the kick ends, because a smaller kick gave a rise of its own at 21 ns.


## Cost of the extracted section

With the drawn all-pass section in place an osc run took 90 to 340 s. ngspice's rusage at tt, code 31 showed where: 98 s of analysis, 88 s of it loading the matrix (8378 iterations on 3587 equations), because Magic extracts every unit and finger as a transistor of its own, 801 in the section against 123 in its schematic. Lifting the 2 ns cap on the time step changed neither the time nor the figures at ss_cold, code 0, so the step was not the cost.

`make extract` now writes Magic's netlist again with each group of identical parallel units (same nets, sizes, areas and perimeters) as one transistor with m set to the group's size (layout/merge_parallel.py, 139 transistors), and signoff/gauq.toml simulates that netlist. The kit's model takes m as that many copies, and its mismatch sigma scales with 1/sqrt(m w l), the same as for the units together. A first cut summed the widths into one many-finger device instead; an AC run of 44 units of 0.15u/0.15u against one device of 6.6u with ng=44 showed 28 % less gate capacitance in the latter, and osc at tt, code 31 moved from 9.18 to 9.62 MHz and from 60.7 to 41.2 mV, so that cut was dropped. With m, the same AC run matched to 9 digits, and osc at tt, code 31 gave 9.198 MHz, 60.9 mV, spacings 86.3 to 96.3 degrees and +0.48 %/cycle in 54 s, against 9.180 MHz, 60.7 mV, 86.4 to 96.5 degrees and +0.45 %/cycle in 132 s with Magic's netlist (single runs on a shared machine). signoff/allpass.toml still signs the section off on Magic's own netlist.
