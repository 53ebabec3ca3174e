# Whole-macro simulation

The first whole-macro runs stopped at the operating point ("timestep too small" at VDD). Three causes were found and fixed in turn.

1. Some nodes had no DC path. Setting gmin to 1e-10 S and rshunt to 1e10 Ohm gives every node one. The load this puts on the integrator node is a loss of about 3e-5 rad, which is negligible. The operating point stayed fragile at ss_cold: in the CI run of commit dd95a8a the osc run at ss_cold, code 24 failed in gmin stepping, source stepping and the transient fallback ("timestep too small"), and 24 other ss_cold runs needed source stepping. Raising gminsteps and srcsteps to 100, itl1 and itl6 to 500, or gmin to 1e-9 S did not help that run. rshunt at 1e9 Ohm let it converge, but in the CI run of commit f44bf9c the failure moved to ss_cold, code 6, and the squared spacings at ss_cold moved by up to 9 degrees, so it was set back to 1e10 Ohm. The cause and the fix are in the section on the operating point at ss_cold below.
2. At DC each squarer input equals its own mean, so its latch had three solutions and Newton could not pick one. The bench harness of osc and spectrum held the latch and output nodes of both squarers with .ic in the state with PH0 and PH90 low, and released them at the start of the transient.
3. During the transient, a latch flip inside one time step stopped the run (the failing points always showed the squarer latch nodes crossing and its output node rising by 0.3 V in one step). Holding the step to 2 ns at the low codes fixed some cases. Larger loads on the latch and output nodes of the squarer (6 fF and 10 fF) fixed the rest.

The squarers also set the run time of the osc bench. Without them the transient of the macro took 13 s, with them 63 s, because their edges force small time steps (1441 rejected steps). With reltol = 1e-3 in place of 1e-4 the run took 32 s, and the figures moved by less than 0.2 degrees. The osc, spectrum and startup benches use reltol = 1e-3.

## Run length

This section and the next describe the bench before it started from EN (section "Operating Point with EN Low"). The first osc deck timed its run from a frequency estimate keyed on the supply alone. At ss, 1.32 V and -40 C that estimate was 35 % high, the run held 7 whole cycles and gave no figure. osc and spectrum now probe the first periods of the slowest estimate (three for osc, four and a half for spectrum), measure the period of I in the run itself, and run on for 9 (osc) or 17 (spectrum) measured periods. The figures are taken over the last 8 (osc) or 16 (spectrum) whole cycles, so the kick has settled at every corner. The time step is 1/60 (osc) or 1/100 (spectrum) of the estimated period at the corner's temperature, at most 2 ns. The osc step was coarsened and its run shortened because the extracted all-pass section made each run 2 to 3 times slower; the effect of that change on the figures was not compared. At tt, code 16 a step of 1/150 gave the same figures within 0.01 degree of quadrature and 0.2 degree of spacing, and took 70 s against 59 s (two single runs on a shared machine).

## Kick

The kick was a fixed 56 fC into C2, about 70 mV on I. At ss, -40 C, code 0 the final amplitude is about 41 mV peak, so I started far above it and its swing was still settling (by about a third per cycle) inside the measured cycles: env_growth_pct read -1.29 %/cycle, past the -1 limit, on a loop that holds its amplitude. The charge now follows absolute temperature and rises with the code (39 fC at code 0 to 56 fC at code 31, at 27 C). Single runs (`signoff sim signoff/gauq.toml osc --corner C --samples 0 --at code=N`) gave -0.75 %/cycle at ss_cold, code 0 (swing 89.5 mV peak to peak in the third cycle, 82.1 mV in the last) and +0.45 %/cycle at tt, code 31 (60.7 mV). The period probe now takes the rises of I after the kick ends, because a smaller kick gave a rise of its own at 21 ns.


## Cost of the extracted section

With the drawn all-pass section in place an osc run took 90 to 340 s. ngspice's rusage at tt, code 31 showed where: 98 s of analysis, 88 s of it loading the matrix (8378 iterations on 3587 equations), because Magic extracts every unit and finger as a transistor of its own, 801 in the section against 123 in its schematic. Lifting the 2 ns cap on the time step changed neither the time nor the figures at ss_cold, code 0, so the step was not the cost.

`make extract` now writes Magic's netlist again with each group of identical parallel units (same nets, sizes, areas and perimeters) as one transistor with m set to the group's size (layout/merge_parallel.py, 139 transistors), and signoff/gauq.toml simulates that netlist. The kit's model takes m as that many copies, and its mismatch sigma scales with 1/sqrt(m w l), the same as for the units together. A first cut summed the widths into one many-finger device instead; an AC run of 44 units of 0.15u/0.15u against one device of 6.6u with ng=44 showed 28 % less gate capacitance in the latter, and osc at tt, code 31 moved from 9.18 to 9.62 MHz and from 60.7 to 41.2 mV, so that cut was dropped. With m, the same AC run matched to 9 digits, and osc at tt, code 31 gave 9.198 MHz, 60.9 mV, spacings 86.3 to 96.3 degrees and +0.48 %/cycle in 54 s, against 9.180 MHz, 60.7 mV, 86.4 to 96.5 degrees and +0.45 %/cycle in 132 s with Magic's netlist (single runs on a shared machine). signoff/allpass.toml still signs the section off on Magic's own netlist.

## Operating point at ss_cold

Direct Newton fails at every corner, because the DC level of I is held only by the shunt and the output conductance of the Z mirror inside the loop. ngspice then tries dynamic gmin stepping, true gmin stepping, source stepping and a transient, in that order. At ss_cold both gmin methods fail at 24 of the 32 codes. At code 24 the source stepping that follows them failed as well, and so did the transient, whereas source stepping alone converges there in 1544 iterations. The methods that fail leave a state from which source stepping can fail, so the osc bench now skips gmin stepping below 0 C (`option gminsteps=0`) and starts with source stepping. Single runs at ss_cold (`signoff sim signoff/gauq.toml osc --corner ss_cold --samples 0 --at code=N`) then converged at codes 0, 2, 6, 16, 23, 24 and 25, and code 24 gives 4.912 MHz, 0.52 degree of quadrature error and -0.05 %/cycle. The operating point now takes 1500 to 3000 iterations (codes 0, 2, 6 and 24), against 4600 to 5200 where gmin stepping failed first (codes 2 and 23) and 1900 where it converged (codes 0 and 6).

Other fixes were tried on code 24 and dropped. A nodeset of every node, taken from the converged code 23, still needed gmin and source stepping. A transient fallback with shorter steps (ngspice's `optran`) converged, but it left I 30 to 55 mV from its DC level, so the run would start from a snapshot of the oscillation.

The figures depend on the path that the operating point takes. Within reltol = 1e-3 the DC level of I is free by several millivolts (ss_cold, code 0: 199.8 mV after gmin stepping, 205.3 mV after source stepping), and the mean references of the squarers start from it and settle with a time constant of 1.3 us, so the spacings in the measured cycles move with it. Source stepping also leaves the squarer .ic nodes free, so the latches start in the other state. Where gmin stepping had failed before (codes 16, 23 and 25) the spacings moved by less than 0.15 degree. Where it had converged (codes 0 and 6, and 1, 3, 11, 15, 19 and 22 that were not run) they moved by up to 1.9 degrees, and the frequency by up to 0.15 %. At the other corners gmin stepping converges and is kept, because skipping it there moved ff_hot, code 31 by 0.35 % in frequency and 0.84 degree in spacing with nothing else changed.

With the duty-locked squarer (note "Duty-Locked Squarer, First to Third Cuts", section 5.8) the rule above no longer held: source stepping first failed at ss_cold, code 0, and the default order failed at code 6, both in every order and with larger iteration limits, while the default order converged at codes 0 and 24. The source-first rule was removed, and osc and spectrum set `optran 1 1 1 0.5n 4u 0`, so that only where both stepping methods fail a transient operating point of 4 us with steps of at most 0.5 ns follows. With the final squarer netlist code 6 converged by stepping (1.94 MHz, 0.33 degree, spacings 88.3 to 91.5 degrees) and code 0 needed the transient. Its default of 100 ns steps had failed, and a 2 us supply ramp (`optran 1 1 1 1n 4u 2u`) converged but the run then stopped at 4.8 us with "timestep too small" at node vdd. With 0.5 ns steps code 0 gave 1.052 MHz, 0.27 degree, spacings of 88.4 to 91.9 degrees and 10 valid cycles, with I still growing by 6 % a cycle at 51.7 mV. As noted above, a transient operating point leaves the loop part-way into an oscillation, so the runs that take it start from a different state than the others: the stepping operating point of the netlist before section 5.8 gave 1.018 MHz at this point.

## Run cost

In the CI run of commit c4baac2 the 158 osc runs took 195 core-minutes on a machine running 8 benches at once. Most of a run is the evaluation of the transistor models, so its cost follows the number of Newton iterations: the operating point, and the time points with about four iterations each. Three changes were made.

1. Below 2.5 MHz (estimated) the step is 1/200 of the estimated period instead of 2 ns. At ss_cold, code 2 the 2 ns cap forced 5071 time points, against 2460 with a step of 1/150 and the same figures within 0.1 degree. Steps of 1/100 and 1/60 moved the spacings by 0.35 and 0.86 degree. The change reaches ss_cold codes 0 to 9, tt codes 0 to 5, and codes 0 to 2 at ff_hot and ss_hot. Elsewhere the step is unchanged.
2. Source stepping first at ss_cold, as above.
3. KLU in place of Sparse. At tt, code 16 it cut a run from 86 s to 74 s (direct ngspice runs of the same deck at the same time). The iterations are the same, so the figures move only by rounding, which still shifted one spacing at ff_hot, code 31 by 0.50 degree.

The table below compares single runs of the old and the new deck, started in pairs so that both saw the same load on a shared machine, with the figures of the CI run of commit c4baac2. Times are the run's ngspice time in seconds.

| Corner | Code | Old (s) | New (s) | f CI (MHz) | f new (MHz) | Quad. CI (deg) | Quad. new (deg) | Largest spacing change (deg) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 0 | 122 | 70 | 1.1381 | 1.1399 | 0.784 | 0.810 | +1.53 |
| ss_cold | 2 | 155 | 92 | 1.4338 | 1.4333 | 0.791 | 0.793 | +0.19 |
| ss_cold | 6 | | 85 | 2.1118 | 2.1143 | 0.766 | 0.788 | +1.86 |
| ss_cold | 16 | 84 | 60 | 3.6876 | 3.6882 | 0.665 | 0.657 | -0.11 |
| ss_cold | 23 | | 52 | 4.6263 | 4.6263 | 0.498 | 0.499 | -0.13 |
| ss_cold | 24 | | 58 | none | 4.9117 | none | 0.516 | |
| ss_cold | 25 | | 59 | 4.9795 | 4.9790 | 0.470 | 0.475 | -0.14 |
| tt | 0 | 101 | 73 | 1.7212 | 1.7208 | 0.613 | 0.611 | +0.19 |
| tt | 16 | | 65 | 5.4523 | 5.4536 | 0.350 | 0.339 | -0.23 |
| ff_hot | 0 | 101 | 77 | 2.8430 | 2.8420 | 0.317 | 0.324 | +0.25 |
| ff_hot | 31 | 62 | 52 | 12.6314 | 12.6360 | 1.121 | 1.144 | -0.50 |
| ss_hot | 0 | | 82 | 2.0349 | 2.0347 | 0.671 | 0.668 | -0.06 |

Further single runs of the new deck at ss_cold codes 1, 9 and 31, tt code 5 and code 2 at ff_hot and ss_hot converged and stayed within 0.02 % and 0.2 degree of the CI figures, except ss_cold code 1, where gmin stepping had converged before. It moved by 0.14 % and 1.33 degrees.

Mismatch samples 1 and 2 at tt, code 16 (`--samples 2`, because the tool takes no single sample) change only solver. They moved by at most 0.03 % in frequency, 0.016 degree in quadrature and 0.20 degree in spacing, and took 54 and 45 s.

The ratios of the pairs (0.58 for ss_cold codes 0 to 9, 0.71 for the other ss_cold codes, 0.74 for the low codes of the other corners and 0.85 for the 114 runs that only change solver) applied to the CI times give an estimate of 154 core-minutes for the 158 osc runs, against 195. This is an estimate; the whole set was not run.

The run length was not cut. Ending every run 12.4 measured periods after the start, which keeps the measured cycles of ss_cold where they were, moved ff_hot, code 31 by 3.6 % in frequency and 15.6 mV in amplitude, ss_hot, code 0 by 0.28 % and tt, code 16 by 0.29 %. At the fast corners the kick has not settled in the measured cycles (ff_hot, code 31 still grows by 3 %/cycle), so the figures follow the window. A looser truncation error (trtol = 12) cut the iterations at tt, code 16 by 24 % and moved one spacing by 0.47 degree. It was not adopted.


## Start-up run cost

The startup bench starts from zero with `uic`, ramps VDD, raises EN at 1.5 us and must end 20 us later, at the limit. In the CI run of commit c4baac2 its 8 runs took 54 core-minutes, 38 of them at code 31. With the 2 ns cap a code-0 run held 11300 to 12200 time points, almost all at the cap. The step now follows the same rule as in osc, 1/200 of the estimated period below 2.5 MHz, which reaches code 0 at every corner and leaves code 31 unchanged.

The table below compares single runs of the old and the new deck, started in pairs on a shared machine. Neither deck gives a figure, because no cycle has all its spacings within 85 to 95 degrees, so the runs are compared cycle by cycle.

| Corner | Code | Old (s) | New (s) | Time points | Valid flags of every cycle | Phase positions, last 10 cycles |
|---|---|---|---|---|---|---|
| tt | 0 | 171 | 130 | 11616 to 6843 | the same (none valid) | within 0.51 degree |
| ss_cold | 0 | 174 | 99 | 11263 to 5046 | the same (none valid) | within 0.41 degree |

The ss_cold run also had KLU. The oscillation builds up from numerical noise, so its phase against EN moved by 15 ns (tt) and 35 ns (ss_cold), while the spacings did not. KLU was tried on startup at ff_hot, code 31 and dropped: it took 477 s against 493 s with 17224 against 17245 time points, and it changed which 2 of the 227 cycles were valid, because the phase positions there scatter by about 2 degrees from cycle to cycle at 40 steps a period. At code 31 the time points are set by the squarer edges (9945 of 17245 steps are shorter than the cap), so the deck cannot cut that run without a looser truncation error. With the code-0 ratios (0.57 to 0.76) applied to the CI times, startup is estimated at about 48 core-minutes, against 54.

## Operating point with EN low

The duty loops rest at mid-rail at DC, a high-gain state, and in the CI run of commit ea9d150 6 of 128 osc runs, 4 of 30 mismatch samples and the startup run at ss_cold, code 31 gave no figure even with the transient fallback. ss at 1.32 V and -40 C, code 31 failed as well. Every macro bench (osc, spectrum, startup, the model's transistor run, recover_code and recover_en) now finds its operating point with VDD up and EN low. The bias, the conveyors and both squarers are then off, and each duty integrator holds no charge on either side (da and db at about 6 µV at tt), so every trim starts from zero. EN rises 20 ns into the run (1 µs in startup), and the loops acquire as they do in the product. The transient fallback (`optran`) and `uic` are gone from these decks. recover_vdd still starts with every node at 0 V, because its supply ramp is the case under test.

The loop now starts by itself while the bias comes up, about 0.5 µs after EN, and its amplitude overshoots before the bias has settled (tt, code 16: 132 mV at 0.8 µs, 95.5 mV settled). A kick 1.6 µs after EN, as the fixed kick had been placed before, met the running loop at a random phase and halved its amplitude, and the run then measured a loop still settling (valid_cycles 7, frequency 0.4 % high). The kick is therefore given at EN, and the run goes on until it has settled. Every two periods the deck compares four periods of I near its end with four periods that start five and a half periods earlier, and it stops once the envelope changes by less than 0.3 % a cycle, the frequency by less than 0.1 % and each squared duty by less than 0.3 %. The first check comes 0.5 µs plus eleven estimated periods after EN, and at most sixteen steps follow it, so a loop that decays stops there and shows it. A first cut with a duty limit of 0.1 % never settled at ff_hot, code 31, where the duty differs from window to window by up to 0.36 % in a loop that has settled. Without the kick the frequencies were the same within 0.04 % at tt, code 16, ss_cold, codes 0 and 31, and ss_hot, code 8.

Single runs (`signoff sim signoff/gauq.toml osc --corner C --samples 0 --at code=N`, one core each, four at a time) gave the figures below. The times are wall seconds of the whole command.

| Corner | Code | Before (MHz) | Run from EN (MHz) | Quadrature (deg) | Growth (%/cycle) | Time (s) |
|---|---|---|---|---|---|---|
| tt | 16 | 5.023 | 5.021 | 0.13 | -0.009 | 42 |
| ss_cold | 0 | 1.052 (transient operating point) | 1.017 | 0.28 | -0.015 | 49 |
| ss_cold | 31 | 6.099, -1.02 %/cycle | 6.129 | 0.01 | -0.074 | 59 |
| ff_hot | 31 | | 10.916 | 1.60 | -0.019 | 34 |
| ss_cold | 4, 11, 15, 23, 29 | no operating point | 1.596 to 5.576 | 0.14 to 0.36 | -0.049 to -0.003 | 55 for five on five cores |
| tt | 28 | no operating point | 7.648 | 0.44 | -0.009 | 38 for two on two cores |
| ss, 1.32 V, -40 C | 31 | no operating point | 6.836 | 0.33 | -0.044 | 50 |

The 30 mismatch samples at tt, code 16 all settled (2 to 7 steps) and all gave figures, in 173 s on 8 cores. At ff_hot every code gave figures (155 s on 8 cores): quadrature 0.16 to 1.60 degrees, spacings 86.9 to 95.4 degrees with 7 of 128 outside 85 to 95 at codes 1 to 10, as before, and 11 or more valid cycles at code 16, where the kicked run had found one. ss_cold, code 0 now settles at 1.017 MHz, close to the 1.019 MHz that the model note found with a longer run, where the transient operating point had measured 1.052 MHz in a loop still growing by 6 % a cycle.

A run costs more than before, because the bias start and the settling are simulated: 42 s against 25 s at tt, code 16, and 34 s against about 52 s at ff_hot, code 31. The 2 ns cap holds the step at every code below about 8 MHz. Lifting it is among the attempts below. The startup bench at ss_cold, code 31 now runs to its end and gives 3.3 µs. At ff_hot, code 0 it never becomes valid, because a spacing sits near 95 degrees as in the spacing row.


### Attempts at a cheaper run

Three changes were tried on the run from EN to win back its cost, each with single runs at tt, ss_cold, ss_hot and ff_hot, four to eight at a time on 8 cores, against the deck above. The times are wall seconds of single-threaded runs.

| Change | Time | Figures | Kept |
|---|---|---|---|
| No 2 ns cap on the step (1/60 of the estimated period) | tt, code 16: 28.0 s against 35.7 s of ngspice analysis time, the two decks side by side on an idle machine. Over eight more points run in pairs: 9 to 12 % fewer transient iterations at ss_cold, code 31, tt, code 31 and ss_hot, code 16, 33 % at ss_hot, code 0, none at ff_hot, code 31 | frequency within 0.22 %, spacings within 0.6 degree. At code 0 the run stopped with "timestep too small" at node vdd at ss_cold, tt and ff_hot (tt at 7.0 us), where the step would be 1/60 of a long period | no: the cap, or a tighter step at the low codes, is still needed there; found after the CI run of commit 7766ce0 |
| Checks on three-period windows 3.8 periods apart, first check eight periods after the bias | 0 to 26 % less at seven points (tt, code 16: 36 s against 41 s) | the record ends sooner, so the trailing run of valid cycles at code 16 fell from 11 to 13 to 8 to 10 (ss_hot, code 16: 8, at the limit of function_corners) | no |
| KLU in the startup and squarer decks | startup at tt, code 0: 63 s against 65 s | startup 4.18956 against 4.18968 us | no |

The cost of the run from EN stands in that CI run. Lifting the 2 ns cap above code 0 would save about a tenth of the run time there, but at code 0 the run still stops with "timestep too small" without it, so the squarers' edges still need a short step at the low codes. The bias start and the amplitude's approach to its final value take about fifteen cycles at tt, code 16, and the two windows compared at each check add about six more.
